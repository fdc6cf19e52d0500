"""SNDR of a coherent sine record, and INL and DNL of a code-density ramp."""

import math

import numpy as np

SHORTEST = 256              # conversions in a sine record
LEAKAGE_DBC = -40.0         # largest share of the signal allowed in either bin beside it
FEWEST_HITS = 8             # mean hits a code in a ramp record


class MeasurementError(ValueError):
    pass


def _codes(codes, bits):
    """The record as integers within the converter's range, or MeasurementError."""
    if codes is None:
        raise MeasurementError("no record")
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the record holds a value that is not a number") from None
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("the record is empty or not a list of codes")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a missing or non-finite code")
    if np.any(values != np.round(values)):
        raise MeasurementError("the record holds a code that is not whole")
    if np.any(values < 0) or np.any(values >= 1 << bits):
        raise MeasurementError(f"the record holds a code outside 0 to {(1 << bits) - 1}")
    return values


def power_spectrum(codes, bits=10):
    """One-sided power of each bin from 0 to N/2, DC included, from an unwindowed FFT."""
    values = _codes(codes, bits)
    spectrum = np.abs(np.fft.rfft(values)) ** 2
    spectrum[1:] *= 2
    if values.size % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sndr_db(codes, cycles, bits=10):
    """SNDR of a record holding a whole number of sine cycles, in dB.

    The signal is bin `cycles` alone, because a coherent record puts no energy beside it. Every
    other bin from 1 to N/2 is noise and distortion, and bin 0 (DC) is left out. The cycle count
    must share no factor with the record length, so every conversion sees another phase. A record
    whose largest bin is not `cycles`, or whose neighbouring bins hold more than -40 dBc, is not
    coherent and gives no figure."""
    values = _codes(codes, bits)
    count = values.size
    if count < SHORTEST:
        raise MeasurementError(f"{count} conversions, fewer than {SHORTEST}")
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles!r} cycles can't be a sine bin of {count} conversions")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise MeasurementError(f"{cycles} cycles in {count} conversions repeat the same phases")
    spectrum = power_spectrum(values, bits)
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if not signal > 0 or int(np.argmax(spectrum[1:])) + 1 != cycles:
        raise MeasurementError(f"bin {cycles} is not the largest: the record is not a sine of {cycles} cycles")
    beside = max(spectrum[cycles - 1] if cycles > 1 else 0.0, spectrum[cycles + 1])
    if beside > signal * 10 ** (LEAKAGE_DBC / 10):
        raise MeasurementError(f"a bin beside the signal holds {10 * math.log10(beside / signal):.1f} dBc: "
                               "the record is not coherent")
    if not rest > 0:
        raise MeasurementError("the record holds no noise at all, which no quantizer gives")
    return 10 * math.log10(signal / rest)


def enob(sndr):
    return (sndr - 1.76) / 6.02


def code_density(codes, bits=10):
    """(dnl, inl) in LSB for every code but the two end codes, from a ramp that spans the range.

    The end codes also collect the inputs beyond the range, so they are left out. A code's width is
    its hits over the mean hits of the inner codes. INL is the distance of each transition from the
    best-fit line through them all."""
    values = _codes(codes, bits).astype(int)
    hits = np.bincount(values, minlength=1 << bits)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes")
    inner = hits[1:-1].astype(float)
    mean = inner.mean()
    if mean < FEWEST_HITS:
        raise MeasurementError(f"{mean:.1f} hits a code, fewer than {FEWEST_HITS}")
    widths = inner / mean
    dnl = widths - 1
    transitions = np.concatenate(([0.0], np.cumsum(widths)))
    index = np.arange(transitions.size)
    slope, intercept = np.polyfit(index, transitions, 1)
    inl = transitions - (slope * index + intercept)
    return dnl, inl

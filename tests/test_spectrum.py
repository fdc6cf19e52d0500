import numpy as np
import pytest

from trimsar.spectrum import MeasurementError, code_density, enob, sndr_db

COUNT = 2048
CYCLES = 1019
DBFS = -0.5


def quantize(signal):
    """Ideal 10-bit quantizer of a signal given as a fraction of full scale (-1 to 1)."""
    return np.clip(np.floor((np.asarray(signal) + 1) * 512), 0, 1023).astype(int)


def sine(cycles=CYCLES, count=COUNT, dbfs=DBFS, harmonic=None, phase=0.3):
    index = np.arange(count)
    amplitude = 10 ** (dbfs / 20)
    signal = amplitude * np.sin(2 * np.pi * cycles * index / count + phase)
    if harmonic:
        order, dbc = harmonic
        signal = signal + amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * cycles * index / count + 1.1)
    return signal


# SINE RECORDS
def test_ideal_quantizer_gives_the_textbook_figure():
    expected = 6.02 * 10 + 1.76 + DBFS
    assert sndr_db(quantize(sine()), CYCLES) == pytest.approx(expected, abs=0.5)


def test_enob_of_the_textbook_figure():
    assert enob(6.02 * 10 + 1.76) == pytest.approx(10.0)


@pytest.mark.parametrize("dbc", [-40.0, -30.0])
def test_known_harmonic_sets_the_figure(dbc):
    # The third harmonic of bin 1019 folds to bin 1009, well clear of the signal.
    codes = quantize(sine(harmonic=(3, dbc)))
    assert sndr_db(codes, CYCLES) == pytest.approx(-dbc, abs=0.1)


def test_harmonic_counts_as_power_not_amplitude():
    quiet = sndr_db(quantize(sine(harmonic=(3, -40.0))), CYCLES)
    loud = sndr_db(quantize(sine(harmonic=(3, -34.0))), CYCLES)
    assert quiet - loud == pytest.approx(6.0, abs=0.1)


def test_small_record_of_another_length():
    codes = quantize(sine(cycles=127, count=512, harmonic=(2, -35.0)))
    assert sndr_db(codes, 127) == pytest.approx(35.0, abs=0.1)


# REFUSED RECORDS
@pytest.mark.parametrize("codes", [None, [], np.zeros((32, 64))])
def test_missing_record_raises(codes):
    with pytest.raises(MeasurementError):
        sndr_db(codes, CYCLES)


def test_garbled_record_raises():
    codes = list(quantize(sine()))
    for bad in ("x", float("nan"), 511.5, None):
        garbled = codes.copy()
        garbled[100] = bad
        with pytest.raises(MeasurementError):
            sndr_db(garbled, CYCLES)


@pytest.mark.parametrize("bad", [-1, 1024])
def test_code_out_of_range_raises(bad):
    codes = quantize(sine())
    codes[7] = bad
    with pytest.raises(MeasurementError):
        sndr_db(codes, CYCLES)


def test_non_coherent_record_raises():
    with pytest.raises(MeasurementError):
        sndr_db(quantize(sine(cycles=1019.5)), CYCLES)


def test_wrong_bin_raises():
    with pytest.raises(MeasurementError):
        sndr_db(quantize(sine()), 1021)


@pytest.mark.parametrize("cycles", [1024, 0, 1100, 1019.5])
def test_unusable_cycle_count_raises(cycles):
    with pytest.raises(MeasurementError):
        sndr_db(quantize(sine()), cycles)


def test_repeated_phases_raise():
    # 1018 cycles in 2048 conversions visit each phase twice.
    with pytest.raises(MeasurementError):
        sndr_db(quantize(sine(cycles=1018)), 1018)


def test_short_record_raises():
    with pytest.raises(MeasurementError):
        sndr_db(quantize(sine(cycles=31, count=128)), 31)


# CODE DENSITY
def ramp(count=32768, span=1.01):
    return quantize(np.linspace(-span, span, count))


def test_ideal_ramp_is_linear():
    dnl, inl = code_density(ramp())
    assert dnl.size == 1022 and inl.size == 1023
    assert np.abs(dnl).max() < 0.1
    assert np.abs(inl).max() < 0.1


def test_wide_code_shows_its_width():
    # Code 600 takes the inputs of code 601 half the time, so it is 1.5 LSB wide and 601 is 0.5 LSB.
    codes = ramp()
    hits = np.flatnonzero(codes == 601)
    codes[hits[: hits.size // 2]] = 600
    dnl, inl = code_density(codes)
    assert dnl[599] == pytest.approx(0.5, abs=0.05)
    assert dnl[600] == pytest.approx(-0.5, abs=0.05)
    assert np.argmax(np.abs(inl)) == 600
    assert inl[600] == pytest.approx(0.5, abs=0.05)


def test_missing_code_reads_minus_one():
    codes = ramp()
    codes[codes == 300] = 301
    dnl, _ = code_density(codes)
    assert dnl[299] == pytest.approx(-1.0, abs=0.01)


def test_ramp_short_of_a_rail_raises():
    with pytest.raises(MeasurementError):
        code_density(quantize(np.linspace(-0.9, 1.01, 32768)))


def test_sparse_ramp_raises():
    with pytest.raises(MeasurementError):
        code_density(ramp(count=4096))


def test_garbled_ramp_raises():
    codes = list(ramp())
    codes[5] = "x"
    with pytest.raises(MeasurementError):
        code_density(codes)

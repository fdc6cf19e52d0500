"""Best-fit line, gain error, offset and average power of the converter bench."""

import math

CODES = 1024
MID_SCALE = CODES // 2


class MeasurementError(ValueError):
    pass


def _finite(values, what):
    numbers = [float(value) for value in values]
    if not numbers or not all(math.isfinite(number) for number in numbers):
        raise MeasurementError(f"{what} holds a missing or non-finite value")
    return numbers


def best_fit(inputs, codes):
    """Least-squares line through (input, code), with inputs as fractions of VDD (-1 to 1).

    Refuses codes that do not rise with the input, so a stuck converter gives no figure."""
    inputs, codes = _finite(inputs, "inputs"), _finite(codes, "codes")
    if len(inputs) != len(codes) or len(inputs) < 3:
        raise MeasurementError(f"{len(inputs)} inputs and {len(codes)} codes: need three or more pairs")
    order = sorted(range(len(inputs)), key=inputs.__getitem__)
    if len({inputs[index] for index in order}) != len(inputs):
        raise MeasurementError("two inputs are equal")
    rising = [codes[index] for index in order]
    if any(later <= earlier for earlier, later in zip(rising, rising[1:])):
        raise MeasurementError(f"codes do not rise with the input: {rising}")
    if any(code < 0 or code >= CODES or code != int(code) for code in codes):
        raise MeasurementError(f"a code lies outside 0 to {CODES - 1} or is not whole")

    count = len(inputs)
    mean_x, mean_y = sum(inputs) / count, sum(codes) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, codes))
    slope = sxy / sxx
    intercept = mean_y - slope * mean_x
    residuals = [code - (slope * x + intercept) for x, code in zip(inputs, codes)]
    return slope, intercept, residuals


def linearity(inputs, codes):
    """(inl_lsb, gain_error_pct, offset_lsb): worst distance from the best-fit line, slope against
    the ideal 512 codes per VDD of differential input, and the fitted code at zero input less mid-scale."""
    slope, intercept, residuals = best_fit(inputs, codes)
    inl = max(abs(residual) for residual in residuals)
    gain_error = (slope / MID_SCALE - 1) * 100
    offset = intercept - MID_SCALE
    return inl, gain_error, offset


def average_power_nw(charge_coulomb, vdd, seconds):
    """Average power drawn from a supply source, from the integral of its branch current.

    ngspice counts a source's current as flowing into its positive node, so a supply that
    delivers charge integrates to a negative number; a positive one means the wrong branch."""
    charge_coulomb, vdd, seconds = _finite([charge_coulomb, vdd, seconds], "the power inputs")
    if seconds <= 0 or vdd <= 0:
        raise MeasurementError("the window and the supply must be positive")
    if charge_coulomb >= 0:
        raise MeasurementError(f"the supply delivered no charge ({charge_coulomb:.3g} C): wrong source or sign")
    return -charge_coulomb * vdd / seconds * 1e9


def code_from_levels(levels, vdd):
    """A code from its bit voltages, most significant first; a level between the rails is refused."""
    levels = _finite(levels, "bit levels")
    if len(levels) != 10:
        raise MeasurementError(f"{len(levels)} bit levels, not 10")
    code = 0
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"bit level {level:.3g} V is neither low nor high")
        code = code * 2 + (level >= 0.5 * vdd)
    return code


def plate_headroom_mv(extremes, vdd):
    """Least distance of the top plates inside the rails, in mV, from (lowest, highest) voltage
    pairs: the lowest above VSS at 0 V or the highest below vdd, negative once a plate leaves."""
    pairs = [tuple(pair) for pair in extremes]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise MeasurementError("top-plate extremes must be one or more (lowest, highest) pairs")
    vdd, = _finite([vdd], "supply")
    levels = _finite([level for pair in pairs for level in pair], "top-plate extremes")
    pairs = list(zip(levels[::2], levels[1::2]))
    if vdd <= 0 or any(low > high for low, high in pairs):
        raise MeasurementError("a lowest level lies above its highest, or the supply is not positive")
    return min(min(low, vdd - high) for low, high in pairs) * 1e3

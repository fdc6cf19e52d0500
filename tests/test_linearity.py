import math

import pytest

from trimsar.linearity import MeasurementError, average_power_nw, best_fit, code_from_levels, linearity

INPUTS = [-0.95, -0.90, -0.55, -0.15, 0.05, 0.40, 0.90, 0.95]


def ideal(x, gain=1.0, offset=0.0):
    return math.floor(512 + 512 * gain * x + offset)


def test_ideal_codes_sit_on_the_line():
    codes = [ideal(x) for x in INPUTS]
    inl, gain, offset = linearity(INPUTS, codes)
    assert inl < 0.6
    assert abs(gain) < 0.2
    assert -1.0 < offset < 0.0


def test_gain_and_offset_have_their_sign_and_size():
    codes = [ideal(x, gain=0.98, offset=6) for x in INPUTS]
    inl, gain, offset = linearity(INPUTS, codes)
    assert gain == pytest.approx(-2.0, abs=0.15)
    assert offset == pytest.approx(5.5, abs=0.6)


def test_one_bent_code_is_the_worst_point():
    codes = [ideal(x) for x in INPUTS]
    codes[3] += 4
    inl, _, _ = linearity(INPUTS, codes)
    assert 3.0 < inl < 4.5
    slope, _, residuals = best_fit(INPUTS, codes)
    assert max(range(len(residuals)), key=lambda index: abs(residuals[index])) == 3


def test_inputs_in_any_order():
    codes = [ideal(x) for x in INPUTS]
    forward = linearity(INPUTS, codes)
    backward = linearity(INPUTS[::-1], codes[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("codes", [
    [512] * 8,
    [ideal(x) for x in INPUTS][::-1],
    [0, 25, 230, 435, 537, 716, 972, 972],
])
def test_codes_that_do_not_rise_give_no_figure(codes):
    with pytest.raises(MeasurementError):
        linearity(INPUTS, codes)


@pytest.mark.parametrize("codes", [[1, 2, 3], [ideal(x) for x in INPUTS[:-1]] + [float("nan")], [ideal(x) for x in INPUTS[:-1]] + [1024]])
def test_missing_or_garbled_codes_fail(codes):
    with pytest.raises(MeasurementError):
        linearity(INPUTS, codes)


def test_power_from_supply_charge():
    # 100 nW at 1.2 V over 800 us is 66.7 pC out of the source
    assert average_power_nw(-66.67e-12, 1.2, 800e-6) == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("charge, vdd, seconds", [(66.67e-12, 1.2, 800e-6), (-1e-12, 1.2, 0), (float("nan"), 1.2, 1e-3)])
def test_power_refuses_wrong_sign_or_window(charge, vdd, seconds):
    with pytest.raises(MeasurementError):
        average_power_nw(charge, vdd, seconds)


def test_code_from_levels_most_significant_first():
    levels = [1.2, 0, 0, 0, 0, 0, 0, 0, 0, 1.2]
    assert code_from_levels(levels, 1.2) == 513
    assert code_from_levels(levels[::-1], 1.2) == 513
    assert code_from_levels([1.2] + [0] * 9, 1.2) == 512


@pytest.mark.parametrize("levels", [[0.6] + [0] * 9, [0] * 9, [float("nan")] + [0] * 9])
def test_code_from_levels_refuses_bad_levels(levels):
    with pytest.raises(MeasurementError):
        code_from_levels(levels, 1.2)

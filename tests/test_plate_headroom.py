import math

import pytest

from trimsar.linearity import MeasurementError, plate_headroom_mv

VDD = 1.2


def test_plates_inside_the_rails_give_the_nearest_distance():
    extremes = [(0.030, 1.100), (0.400, 1.188), (0.250, 0.900)]
    assert plate_headroom_mv(extremes, VDD) == pytest.approx(12.0, abs=1e-9)


def test_a_plate_past_vdd_reads_negative():
    extremes = [(0.600, 1.2128), (0.050, 0.650)]
    assert plate_headroom_mv(extremes, VDD) == pytest.approx(-12.8, abs=1e-9)


def test_a_plate_below_vss_reads_negative():
    extremes = [(-0.0045, 0.700), (0.300, 1.150)]
    assert plate_headroom_mv(extremes, VDD) == pytest.approx(-4.5, abs=1e-9)


def test_the_worst_is_found_in_either_order():
    low_side, high_side = (0.020, 0.700), (0.600, 1.190)
    assert plate_headroom_mv([low_side, high_side], VDD) == pytest.approx(10.0, abs=1e-9)
    assert plate_headroom_mv([high_side, low_side], VDD) == pytest.approx(10.0, abs=1e-9)
    nearer_top, nearer_bottom = (0.100, 1.195), (0.008, 0.600)
    assert plate_headroom_mv([nearer_top, nearer_bottom], VDD) == pytest.approx(5.0, abs=1e-9)
    assert plate_headroom_mv([nearer_bottom, nearer_top], VDD) == pytest.approx(5.0, abs=1e-9)


def test_the_supply_sets_the_upper_rail():
    assert plate_headroom_mv([(0.500, 1.300)], 1.32) == pytest.approx(20.0, abs=1e-9)
    assert plate_headroom_mv([(0.500, 1.300)], 1.08) == pytest.approx(-220.0, abs=1e-9)


@pytest.mark.parametrize("extremes", [[], [(0.1,)], [(0.1, 0.9, 1.0)], [(0.1, math.nan)], [(None, 0.9)],
                                      [(0.9, 0.1)]])
def test_missing_or_garbled_extremes_fail(extremes):
    with pytest.raises((MeasurementError, TypeError, ValueError)):
        plate_headroom_mv(extremes, VDD)


@pytest.mark.parametrize("vdd", [math.nan, 0.0, -1.2])
def test_a_missing_supply_fails(vdd):
    with pytest.raises(MeasurementError):
        plate_headroom_mv([(0.1, 0.9)], vdd)

import math

import pytest

from tests.cases.array_netlist import array_netlist
from tests.cases.toy_comparator import VDD, toy_deck
from trimsar import comparator_parameters, ngspice, trim


def offsets_of(zero, weights):
    """Offsets at code 0 and with each trim bit alone, for a comparator that adds the weights."""
    offsets = {0: zero}
    for bit, weight in enumerate(weights):
        offsets[1 << bit] = zero + weight
    return offsets


# WEIGHTS FROM OFFSETS
def test_falling_trim_gives_negative_binary_weights():
    weights = [-1.3e-3 * 2 ** bit for bit in range(trim.BITS)]
    figures = comparator_parameters.trim_figures(offsets_of(16.3e-3, weights))
    assert figures["comparator_offset_zero_v"] == pytest.approx(16.3e-3)
    for bit, weight in enumerate(weights):
        assert figures[f"comparator_trim_weight_v_{bit}"] == pytest.approx(weight, abs=1e-12)


def test_sign_follows_the_offsets():
    weights = [0.7e-3 * 2 ** bit for bit in range(trim.BITS)]
    figures = comparator_parameters.trim_figures(offsets_of(-9.1e-3, weights))
    assert figures["comparator_offset_zero_v"] == pytest.approx(-9.1e-3)
    assert figures["comparator_trim_weight_v_4"] == pytest.approx(11.2e-3)
    assert figures["comparator_trim_weight_v_0"] > 0


def test_weights_rebuild_every_code():
    weights = [-1.25e-3, -2.6e-3, -5.1e-3, -10.4e-3, -19.9e-3]
    figures = comparator_parameters.trim_figures(offsets_of(14e-3, weights))
    for code in range(trim.CODES):
        expected = 14e-3 + sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        rebuilt = figures["comparator_offset_zero_v"] + sum(
            figures[f"comparator_trim_weight_v_{bit}"] for bit in range(trim.BITS) if code >> bit & 1)
        assert rebuilt == pytest.approx(expected, abs=1e-12)


def test_mixed_signs_fail():
    weights = [-1.3e-3, 2.6e-3, -5.2e-3, -10.4e-3, -20.8e-3]
    with pytest.raises(ValueError, match="one sign"):
        comparator_parameters.trim_figures(offsets_of(16e-3, weights))


def test_dead_bit_fails():
    weights = [0.0, -2.6e-3, -5.2e-3, -10.4e-3, -20.8e-3]
    with pytest.raises(ValueError, match="one sign"):
        comparator_parameters.trim_figures(offsets_of(16e-3, weights))


# GARBLED INPUT
def test_missing_code_fails():
    offsets = offsets_of(16e-3, [-1e-3 * 2 ** bit for bit in range(trim.BITS)])
    del offsets[8]
    with pytest.raises(ValueError, match="code 8"):
        comparator_parameters.trim_figures(offsets)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "0.01", True])
def test_unreadable_offset_fails(bad):
    offsets = offsets_of(16e-3, [-1e-3 * 2 ** bit for bit in range(trim.BITS)])
    offsets[4] = bad
    with pytest.raises(ValueError, match="code 4"):
        comparator_parameters.trim_figures(offsets)


# NOISE
def test_noise_in_volts():
    found = ngspice.values("integration_ns = 612.4\nnoise_uv_estimate = 146.2\n")
    assert comparator_parameters.noise_volts(found) == pytest.approx(146.2e-6)


@pytest.mark.parametrize("text", ["integration_ns = 612.4\n", "noise_uv_estimate = nan\n",
                                  "noise_uv_estimate = 0\n", "noise_uv_estimate = -12.0\n"])
def test_missing_or_bad_noise_fails(text):
    with pytest.raises(ngspice.SimulationError):
        comparator_parameters.noise_volts(ngspice.values(text))


# DECKS
@pytest.fixture
def bench_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n" + array_netlist())
    return header, netlist


def test_offset_deck_probes_each_bit_alone(bench_files):
    deck = comparator_parameters.offset_deck(*bench_files, 1.2, temp=27)
    assert ".temp 27" in deck
    assert deck.index("xdut ") < deck.index("xstrobe ") < deck.index("xarray ")
    for code in comparator_parameters.PROBE_CODES:
        assert f"echo code_{code}_low" in deck
    before_code_4 = deck.split("echo code_2_unsettled")[1].split("let low = ")[0]
    assert "alter vtrim2 dc = 1.2" in before_code_4
    assert sum(line.endswith("dc = 1.2") for line in before_code_4.splitlines() if "vtrim" in line) == 1


def measured(tmp_path, zero, weights, curvature=0.0):
    deck = toy_deck(comparator_parameters.offset_control(VDD, stop=1e-6), zero, weights, curvature)
    found = ngspice.values(ngspice.run(deck, tmp_path, "offsets"))
    return comparator_parameters.trim_figures({code: trim.offset_of(found, f"code_{code}")
                                               for code in comparator_parameters.PROBE_CODES}), found


@pytest.mark.parametrize("zero, weights", [
    (16.26e-3, [-1.36e-3, -2.69e-3, -5.23e-3, -10.31e-3, -20.11e-3]),    # tt, 27 C
    (24.1e-3, [-1.58e-3, -3.1e-3, -6.2e-3, -12.5e-3, -24.9e-3]),         # a larger step
    (-9.1e-3, [0.7e-3, 1.4e-3, 2.9e-3, 5.6e-3, 11.2e-3]),                # the opposite sign, far outside the windows
])
def test_offsets_within_the_resolution(tmp_path, zero, weights):
    figures, _ = measured(tmp_path, zero, weights)
    assert figures["comparator_offset_zero_v"] == pytest.approx(zero, abs=trim.RESOLUTION / 2)
    for bit, weight in enumerate(weights):
        assert figures[f"comparator_trim_weight_v_{bit}"] == pytest.approx(weight, abs=trim.RESOLUTION)


def test_windows_hold_at_the_typical_step(tmp_path):
    _, found = measured(tmp_path, 16.26e-3, [-1.36e-3, -2.69e-3, -5.23e-3, -10.31e-3, -20.11e-3])
    widths = [found[f"code_{code}_high"] - found[f"code_{code}_low"] for code in comparator_parameters.PROBE_CODES]
    assert min(widths) > 2 * trim.SPAN / 2 ** 11 * 1.1    # no search had to widen


def test_dead_bit_is_still_found(tmp_path):
    with pytest.raises(ValueError, match="one sign"):
        measured(tmp_path, 16.26e-3, [-1.36e-3, 0.0, -5.23e-3, -10.31e-3, -20.11e-3])


def test_noise_deck_takes_the_reduced_arrays(bench_files):
    deck = comparator_parameters.noise_deck(*bench_files, 1.2, temp=27)
    arrays = [line for line in deck.splitlines() if line.startswith("xarray")]
    assert arrays == ["xarray_noise plate_p inn_noise vdd 0 sar_dac_held",
                      "xarray_time inp_time inn_time vdd 0 sar_dac_held"]
    assert ".subckt sar_dac_held top_p top_n vdd vss" in deck


def test_noise_deck_with_another_array_fails(bench_files, monkeypatch, tmp_path):
    moved = tmp_path / "comparator_noise.sp"
    moved.write_text(comparator_parameters.NOISE_DECK.read_text().replace(
        "xarray_time inp_time inn_time vdd 0 0", "xarray_time inp_time inn_time vdd vdd 0"))
    monkeypatch.setattr(comparator_parameters, "NOISE_DECK", moved)
    with pytest.raises(ValueError, match="mid-scale"):
        comparator_parameters.noise_deck(*bench_files, 1.2, temp=27)


# TRIM CURVATURE
def quadratic_trim(zero, slope, curvature):
    """Comparator keys and the offset at code 15 of an offset that is exactly quadratic in the code."""
    def offset(code):
        return zero + slope * code + curvature * code * code

    figures = {"comparator_offset_zero_v": offset(0)}
    figures |= {f"comparator_trim_weight_v_{bit}": offset(1 << bit) - offset(0) for bit in range(trim.BITS)}
    return figures, offset(15)


@pytest.mark.parametrize("code, pairs", [(15, 140), (14, 112), (17, 32), (31, 620), (16, 0), (0, 0)])
def test_trim_pairs(code, pairs):
    assert comparator_parameters.trim_pairs(code) == pairs


@pytest.mark.parametrize("code", [32, -1, 1.5, True, None])
def test_trim_pairs_refuse_a_bad_code(code):
    with pytest.raises(ValueError):
        comparator_parameters.trim_pairs(code)


@pytest.mark.parametrize("curvature", [3.3e-6, -5.0e-6])
def test_trim_curvature_recovered(curvature):
    figures, offset = quadratic_trim(19.6e-3, -1.32e-3, curvature)
    assert comparator_parameters.trim_curvature(offset, figures) == pytest.approx(curvature, rel=1e-9)


def test_trim_curvature_of_additive_bits_is_zero():
    figures, offset = quadratic_trim(19.6e-3, -1.32e-3, 0.0)
    assert comparator_parameters.trim_curvature(offset, figures) == pytest.approx(0.0, abs=1e-15)


def test_trim_curvature_refuses_missing_or_bad_figures():
    figures, offset = quadratic_trim(19.6e-3, -1.32e-3, 3.3e-6)
    with pytest.raises(ValueError):
        comparator_parameters.trim_curvature(offset, {key: value for key, value in figures.items()
                                                      if not key.endswith("_2")})
    with pytest.raises(ValueError):
        comparator_parameters.trim_curvature(float("nan"), figures)
    with pytest.raises(ValueError, match="fewer than two bits"):
        comparator_parameters.trim_curvature(offset, figures, code=16)


@pytest.mark.parametrize("curvature", [3.3e-6, -5.0e-6, 0.0])
def test_curvature_from_the_offset_search(tmp_path, curvature):
    # 3.3 uV a code squared bends code 15 by 0.46 mV, about the tt figure; the search at code 15
    # must find it within its window and the resolution.
    weights = [-1.36e-3, -2.69e-3, -5.23e-3, -10.31e-3, -20.11e-3]
    figures, found = measured(tmp_path, 16.26e-3, weights, curvature)
    offset = trim.offset_of(found, f"code_{comparator_parameters.CURVATURE_CODE}")
    bent = comparator_parameters.trim_curvature(offset, figures)
    assert bent * 140 == pytest.approx(curvature * 140, abs=trim.RESOLUTION)

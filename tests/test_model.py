import math
import re

import pytest

from trimsar import model, ngspice, spectrum

VDD = 1.2
UNIT = 6.3e-15


# PARAMETER FILE
def test_parameters_read_back(tmp_path):
    parameters = model.ideal_parameters(VDD)
    parameters["weight_p_9"] = 3.2123456789e-12
    parameters["comparator_trim_weight_v_2"] = -5.1e-3
    path = model.write_parameters(tmp_path / "model.par", parameters, ["a note"])
    found = model.read_parameters(path)
    assert set(found) == set(model.KEYS)
    assert found["weight_p_9"] == pytest.approx(3.2123456789e-12, rel=1e-11)
    assert found["comparator_trim_weight_v_2"] == -5.1e-3
    assert found["vdd"] == VDD
    assert path.read_text().startswith("# a note\n")


def test_writer_refuses_a_missing_key(tmp_path):
    parameters = model.ideal_parameters(VDD)
    del parameters["droop_low_rate"]
    with pytest.raises(model.ModelError, match="droop_low_rate"):
        model.write_parameters(tmp_path / "model.par", parameters)


@pytest.mark.parametrize("key, value", [("weight_n_3", float("nan")), ("tau_mid_us", "fast"), ("noise_seed", 1.5)])
def test_writer_refuses_a_bad_value(tmp_path, key, value):
    parameters = model.ideal_parameters(VDD)
    parameters[key] = value
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "model.par", parameters)


def test_writer_refuses_an_unknown_key(tmp_path):
    parameters = model.ideal_parameters(VDD) | {"gain": 1.0}
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "model.par", parameters)


@pytest.mark.parametrize("line", ["weight_p_0 1e-15 2e-15", "weight_p_0 one", "weight_p_0"])
def test_reader_refuses_a_garbled_line(tmp_path, line):
    path = model.write_ideal_parameters(tmp_path / "model.par", VDD)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


# DROOP FIT
@pytest.mark.parametrize("amplitude, rate", [(0.40, 30.0), (-0.25, 12.0), (0.05, 0.0)])
def test_droop_fit_recovers_an_exponential(amplitude, rate):
    points = {x: amplitude * math.exp(rate * (x - 1)) for x in (0.95, 0.90, 0.80)}
    found_amplitude, found_rate = model.fit_droop(points)
    assert found_amplitude == pytest.approx(amplitude, rel=1e-3, abs=1e-6)
    assert found_rate == pytest.approx(rate, abs=0.05)


def test_droop_fit_never_grows_towards_mid_scale():
    points = {0.95: 0.1, 0.90: 0.2, 0.80: 0.4}
    _, rate = model.fit_droop(points)
    assert rate == pytest.approx(0.0, abs=1e-6)


def test_droop_fit_of_points_that_change_sign_stays_near_them():
    # The three points of a mismatch sample at ff_hot whose fit once read -1e6 LSB at the rail.
    points = {0.95: -0.0022, 0.90: 0.0007, 0.80: 0.0033}
    amplitude, rate = model.fit_droop(points)
    assert rate <= model.DROOP_STEEPEST_RATE
    assert abs(amplitude) <= math.exp(0.05 * model.DROOP_STEEPEST_RATE) * max(map(abs, points.values()))


def test_droop_deck_is_repeated_with_slower_edges_after_a_timestep_failure(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name, timeout=3600):
        decks.append(text)
        if len(decks) < 3:
            raise model.ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 0.000523885")
        return "".join(f"{name} = 0.001\n" for named in model.DROOP_POINTS.values() for name in named)

    monkeypatch.setattr(model.ngspice, "run", run)
    result, _ = model.measure_droop(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    edges = [re.findall(r"(?m)^\.param\b.*\bedge=(\S+)", deck) for deck in decks]
    assert edges == [["2n"], ["2.1n"], ["2.2n"]]
    assert result["droop_high_lsb"] == pytest.approx(0.001)


def test_droop_deck_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    decks = []

    def run(text, folder, name, timeout=3600):
        decks.append(text)
        raise model.ngspice.SimulationError("singular matrix")

    monkeypatch.setattr(model.ngspice, "run", run)
    with pytest.raises(model.ngspice.SimulationError):
        model.measure_droop(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert len(decks) == 1


@pytest.mark.parametrize("points", [{0.95: 0.1}, {0.95: 0.1, 0.9: float("nan")}, {}])
def test_droop_fit_refuses_bad_points(points):
    with pytest.raises(model.ModelError):
        model.fit_droop(points)


# DAC WEIGHTS
def synthetic_jumps(weights_p, weights_n, parasitic_p, parasitic_n):
    """Plate steps of the DAC deck's events for known weights (bits 0..9) and parasitics.

    A raised code bit pulls top_p down and lifts top_n; bit 9 is dropped at event 10 and raised
    again at event 11; events 12 and 13 push the probe charge into top_p and top_n."""
    charge = model.CHARGE_CURRENT * (model.CHARGE_WIDTH + model.EDGE)
    jumps = {}
    for side, weights, parasitic, sign, probe in (("p", weights_p, parasitic_p, -1, 12),
                                                  ("n", weights_n, parasitic_n, 1, 13)):
        total = sum(weights) + weights[0] + parasitic
        steps = {9 - bit: sign * VDD * weights[bit] / total for bit in range(9)}
        steps[10] = -sign * VDD * weights[9] / total
        steps[11] = sign * VDD * weights[9] / total
        steps[12] = charge / total if probe == 12 else 0.0
        steps[13] = charge / total if probe == 13 else 0.0
        jumps[side] = steps
    return jumps["p"], jumps["n"]


def uneven_weights(skew):
    return [UNIT * 2 ** bit * (1 + skew * (-1) ** bit * (bit + 1) / 100) for bit in range(model.BITS)]


def test_dac_weights_recovered():
    weights_p, weights_n = uneven_weights(0.3), uneven_weights(-0.2)
    found = model.dac_weights(*synthetic_jumps(weights_p, weights_n, 54e-15, 41e-15), VDD)
    for bit in range(model.BITS):
        assert found[f"weight_p_{bit}"] == pytest.approx(weights_p[bit], rel=1e-9)
        assert found[f"weight_n_{bit}"] == pytest.approx(weights_n[bit], rel=1e-9)
    assert found["parasitic_p"] == pytest.approx(54e-15, rel=1e-6)
    assert found["parasitic_n"] == pytest.approx(41e-15, rel=1e-6)
    assert found["terminating_p"] == found["weight_p_0"]


def test_msb_twice_its_weight_is_seen():
    weights = uneven_weights(0.0)
    doubled = weights[:9] + [2 * weights[9]]
    found = model.dac_weights(*synthetic_jumps(doubled, weights, 50e-15, 50e-15), VDD)
    assert found["weight_p_9"] / found["weight_p_8"] == pytest.approx(4.0, rel=1e-9)
    assert found["weight_n_9"] / found["weight_n_8"] == pytest.approx(2.0, rel=1e-9)


def test_swapped_sides_raise():
    jumps_p, jumps_n = synthetic_jumps(uneven_weights(0.1), uneven_weights(0.1), 50e-15, 50e-15)
    with pytest.raises(model.ModelError):
        model.dac_weights(jumps_n, jumps_p, VDD)


def test_one_inverted_driver_raises():
    jumps_p, jumps_n = synthetic_jumps(uneven_weights(0.1), uneven_weights(0.1), 50e-15, 50e-15)
    jumps_n[4] = -jumps_n[4]
    with pytest.raises(model.ModelError, match="bit 5 of side n"):
        model.dac_weights(jumps_p, jumps_n, VDD)


def test_dac_jumps_between_drifting_levels():
    # Each window's level drifts at 1 mV a period; the step at each event is 10 mV times the event.
    span = model.PERIOD - model.QUIET - model.LATE
    found, level = {}, 0.6
    for window in range(model.EVENTS + 1):
        level += 10e-3 * window
        start = level + 1e-3 * model.QUIET / model.PERIOD
        found[f"early_p_{window}"] = start
        found[f"late_p_{window}"] = start + 1e-3 * span / model.PERIOD
        level += 1e-3
    jumps = model.dac_jumps(found, "p")
    for event in range(1, model.EVENTS + 1):
        assert jumps[event] == pytest.approx(10e-3 * event, abs=1e-9)


def test_dac_jumps_need_every_window():
    found = {f"{moment}_p_{window}": 0.6 for window in range(model.EVENTS) for moment in ("early", "late")}
    with pytest.raises(ngspice.SimulationError):
        model.dac_jumps(found, "p")


# AGREEMENT
@pytest.mark.parametrize("first, second", [(3, 1), (1, 3)])
def test_worst_difference_in_either_order(first, second):
    transistor = {-0.95: 18, 0.05: 537, 0.95: 1005}
    simulated = {-0.95: 18 + first, 0.05: 537 - second, 0.95: 1005}
    assert model.worst_code_difference(simulated, transistor) == 3
    assert model.worst_code_difference(transistor, simulated) == 3


def test_worst_difference_of_equal_codes_is_zero():
    codes = {-0.95: 18, 0.95: 1005}
    assert model.worst_code_difference(codes, dict(codes)) == 0


@pytest.mark.parametrize("simulated", [{}, {-0.95: 18}, {-0.95: 18, 0.95: None}, {-0.95: 18, 0.95: 1024},
                                       {-0.95: 18, 0.95: 1005.5}])
def test_worst_difference_refuses_bad_codes(simulated):
    with pytest.raises(model.ModelError):
        model.worst_code_difference(simulated, {-0.95: 18, 0.95: 1005})


# ICARUS
# Inputs clear of every code edge, with their ideal codes floor(512 (1 + x))
LEVELS = {-0.93: 35, -0.331: 342, 0.12: 573, 0.71: 875, 0.97: 1008}


def test_ideal_model_gives_ideal_codes(tmp_path):
    parameters = model.write_ideal_parameters(tmp_path / "ideal.par", VDD)
    codes, _ = model.convert_levels(tmp_path, parameters, 16, list(LEVELS), VDD)
    assert codes == list(LEVELS.values())


def test_model_stops_on_a_missing_key(tmp_path):
    parameters = model.write_ideal_parameters(tmp_path / "ideal.par", VDD)
    lines = [line for line in parameters.read_text().splitlines() if not line.startswith("weight_n_4 ")]
    parameters.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="weight_n_4"):
        model.convert_levels(tmp_path, parameters, 16, [0.12], VDD)


def test_model_stops_on_a_garbled_line(tmp_path):
    parameters = model.write_ideal_parameters(tmp_path / "ideal.par", VDD)
    parameters.write_text(parameters.read_text() + "tau_mid_us 0.1 0.2\n")
    with pytest.raises(model.ModelError, match="can't read"):
        model.convert_levels(tmp_path, parameters, 16, [0.12], VDD)


def test_parasitic_sets_the_gain(tmp_path):
    # A parasitic of 1024 units on each plate halves every step, so the codes spread twice as far.
    parameters = model.ideal_parameters(VDD)
    parameters["parasitic_p"] = parameters["parasitic_n"] = 1024 * parameters["weight_p_0"]
    path = model.write_parameters(tmp_path / "gain.par", parameters)
    codes, _ = model.convert_levels(tmp_path, path, 16, [-0.33, 0.12, 0.41], VDD)
    assert codes == [174, 634, 931]


def test_offset_and_trim_have_their_sign(tmp_path):
    lsb = 2 * VDD / model.CODES
    parameters = model.ideal_parameters(VDD)
    parameters["comparator_offset_zero_v"] = 10 * lsb
    parameters |= {f"comparator_trim_weight_v_{bit}": -lsb * 2 ** bit * 10 / 16 for bit in range(5)}
    path = model.write_parameters(tmp_path / "offset.par", parameters)
    untrimmed, _ = model.convert_levels(tmp_path / "untrimmed", path, 0, list(LEVELS), VDD)
    trimmed, _ = model.convert_levels(tmp_path / "trimmed", path, 16, list(LEVELS), VDD)
    assert untrimmed == [code - 10 for code in LEVELS.values()]
    assert trimmed == list(LEVELS.values())


def test_ideal_model_on_a_short_sine(tmp_path):
    parameters = model.write_ideal_parameters(tmp_path / "ideal.par", VDD)
    codes, _ = model.convert_sine(tmp_path, parameters, 16, VDD, conversions=256, cycles=127)
    assert spectrum.sndr_db(codes, 127) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=1.0)


# TRIM CURVATURE
def test_model_bends_the_offset_with_the_trim_code(tmp_path):
    # Ten LSB at code 15 (140 pairs), none at code 16, which sets one bit.
    lsb = 2 * VDD / model.CODES
    parameters = model.ideal_parameters(VDD)
    parameters["comparator_trim_curvature_v"] = 10 * lsb / 140
    path = model.write_parameters(tmp_path / "curved.par", parameters)
    bent, _ = model.convert_levels(tmp_path / "bent", path, 15, list(LEVELS), VDD)
    single, _ = model.convert_levels(tmp_path / "single", path, 16, list(LEVELS), VDD)
    assert bent == [code - 10 for code in LEVELS.values()]
    assert single == list(LEVELS.values())


# CODE EDGES
def test_edge_distances_place_each_input():
    edges = {100: 0.100, 101: 0.102, 102: 0.104, 500: 0.500, 501: 0.503}
    transistor = {0.1005: 100, 0.1035: 101, 0.5015: 500}
    distances = model.edge_distances(transistor, edges)
    assert distances[0.1005] == pytest.approx(0.25)
    assert distances[0.1035] == pytest.approx(0.75)
    assert distances[0.5015] == pytest.approx(0.5)
    assert model.edge_distances({0.1035: 100}, edges)[0.1035] == pytest.approx(1.75)
    assert model.edge_distances({0.1005: 101}, edges)[0.1005] == pytest.approx(-0.75)


@pytest.mark.parametrize("transistor, edges", [
    ({}, {100: 0.1, 101: 0.102}),
    ({0.1005: 101}, {100: 0.1, 101: 0.102}),
    ({0.1005: 100.0}, {100: 0.1, 101: 0.102}),
    ({0.1005: None}, {100: 0.1, 101: 0.102}),
    ({float("nan"): 100}, {100: 0.1, 101: 0.102}),
    ({0.1005: 100}, {100: 0.102, 101: 0.1}),
])
def test_edge_distances_refuse_bad_inputs(transistor, edges):
    with pytest.raises(model.ModelError):
        model.edge_distances(transistor, edges)


@pytest.mark.parametrize("first, second", [(-0.4, 1.3), (1.3, -0.4)])
def test_distance_span_in_either_order(first, second):
    assert model.distance_span({-0.9: first, 0.05: 0.5, 0.9: second}) == (-0.4, 1.3)


@pytest.mark.parametrize("distances", [{}, {0.05: float("nan")}, {0.05: None}])
def test_distance_span_refuses_bad_distances(distances):
    with pytest.raises(model.ModelError):
        model.distance_span(distances)


def test_ideal_model_edges_and_distances(tmp_path):
    # The ideal model's code c starts at c / 512 - 1 of VDD, and noise must not move an edge.
    parameters = model.ideal_parameters(VDD)
    parameters["comparator_noise_v"] = 2 * VDD / model.CODES
    path = model.write_parameters(tmp_path / "noisy.par", parameters)
    edges = model.code_edges(tmp_path / "edges", path, 16, VDD, [18, 537, 538])
    for code, edge in edges.items():
        assert edge == pytest.approx(code / 512 - 1, abs=1e-6)
    transistor = {18.25 / 512 - 1: 18, 300.75 / 512 - 1: 301, 537.5 / 512 - 1: 536}
    distances = model.model_edge_distances(tmp_path / "distances", path, 16, VDD, transistor)
    assert [distances[fraction] for fraction in transistor] == pytest.approx([0.25, -0.25, 1.5], abs=1e-3)


def test_offset_moves_the_model_edges(tmp_path):
    lsb = 2 * VDD / model.CODES
    parameters = model.ideal_parameters(VDD)
    parameters["comparator_offset_zero_v"] = 0.4 * lsb
    path = model.write_parameters(tmp_path / "offset.par", parameters)
    edges = model.code_edges(tmp_path, path, 16, VDD, [600])
    assert edges[600] == pytest.approx((600 + 0.4) / 512 - 1, abs=1e-6)


@pytest.mark.parametrize("targets", [[0], [1024], [17.5], []])
def test_code_edges_refuse_codes_without_edges(tmp_path, targets):
    path = model.write_ideal_parameters(tmp_path / "ideal.par", VDD)
    with pytest.raises(model.ModelError):
        model.code_edges(tmp_path, path, 16, VDD, targets)

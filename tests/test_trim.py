import re

import pytest

from tests.cases.array_netlist import array_netlist
from tests.cases.toy_comparator import VDD, toy_deck
from trimsar import ngspice, trim

STEP = 1.25e-3


def shorted(offset_at):
    """Decision with the inputs shorted: 1 when the offset at the code is negative."""
    calls = []

    def decide(code):
        calls.append(code)
        return int(offset_at(code) < 0)

    return decide, calls


def last_before_flip(offset_at, rising):
    """Reference answer by trying every code."""
    below = 0 if rising else 1
    keep = [code for code in range(trim.CODES) if int(offset_at(code) < 0) == below]
    return max(keep) if keep else 0


# SEARCH
@pytest.mark.parametrize("zero", [0.3, 7.5, 15.9, 16.2, 20.6, 30.4])
def test_falling_offset_lands_before_the_flip(zero):
    offset_at = lambda code: (zero - code) * STEP
    decide, calls = shorted(offset_at)
    code = trim.search(decide, rising=True)
    assert code == int(zero)
    assert code == last_before_flip(offset_at, rising=True)
    assert 0 < offset_at(code) <= STEP
    assert len(calls) == 5


@pytest.mark.parametrize("zero", [0.3, 7.5, 15.9, 16.2, 20.6, 30.4])
def test_rising_offset_lands_before_the_flip(zero):
    offset_at = lambda code: (code - zero) * STEP
    decide, calls = shorted(offset_at)
    code = trim.search(decide, rising=False)
    assert code == int(zero)
    assert code == last_before_flip(offset_at, rising=False)
    assert -STEP <= offset_at(code) < 0
    assert len(calls) == 5


def test_wrong_order_misses():
    offset_at = lambda code: (20.6 - code) * STEP
    decide, _ = shorted(offset_at)
    assert trim.search(decide, rising=False) != 20


def test_uneven_steps_keep_the_flip():
    table = [25e-3 - 1.6e-3 * code if code < 16 else 0.9e-3 - 1.1e-3 * (code - 16) for code in range(32)]
    decide, _ = shorted(lambda code: table[code])
    assert trim.search(decide) == 16


@pytest.mark.parametrize("zero, rising, expected", [
    (-3.0, True, 0),      # every offset negative
    (0.5, True, 0),       # flip between codes 0 and 1
    (30.5, True, 30),     # flip between codes 30 and 31
    (40.0, True, 31),     # every offset positive
    (-3.0, False, 0),
    (0.5, False, 0),
    (30.5, False, 30),
    (40.0, False, 31),
])
def test_zero_at_either_end(zero, rising, expected):
    offset_at = (lambda code: (zero - code) * STEP) if rising else (lambda code: (code - zero) * STEP)
    decide, _ = shorted(offset_at)
    assert trim.search(decide, rising=rising) == expected
    assert expected == last_before_flip(offset_at, rising)


@pytest.mark.parametrize("garbled", [None, 0.5, 2, -1, "1", float("nan")])
def test_garbled_decision_fails(garbled):
    with pytest.raises(ValueError):
        trim.search(lambda code: garbled)


def test_no_bits_fails():
    with pytest.raises(ValueError):
        trim.search(lambda code: 0, bits=0)


# DECISION LEVELS AND PINS
def test_level():
    assert trim.level(1.19, 1.2) == 1
    assert trim.level(0.01, 1.2) == 0
    for volts in (0.6, None):
        with pytest.raises(ngspice.SimulationError):
            trim.level(volts, 1.2)


def test_bits_of():
    assert trim.bits_of(16) == [1, 0, 0, 0, 0]
    assert trim.bits_of(1) == [0, 0, 0, 0, 1]
    assert trim.bits_of(22) == [1, 0, 1, 1, 0]
    for code in (-1, 32, 2.5):
        with pytest.raises(ValueError):
            trim.bits_of(code)


# SEARCH IN ONE DECK
def run_search(tmp_path, zero):
    deck = toy_deck(trim.search_control(VDD, stop=1e-6), zero * STEP, [-STEP * 2 ** bit for bit in range(trim.BITS)])
    return ngspice.values(ngspice.run(deck, tmp_path, "search"))


@pytest.mark.parametrize("zero", [-3.0, 0.5, 7.5, 12.4, 15.9, 16.2, 30.5, 40.0])
def test_search_deck_lands_where_search_does(tmp_path, zero):
    offset_at = lambda code: (zero - code) * STEP
    code = trim.code_of(run_search(tmp_path, zero), VDD)
    assert code == trim.search(shorted(offset_at)[0], rising=True)
    assert code == last_before_flip(offset_at, rising=True)


def test_code_of_reads_each_trial():
    found = {f"trial_{bit}_volts": VDD * (bit in (4, 1)) for bit in range(trim.BITS)}
    assert trim.code_of(found, VDD) == 0b01101


@pytest.mark.parametrize("bad", [None, 0.6])
def test_code_of_missing_or_unsettled_trial_fails(bad):
    found = {f"trial_{bit}_volts": 0.0 for bit in range(trim.BITS)}
    if bad is None:
        del found["trial_2_volts"]
    else:
        found["trial_2_volts"] = bad
    with pytest.raises(ngspice.SimulationError):
        trim.code_of(found, VDD)


# BISECTION
def run_bisection(tmp_path, control, zero, weights=(0.0,) * trim.BITS):
    return ngspice.values(ngspice.run(toy_deck(control, zero, list(weights)), tmp_path, "bisection"))


@pytest.mark.parametrize("offset", [1.234e-3, -2.71e-3, 0.0123e-3])
def test_bisection_in_its_window(tmp_path, offset):
    found = run_bisection(tmp_path, trim.bisection("trimmed", VDD, 3e-3, stop=1e-6), offset)
    low, high = found["trimmed_low"], found["trimmed_high"]
    assert high - low == pytest.approx(6e-3 / 2 ** 7, rel=1e-3)
    assert low < offset <= high
    assert trim.offset_of(found, "trimmed") == pytest.approx(offset, abs=trim.RESOLUTION / 2)


@pytest.mark.parametrize("offset", [25.3e-3, -7.7e-3])
def test_bisection_widens_past_its_window(tmp_path, offset):
    found = run_bisection(tmp_path, trim.bisection("trimmed", VDD, 3e-3, stop=1e-6), offset)
    assert found["trimmed_high"] - found["trimmed_low"] == pytest.approx(2 * trim.SPAN / 2 ** 11, rel=1e-3)
    assert trim.offset_of(found, "trimmed") == pytest.approx(offset, abs=trim.RESOLUTION / 2)


@pytest.mark.parametrize("offset", [45e-3, -41e-3])
def test_bisection_past_the_span_fails(tmp_path, offset):
    found = run_bisection(tmp_path, trim.bisection("trimmed", VDD, 3e-3, stop=1e-6), offset)
    with pytest.raises(ngspice.SimulationError, match="outside"):
        trim.offset_of(found, "trimmed")


def test_bisection_centred_on_an_earlier_offset(tmp_path):
    control = trim.bisection("first", VDD, 3e-3, stop=1e-6)
    control += [f"alter vtrim0 dc = {VDD:g}"]
    control += trim.bisection("second", VDD, 1e-3, "$first_offset - 6e-3", stop=1e-6)
    found = run_bisection(tmp_path, control, 1.1e-3, [-6.4e-3] + [0.0] * (trim.BITS - 1))
    assert found["second_high"] - found["second_low"] == pytest.approx(2e-3 / 2 ** 6, rel=1e-3)
    assert trim.offset_of(found, "first") == pytest.approx(1.1e-3, abs=trim.RESOLUTION / 2)
    assert trim.offset_of(found, "second") == pytest.approx(-5.3e-3, abs=trim.RESOLUTION / 2)


# OFFSET BRACKET
def test_bracketed_offset():
    assert trim.bracketed_offset(-2.02e-3, -1.99e-3, 1, 1, 0, 0.05e-3) == pytest.approx(-2.005e-3)
    assert trim.bracketed_offset(1.00e-3, 1.04e-3, 1, 1, 0, 0.05e-3) == pytest.approx(1.02e-3)


@pytest.mark.parametrize("low, high, low_moved, high_moved, unsettled", [
    (39.96e-3, 40e-3, 1, 0, 0),     # flip above the span
    (-40e-3, -39.96e-3, 0, 1, 0),   # flip below the span
    (1e-3, 1.2e-3, 1, 1, 0),        # bracket wider than the resolution
    (1.04e-3, 1.00e-3, 1, 1, 0),    # ends swapped
    (1.00e-3, 1.04e-3, 1, 1, 1),    # a decision that never settled
])
def test_bad_bracket_fails(low, high, low_moved, high_moved, unsettled):
    with pytest.raises(ngspice.SimulationError):
        trim.bracketed_offset(low, high, low_moved, high_moved, unsettled, 0.05e-3)


# LATCH THROUGH RESET
def test_latch_losses():
    held = [(1.2, 1.18, 1.21), (0.0, -0.01, 0.02)]
    assert trim.latch_losses(held, 1.2) == 0
    assert trim.latch_losses([(1.2, 0.4, 1.2), (0.0, -0.01, 0.02)], 1.2) == 1
    assert trim.latch_losses([(1.2, 1.18, 1.21), (0.0, 0.0, 0.9)], 1.2) == 1
    assert trim.latch_losses([(1.2, 0.4, 1.2), (0.0, 0.0, 0.9)], 1.2) == 2


def test_latch_check_needs_decisions():
    with pytest.raises(ngspice.SimulationError):
        trim.latch_losses([], 1.2)
    with pytest.raises(ngspice.SimulationError):
        trim.latch_losses([(0.6, 0.6, 0.6)], 1.2)


# BENCH CIRCUIT
@pytest.fixture
def bench_files(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt comparator inp inn strobe trim4 trim3 trim2 trim1 trim0 decision vdd vss\n.ends\n"
                       ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n" + array_netlist())
    return header, netlist


def test_comparator_is_the_first_instance(bench_files):
    deck = trim.circuit(*bench_files, 1.2, 16, ("0.6", "0.6"))
    top_level = re.sub(r"(?ims)^\.subckt\b.*?^\.ends\b.*?$", "", deck)
    instances = re.findall(r"(?im)^x\S*\s.*$", top_level)
    assert instances[0].split()[-1] == "comparator"
    assert deck.count(".subckt sg13g2_buf_1") == 0
    assert "vtrim4 trim4 0 1.2" in deck and "vtrim0 trim0 0 0" in deck


@pytest.mark.parametrize("sensed, plates", [(False, "inp inn"), (True, "plate_p plate_n")])
def test_inputs_carry_the_array_at_mid_scale(bench_files, sensed, plates):
    deck = trim.circuit(*bench_files, 1.2, 16, ("0.6", "0.6"), sensed=sensed)
    arrays = re.findall(r"(?im)^x\S*\s.*\ssar_dac\w*$", deck)
    assert arrays == [f"xarray {plates} vdd 0 sar_dac_held"]
    assert not re.search(r"(?im)^c\S*\s+(inp|inn|plate_p|plate_n)\s", deck)

    # bit 9 and the terminating unit on VSS and bits 8 to 0 on VDD for P, mirrored for N
    units = {}
    for line in deck.split(".subckt sar_dac_held")[1].split(".ends")[0].splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            settings = dict(word.split("=") for word in words[4:])
            units[(words[1], words[2])] = float(settings["w"]) * float(settings["l"]) / 4e-12
    assert units == pytest.approx({("top_p", "vss"): 513, ("top_p", "vdd"): 511,
                                   ("top_n", "vss"): 512, ("top_n", "vdd"): 512})


def test_strobe_waits_for_its_delay(bench_files):
    deck = trim.circuit(*bench_files, 1.2, 16, ("0.6", "0.6"), delay=trim.RESET)
    assert re.search(rf"(?m)^vclock clock 0 pulse\(0 1\.2 {trim.RESET:g} ", deck)
    assert trim.decision_stop() == pytest.approx(trim.RESET + trim.HALF - trim.SETTLE)


# STALLED STEPS
def stalling(failures, message="doAnalyses: TRAN:  Timestep too small; trouble with node"):
    edges = []

    def run(deck, folder, name):
        edges.append(deck)
        if len(edges) <= failures:
            raise ngspice.SimulationError(f"ngspice on {name}.sp failed (exit 0): ['{message}']")
        return "decision_volts = 1.2"

    return run, edges


def test_stalled_step_runs_again_nudged(monkeypatch):
    run, edges = stalling(1)
    monkeypatch.setattr(ngspice, "run", run)
    assert trim.run_nudged(lambda edge: edge, ".", "step") == "decision_volts = 1.2"
    assert edges == [trim.EDGE, trim.EDGE + trim.NUDGE]


def test_steady_stall_fails(monkeypatch):
    run, edges = stalling(trim.ATTEMPTS)
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        trim.run_nudged(lambda edge: edge, ".", "step")
    assert len(edges) == trim.ATTEMPTS


def test_other_failure_is_not_retried(monkeypatch):
    run, edges = stalling(1, "Error: no such vector decision")
    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError):
        trim.run_nudged(lambda edge: edge, ".", "step")
    assert len(edges) == 1


# INPUT LEAK
def leaks(*pairs):
    found = {}
    for index, (positive, negative) in enumerate(pairs):
        found[f"leak_p_{index}"] = positive
        found[f"leak_n_{index}"] = negative
    return found


def test_input_leak_known_answer():
    found = leaks((12e-12, -3e-12), (-40e-12, 8e-12), (5e-12, 1e-12))
    assert trim.input_leak(found, 3) == pytest.approx(40e-12)


@pytest.mark.parametrize("pairs", [
    [(-90e-12, 2e-12), (1e-12, 3e-12)],     # worst on inp at the first level
    [(1e-12, 3e-12), (2e-12, 90e-12)],      # worst on inn at the last level
])
def test_input_leak_takes_the_worst(pairs):
    assert trim.input_leak(leaks(*pairs), 2) == pytest.approx(90e-12)
    assert trim.input_leak(leaks(*reversed(pairs)), 2) == pytest.approx(90e-12)


@pytest.mark.parametrize("dropped", ["leak_p_0", "leak_n_2"])
def test_input_leak_missing_value_fails(dropped):
    found = leaks((1e-12, 2e-12), (3e-12, 4e-12), (5e-12, 6e-12))
    del found[dropped]
    with pytest.raises(ngspice.SimulationError):
        trim.input_leak(found, 3)


def test_input_leak_unfinished_value_fails():
    with pytest.raises(ngspice.SimulationError):
        trim.input_leak(leaks((1e-12, float("nan"))), 1)


def test_input_leak_counts_every_level():
    with pytest.raises(ngspice.SimulationError):
        trim.input_leak(leaks((1e-12, 2e-12)), 2)


@pytest.mark.parametrize("levels", [0, -1])
def test_input_leak_needs_a_level(levels):
    with pytest.raises(ValueError):
        trim.input_leak(leaks((1e-12, 2e-12)), levels)

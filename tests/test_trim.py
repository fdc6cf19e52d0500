import re

import pytest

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
def test_comparator_is_the_first_instance(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt comparator inp inn strobe trim4 trim3 trim2 trim1 trim0 decision vdd vss\n.ends\n"
                       ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    deck = trim.circuit(header, netlist, 1.2, 16, ("0.6", "0.6"))
    instances = re.findall(r"(?im)^x\S*\s.*$", deck)
    assert instances[0].split()[-1] == "comparator"
    assert deck.count(".subckt sg13g2_buf_1") == 0
    assert "vtrim4 trim4_in 0 1.2" in deck and "vtrim0 trim0_in 0 0" in deck


@pytest.mark.parametrize("sensed, plates", [(False, "inp inn"), (True, "plate_p plate_n")])
def test_inputs_carry_the_array_at_mid_scale(tmp_path, sensed, plates):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n")
    deck = trim.circuit(header, netlist, 1.2, 16, ("0.6", "0.6"), sensed=sensed)
    arrays = re.findall(r"(?im)^x\S*\s.*\ssar_dac$", deck)
    codes = "vdd" + " 0" * 9 + " 0" + " vdd" * 9
    assert arrays == [f"xarray {plates} {codes} vdd 0 sar_dac"]
    assert not re.search(r"(?im)^c\S*\s+(inp|inn|plate_p|plate_n)\s", deck)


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

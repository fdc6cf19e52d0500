import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_tester  # noqa: E402
from tests.cases.array_netlist import array_netlist  # noqa: E402
from trimsar import ngspice, trim  # noqa: E402

VDD = 1.2


# TESTER SEQUENCE IN ICARUS
@pytest.fixture(scope="module")
def tester_binary(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is missing"
    binary = tmp_path_factory.mktemp("tester") / "trim_tester_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "trim_tester_tb", "-o", binary, ROOT / "tests/cases/trim_tester_tb.sv",
                    ROOT / "tb/trim_tester.sv", ROOT / "rtl/sar_logic.sv"], check=True)
    return binary


def run_tester(binary, table):
    mask = sum(int(decision) << code for code, decision in enumerate(table))
    done = subprocess.run(["vvp", "-n", binary, f"+decisions={mask:08x}"], capture_output=True, text=True,
                          timeout=60, check=True)
    trials = re.findall(r"(?m)^trials = (\d+)$", done.stdout)
    assert trials == ["5"], done.stdout
    return trim_tester.tester_code(done.stdout)


@pytest.mark.parametrize("flip", [0, 1, 7, 12, 15, 16, 17, 24, 31, 32])
def test_tester_matches_the_bench_search_on_a_falling_offset(tester_binary, flip):
    table = [int(code >= flip) for code in range(trim.CODES)]
    code = run_tester(tester_binary, table)
    assert code == trim.search(lambda trial: table[trial], rising=True)
    assert code == max(flip - 1, 0)


def test_tester_matches_the_bench_search_on_uneven_tables(tester_binary):
    draw = random.Random(7)
    for _ in range(6):
        table = [draw.randint(0, 1) for _ in range(trim.CODES)]
        assert run_tester(tester_binary, table) == trim.search(lambda trial: table[trial], rising=True)


def test_tester_is_not_the_falling_search(tester_binary):
    table = [int(code >= 21) for code in range(trim.CODES)]
    assert run_tester(tester_binary, table) == 20
    assert trim.search(lambda trial: table[trial], rising=False) != 20


# PRINTED CODE
def test_printed_code_is_read():
    assert trim_tester.tester_code("msb 1 at trim 16\ntester_code = 12\n") == 12


@pytest.mark.parametrize("text", ["", "tester_code = 12\ntester_code = 13\n", "tester_code = x\n",
                                  "tester_code = 32\n", "tester_code = -1\n"])
def test_missing_or_garbled_code_fails(text):
    with pytest.raises(trim_tester.TesterError):
        trim_tester.tester_code(text)


# TRIM PINS
def pins(code, done=VDD, early=0.0):
    found = {f"trim{bit}_volts": VDD * (code >> bit & 1) for bit in range(trim.BITS)}
    return found | {"done_volts": done, "done_early": early}


@pytest.mark.parametrize("code", [0, 1, 12, 19, 31])
def test_pin_code(code):
    assert trim_tester.pin_code(pins(code), VDD) == code


def test_tester_not_done_fails():
    with pytest.raises(trim_tester.TesterError, match="not done"):
        trim_tester.pin_code(pins(12, done=0.0), VDD)


def test_tester_done_early_fails():
    with pytest.raises(trim_tester.TesterError, match="early"):
        trim_tester.pin_code(pins(12, early=VDD), VDD)


def test_pin_between_levels_fails():
    found = pins(12) | {"trim2_volts": 0.6}
    with pytest.raises(ngspice.SimulationError):
        trim_tester.pin_code(found, VDD)


def test_missing_pin_fails():
    found = pins(12)
    del found["trim0_volts"]
    with pytest.raises(ngspice.SimulationError):
        trim_tester.pin_code(found, VDD)


# DISTANCE
def test_distance_in_both_orders():
    assert trim_tester.distance(12, 14) == 2
    assert trim_tester.distance(14, 12) == 2
    assert trim_tester.distance(9, 9) == 0


@pytest.mark.parametrize("bad", [None, 12.5, 32, -1, True])
def test_distance_of_a_non_code_fails(bad):
    with pytest.raises(trim_tester.TesterError):
        trim_tester.distance(bad, 12)
    with pytest.raises(trim_tester.TesterError):
        trim_tester.distance(12, bad)


# MISMATCH ORDER
def instances(deck):
    """(name, subcircuit) of each top-level subcircuit instance in deck order."""
    found = []
    inside = False
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif words and words[0].lower().startswith("x") and not inside:
            found.append((words[0].lower(), words[-1].lower()))
    return found


def test_deck_draws_mismatch_in_the_bench_order(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n" + array_netlist())
    bench = instances(trim.circuit(header, netlist, VDD, 16, ("0.6", "0.6")))
    tester = instances(trim_tester.transistor_deck(header, netlist, VDD))
    assert tester == bench == [("xdut", "comparator"), ("xstrobe", "sg13g2_buf_1"), ("xload", "sg13g2_buf_1"),
                               ("xarray", "sar_dac_held")]

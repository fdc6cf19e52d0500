import re
from pathlib import Path

import pytest

from trimsar import array_load, ngspice

ROOT = Path(__file__).resolve().parents[1]
SMALL = (ROOT / "tests" / "cases" / "sar_dac_small.spice").read_text()
CODES = ["vdd", "0", "0", "vdd"]     # dac_p1, dac_p0, dac_n1, dac_n0
UNIT_AREA, UNIT_PERIMETER = 4e-12, 8e-6


def capacitors(text):
    """{(plus, minus): (area, perimeter)} of the cap_cmim lines and {(one, other): farads} of the rest."""
    units, wiring = {}, {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            settings = dict(word.split("=") for word in words[4:])
            width, length = float(settings["w"]), float(settings["l"])
            units[(words[1], words[2])] = (width * length, 2 * (width + length))
        elif words and re.match(r"(?i)[cx]wiring", words[0]):
            wiring[(words[1], words[2])] = float(words[3].split("=")[-1])
    return units, wiring


# NUMBERS AND SHAPES
@pytest.mark.parametrize("word, value", [("2u", 2e-6), ("0.15e-6", 1.5e-7), ("3meg", 3e6), ("10f", 1e-14), ("7", 7.0)])
def test_spice_number(word, value):
    assert array_load.spice_number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["", "u", "2x", "1.2.3"])
def test_garbled_number_fails(word):
    with pytest.raises(ValueError):
        array_load.spice_number(word)


@pytest.mark.parametrize("units", [1, 2, 511, 513])
def test_rectangle_keeps_area_and_perimeter(units):
    width, length = array_load.rectangle(units * UNIT_AREA, units * UNIT_PERIMETER)
    assert width * length == pytest.approx(units * UNIT_AREA, rel=1e-12)
    assert 2 * (width + length) == pytest.approx(units * UNIT_PERIMETER, rel=1e-12)
    assert width >= length > 0


def test_square_unit_stays_square():
    assert array_load.rectangle(UNIT_AREA, UNIT_PERIMETER) == pytest.approx((2e-6, 2e-6))


def test_area_beyond_a_square_fails():
    with pytest.raises(ValueError):
        array_load.rectangle(5e-12, UNIT_PERIMETER)


# HELD AT THE CODES
def test_held_puts_each_unit_on_its_bottom_plate_rail():
    units, wiring = capacitors(array_load.held(SMALL, CODES))
    assert units[("top_p", "vss")] == pytest.approx((3 * UNIT_AREA, 3 * UNIT_PERIMETER))   # bit 1 and termination
    assert units[("top_p", "vdd")] == pytest.approx((UNIT_AREA, UNIT_PERIMETER))
    assert units[("top_n", "vdd")] == pytest.approx((2 * UNIT_AREA, 2 * UNIT_PERIMETER))
    assert units[("top_n", "vss")] == pytest.approx((2 * UNIT_AREA, 2 * UNIT_PERIMETER))
    assert wiring == pytest.approx({("top_p", "vss"): 4e-15, ("top_p", "vdd"): 0.25e-15,
                                    ("top_n", "vdd"): 1e-15, ("top_n", "vss"): 3.25e-15,
                                    ("top_n", "top_p"): 0.5e-15})


def test_held_follows_the_codes():
    units, wiring = capacitors(array_load.held(SMALL, ["0", "vdd", "vdd", "0"]))
    assert units[("top_p", "vdd")] == pytest.approx((2 * UNIT_AREA, 2 * UNIT_PERIMETER))
    assert units[("top_p", "vss")] == pytest.approx((2 * UNIT_AREA, 2 * UNIT_PERIMETER))
    assert wiring[("top_p", "vdd")] == pytest.approx(1e-15)


def test_held_reads_drivers_inside_subcircuits():
    flat = re.findall(r"(?m)^X1[0-7] .*$", SMALL)
    hierarchical = SMALL
    for line in flat:
        hierarchical = hierarchical.replace(line + "\n", "")
    hierarchical = hierarchical.replace(".subckt sar_dac ", "\n".join([
        ".subckt dac_driver in out vdd vss",
        "XM1 out in vdd vdd sg13_lv_pmos w=0.15u l=0.13u",
        "XM2 out in vss vss sg13_lv_nmos w=0.15u l=0.13u",
        ".ends dac_driver",
        ".subckt sar_dac "]))
    drivers = [f"xdriver_{side}{bit} dac_{side}{bit} bottom_{side}{bit} vdd vss dac_driver"
               for side in "pn" for bit in (1, 0)]
    hierarchical = hierarchical.replace("Cw0 ", "\n".join(drivers) + "\nCw0 ")
    assert array_load.held(hierarchical, CODES) == array_load.held(SMALL, CODES)


@pytest.mark.parametrize("codes", [CODES[:3], ["vdd", "0", "0", "1.2"]])
def test_wrong_codes_fail(codes):
    with pytest.raises(ValueError):
        array_load.held(SMALL, codes)


@pytest.mark.parametrize("edit", [
    ("X12 vdd dac_p0 bottom_p0 vdd sg13_lv_pmos w=0.15u l=0.13u\n", ""),     # a bottom plate left floating
    ("X10 bottom_p1 dac_p1 vdd vdd", "X10 bottom_p1 vss vdd vdd"),          # a driver shorting the rails
    ("X0 top_p bottom_p1 cap_cmim l=2u w=2u", "X0 top_p bottom_p1 cap_cmim l=2u w=2u m=2"),
    ("Cw2 top_p vss 3e-15", "Rw2 top_p vss 1k"),
    (".subckt sar_dac ", ".subckt sar_dac_other "),
])
def test_unexpected_array_fails(edit):
    text = SMALL.replace(*edit)
    assert text != SMALL
    with pytest.raises(ValueError):
        array_load.held(text, CODES)


def test_array_without_units_fails():
    text = re.sub(r"(?m)^X\d+ .*cap_cmim.*\n", "", SMALL)
    with pytest.raises(ValueError):
        array_load.held(text, CODES)


# CAPACITANCE CHECK
def readings(full, held):
    return {f"{array}_{side}_ff": value for array, value in (("full", full), ("held", held)) for side in "pn"}


def test_mismatch_known_answer():
    assert array_load.mismatch(readings(7000.0, 7007.0)) == pytest.approx(1e-3)


@pytest.mark.parametrize("values", [(7000.0, 6993.0), (6993.0, 7000.0)])
def test_mismatch_takes_the_worse_side(values):
    found = readings(7000.0, 7000.0)
    found["held_p_ff"], found["held_n_ff"] = values
    assert array_load.mismatch(found) == pytest.approx(1e-3)


def test_mismatch_missing_or_negative_reading_fails():
    found = readings(7000.0, 7000.0)
    del found["held_n_ff"]
    with pytest.raises(ngspice.SimulationError):
        array_load.mismatch(found)
    with pytest.raises(ngspice.SimulationError):
        array_load.mismatch(readings(-7000.0, -7000.0))


@pytest.fixture
def small_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SMALL)
    return header, netlist


def test_check_reads_each_plate(small_files, tmp_path):
    header, netlist = small_files
    found = ngspice.values(ngspice.run(array_load.check_deck(header, netlist, 1.2, CODES), tmp_path, "check"))
    unit = 6.32
    assert found["full_p_ff"] == pytest.approx(4 * unit + 4.0 + 0.25 + 0.5, rel=1e-4)
    assert found["full_n_ff"] == pytest.approx(4 * unit + 1.0 + 3.25 + 0.5, rel=1e-4)
    assert array_load.check(header, netlist, tmp_path, 1.2, CODES) < 1e-6


def test_check_fails_on_a_lost_wiring_capacitor(small_files, tmp_path, monkeypatch):
    header, netlist = small_files
    held = array_load.held
    monkeypatch.setattr(array_load, "held", lambda text, codes: re.sub(r"(?m)^cwiring4 .*\n", "", held(text, codes)))
    with pytest.raises(ngspice.SimulationError, match="off the extracted"):
        array_load.check(header, netlist, tmp_path, 1.2, CODES)

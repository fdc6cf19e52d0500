#!/usr/bin/env python3
"""Analog supply power by block: the converter bench with each block on its own supply source.

The deck is the converter bench's, run by its own code with the same trim search, inputs, power
window and repeat after a timestep failure. Only the core is rewritten: the two sampling switches,
the DAC array with its drivers, and the comparator with its trim each take VDD from a source of
their own, so the charge each draws over the window is its share of the converter's analog power. The sum is the converter bench's figure."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import converter  # noqa: E402
from trimsar import linearity, ngspice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["switch", "dac", "comparator"]

# Each rewrite must match exactly once in the core, or the split is not the converter's core.
CORE_REWRITES = [
    (".subckt trimsar_core ", ".subckt trimsar_core_split "),
    ("trim0 decision vdd vss\n", "trim0 decision vdd vss vdd_switch vdd_dac vdd_comparator\n"),
    ("xswitch_p inp top_p sample vdd vss", "xswitch_p inp top_p sample vdd_switch vss"),
    ("xswitch_n inn top_n sample vdd vss", "xswitch_n inn top_n sample vdd_switch vss"),
    ("+ vdd vss sar_dac", "+ vdd_dac vss sar_dac"),
    ("decision vdd vss comparator", "decision vdd_comparator vss comparator"),
    (".ends trimsar_core", ".ends trimsar_core_split"),
]


class SplitError(RuntimeError):
    pass


def split_core(text):
    """The core with a supply port for each block."""
    for old, new in CORE_REWRITES:
        if text.count(old) != 1:
            raise SplitError(f"the core holds {text.count(old)} of {old.strip()!r}, not one")
        text = text.replace(old, new)
    return text


def split_deck(text, core, vdd, window):
    """The converter deck on the split core, with a source and a charge measure for each block."""
    rewrites = [
        (f".include {ROOT}/cells/trimsar_core.spice", f".include {core}"),
        ("decision vdd 0 trimsar_core", "decision vdd 0 vdd_switch vdd_dac vdd_comparator trimsar_core_split"),
        (f"vcore vdd 0 {vdd}\n", f"vcore vdd 0 {vdd}\n" + "".join(f"v{block} vdd_{block} 0 {vdd}\n" for block in BLOCKS)),
        (" i(vcore)\n", " i(vcore)" + "".join(f" i(v{block})" for block in BLOCKS) + "\n"),
        ("\n.endc", "".join(f"\nmeas tran {block}_charge integ i(v{block}) from={window[0]:g}u to={window[1]:g}u"
                            for block in BLOCKS) + "\n.endc"),
    ]
    for old, new in rewrites:
        if text.count(old) != 1:
            raise SplitError(f"the converter deck holds {text.count(old)} of {old.strip()!r}, not one")
        text = text.replace(old, new)
    return text


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    code = trim.find_code(header, netlist, folder / "trim", vdd, temp=27)
    print(f"trim_code = {code}")

    run = folder / "convert"
    run.mkdir(parents=True, exist_ok=True)
    core = run / "trimsar_core_split.spice"
    core.write_text(split_core((ROOT / "cells" / "trimsar_core.spice").read_text()))
    inputs = converter.DC_INPUTS + converter.EXTRA_INPUTS
    _, found, window = converter.convert(header, netlist, run, vdd, code, inputs, name="power_blocks",
                                         rewrite=lambda text, window: split_deck(text, core, vdd, window))

    seconds = (window[1] - window[0]) * 1e-6
    rest, *charges = ngspice.need(found, "core_charge", *[f"{block}_charge" for block in BLOCKS])
    powers = [linearity.average_power_nw(charge, vdd, seconds) for charge in charges]
    for block, power in zip(BLOCKS, powers):
        print(f"{block}_power_nw = {power:.3f}")
    # Nothing in the core is left on vcore, so it must draw no charge.
    rest_nw = -rest * vdd / seconds * 1e9 + 0.0  # a charge of exactly zero prints as 0.000, not -0.000
    if abs(rest_nw) > 0.001:
        raise SplitError(f"{rest_nw:.3f} nW left on the core's own supply pin")
    print(f"rest_power_nw = {rest_nw:.3f}")
    print(f"analog_power_nw = {sum(powers):.3f}")
    print(f"power_blocks_cpu_s = {time.process_time() - started + sum(os.times()[2:4]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, linearity.MeasurementError, SplitError, ValueError) as error:
        print(f"power_blocks bench failed: {error}", file=sys.stderr)
        sys.exit(1)

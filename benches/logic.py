#!/usr/bin/env python3
"""Logic bench: the SAR control around the model with ideal parameters, and the reset test."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import model, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
LOGIC = [ROOT / "tb/logic_tb.sv", ROOT / "model/trimsar_model.sv", ROOT / "model/comparator_model.sv",
         ROOT / "rtl/sar_logic.sv"]
RESET = [ROOT / "tb/reset_tb.sv", ROOT / "rtl/sar_logic.sv"]
CONVERSIONS = 1035        # first, 1024 ramp codes, four range checks and six resets


def icarus(sources, folder, name, *plusargs):
    """Compile and run one bench in Icarus and return what it printed."""
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True,
                   stdin=subprocess.DEVNULL)
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ngspice.SimulationError(f"{name} stopped with exit {done.returncode}: {done.stdout[-400:]}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters = folder / "ideal.par"
    model.write_ideal_parameters(parameters, VDD)
    found = ngspice.values(icarus(LOGIC, folder, "logic_tb", f"+model_parameters={parameters}", f"+vdd={VDD}"))
    failures, conversions = ngspice.need(found, "failures", "conversions")
    if conversions != CONVERSIONS:
        raise ngspice.SimulationError(f"the bench ran {conversions:g} conversions, not {CONVERSIONS}")

    unknown, = ngspice.need(ngspice.values(icarus(RESET, folder, "reset_tb")), "unknown_outputs")

    print(f"conversions = {conversions:g}")
    print(f"failures = {failures:g}")
    print(f"unknown_outputs = {unknown:g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, subprocess.SubprocessError, OSError) as failure:
        sys.exit(f"logic bench: {failure}")

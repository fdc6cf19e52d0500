#!/usr/bin/env python3
"""Droop bench: the droop deck at the corner, repeated with slower edges after a timestep failure."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import model, ngspice  # noqa: E402

FIGURES = ["droop_lsb", *(name for named in model.DROOP_POINTS.values() for name in named)]


def main():
    header, netlist = ngspice.signoff_inputs()
    found = model.run_droop(header, netlist, Path(os.environ.get("SIGNOFF_DIR", ".")))
    for name, value in zip(FIGURES, ngspice.need(found, *FIGURES)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError) as error:
        print(f"droop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

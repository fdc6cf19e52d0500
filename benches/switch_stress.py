#!/usr/bin/env python3
"""Stress headroom of every bootstrapped-switch device, from the sampler deck's saved waveforms."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import stress  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ports, mos = stress.devices((folder / "cells.spice").read_text(), "bootstrap_switch")
    deck = next(folder.glob("*.sp")).read_text()
    waveforms = stress.read_waveforms(folder / "switch_nodes.txt")
    worst = max(stress.worst_span(waveforms, ports, mos, name, nodes)
                for name, nodes in stress.instances(deck, "bootstrap_switch").items())
    span, device, index = worst
    print(f"worst device {device}: {span:.4f} V at {waveforms['time'][index] * 1e6:.3f} us")
    print(f"stress_headroom_mv = {(vdd - span) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (stress.StressError, KeyError, StopIteration, OSError) as error:
        print(f"switch stress failed: {error!r}", file=sys.stderr)
        sys.exit(1)

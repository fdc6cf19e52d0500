#!/usr/bin/env python3
# Area of the blocks that are not drawn yet, estimated from their xschem netlists.

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "xschem"

# Each device gets 0.5 um of margin on every side, and each finger 0.62 um for its contact.
# Wells, guard rings and wiring are taken as 1.5 times the devices.
MARGIN_UM = 0.5
CONTACT_UM = 0.62
WIRING = 2.5
BLOCKS = {"bootstrap_switch": 2, "comparator": 1}


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    found = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)([unm]?)", text)
    if not found:
        raise SystemExit(f"can't read the size {text!r}")
    return float(found[1]) * scale.get(found[2], 1e6)


def devices_um2(cell, seen=()):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make netlists")
    total = 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        model = next((word for word in words[1:] if "=" not in word and word.startswith(("sg13_", "cap_"))), None)
        if model and model.startswith("sg13_"):
            fingers = int(sizes.get("ng", 1))
            width, length = number(sizes["w"]) / fingers, number(sizes["l"])
            total += (width + 2 * MARGIN_UM) * (fingers * (length + CONTACT_UM) + CONTACT_UM + 2 * MARGIN_UM)
        elif model == "cap_cmim":
            total += (number(sizes["w"]) + 2 * MARGIN_UM) * (number(sizes["l"]) + 2 * MARGIN_UM)
        elif not sizes and words[-1] not in seen and (NETLISTS / f"{words[-1]}.spice").is_file():
            total += devices_um2(words[-1], seen + (cell,))
    return total


if __name__ == "__main__":
    grand = 0.0
    for cell, count in BLOCKS.items():
        area = WIRING * devices_um2(cell) * count
        grand += area
        print(f"{cell} x{count}: {area:,.0f} um2")
    print(f"total: {grand:,.0f} um2")

#!/usr/bin/env python3
"""Writes doc/figures/NAME_schematic.png for each leaf schematic, from xschem's SVG export."""

import io
import os
import subprocess
import sys
import tempfile
from pathlib import Path

try:
    import cairosvg
    from PIL import Image, ImageChops
except ImportError:
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "cairosvg", "pillow"], check=True)
    import cairosvg
    from PIL import Image, ImageChops

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["bootstrap_switch", "comparator", "offset_trim", "dac_driver", "dac_driver_msb"]
WIDTH = 2400
MARGIN = 12


def export(leaf, folder):
    """SVG of one schematic on a white background, from headless xschem."""
    svg = Path(folder) / f"{leaf}.svg"
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    subprocess.run(["xschem", "-q", "-x", "--tcl", "set undo_type memory; set dark_colorscheme 0",
                    "--rcfile", str(rcfile), "--svg", "--plotfile", str(svg), str(ROOT / "cells" / f"{leaf}.sch")],
                   cwd=ROOT, env=environment, check=True, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL)
    if not svg.is_file() or svg.stat().st_size == 0:
        raise SystemExit(f"xschem wrote no SVG for {leaf}")
    return svg


def render(svg, png):
    """PNG of the SVG, cropped to the drawing and reduced to a palette."""
    image = Image.open(io.BytesIO(cairosvg.svg2png(url=str(svg), output_width=WIDTH, background_color="white")))
    image = image.convert("RGB")
    box = ImageChops.difference(image, Image.new("RGB", image.size, "white")).getbbox()
    if box is None:
        raise SystemExit(f"{svg} rendered blank")
    left, top, right, bottom = box
    image = image.crop((max(left - MARGIN, 0), max(top - MARGIN, 0),
                        min(right + MARGIN, image.width), min(bottom + MARGIN, image.height)))
    image.quantize(colors=32).save(png, optimize=True)


def main():
    out = ROOT / "doc" / "figures"
    out.mkdir(parents=True, exist_ok=True)
    Path(os.environ.get("HOME", "/tmp"), ".xschem").mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as folder:
        for leaf in LEAVES:
            render(export(leaf, folder), out / f"{leaf}_schematic.png")
            print(f"doc/figures/{leaf}_schematic.png")


if __name__ == "__main__":
    main()

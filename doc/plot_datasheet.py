#!/usr/bin/env python3

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

FIGURES = ROOT / "doc" / "figures"
USAGE = """usage:
    plot_datasheet.py offset COMPARATOR_RUN        comparator bench, 20 samples at tt
    plot_datasheet.py spectrum MODEL_RUN CORNER    model bench at one corner
    plot_datasheet.py linearity LINEARITY_FOLDER   make linearity"""
WIDTH_IN = 6.4
DPI = 100


def pyplot():
    try:
        import matplotlib
    except ImportError:
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
        import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def figure_of(name, run):
    """Values of `name = value` lines in a command log, or an error naming the log."""
    found = re.findall(rf"(?m)^{name} = ([-+0-9.eE]+)$", Path(run).read_text())
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one '{name} = ...' line, found {len(found)}")
    return float(found[0])


def save(plt, figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    path = FIGURES / name
    figure.savefig(path, dpi=DPI, bbox_inches="tight")
    plt.close(figure)
    subprocess.run([sys.executable, "-c", "from PIL import Image; import sys; "
                    "image = Image.open(sys.argv[1]).convert('RGB').quantize(64); image.save(sys.argv[1], optimize=True)",
                    str(path)], check=True)
    print(f"wrote {path.relative_to(ROOT)}")


# COMPARATOR OFFSET
def offset(run):
    samples = {}
    # The runs at the corner's own 27 C carry no temperature in their folder's name.
    for log in sorted(Path(run).glob("spec/comparator/tt_*sample_*/command.log")):
        found = re.search(r"tt_(?:temp_(-?\d+)_)?sample_(\d+)/", str(log))
        temperature = int(found[1]) if found[1] else 27
        samples.setdefault(int(found[2]), {})[temperature] = log
    if len(samples) != 20 or any(sorted(logs) != [-40, 27, 85] for logs in samples.values()):
        raise SystemExit(f"{run}: expected 20 samples at -40, 27 and 85 C")
    numbers = sorted(samples)
    before = [figure_of("offset_untrimmed_signed_mv", samples[n][27]) for n in numbers]
    after = {t: [figure_of("offset_trimmed_signed_mv", samples[n][t]) for n in numbers] for t in (-40, 27, 85)}

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.0))
    axes.plot(numbers, before, "o", color="0.6", label="untrimmed, 27 C")
    for (temperature, values), marker in zip(after.items(), "v^s"):
        axes.plot(numbers, values, marker, label=f"trimmed, {temperature} C")
    for limit in (-4, 4):
        axes.axhline(limit, color="tab:red", linewidth=1, linestyle="--")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input offset (mV)")
    axes.set_xticks(numbers)
    axes.legend(ncol=4, loc="upper center", bbox_to_anchor=(0.5, 1.18), frameon=False)
    save(plt, figure, "comparator_offset.png")


# MODEL SPECTRUM
def spectrum(run, corner):
    import numpy as np

    from trimsar import spectrum as measure

    logs = list(Path(run).glob(f"spec/model/{corner}/sine/*.log"))
    if len(logs) != 1:
        raise SystemExit(f"{run}: expected one sine log of the model at {corner}, found {len(logs)}")
    pairs = sorted((int(index), int(code)) for index, code in re.findall(r"(?m)^code (\d+) (\d+)$", logs[0].read_text()))
    codes = [code for _, code in pairs]
    cycles = int(figure_of("sine_cycles", logs[0].parents[1] / "command.log"))
    sndr = measure.sndr_db(codes, cycles)
    power = measure.power_spectrum(codes)
    decibels = 10 * np.log10(power[1:] / power[cycles])
    frequency = np.arange(1, power.size) / len(codes) * 10.0

    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_IN, 3.0))
    axes.plot(frequency, decibels, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_xlim(0, 5)
    axes.set_ylim(-120, 5)
    axes.set_title(f"model at {corner}, {len(codes)} conversions, -0.5 dBFS, SNDR {sndr:.1f} dB", fontsize=9)
    save(plt, figure, f"model_spectrum_{corner}.png")


# MODEL LINEARITY
def linearity(folder, corner="tt"):
    import csv

    files = sorted(Path(folder).glob(f"{corner}_seed*.csv"))
    if len(files) != 20:
        raise SystemExit(f"{folder}: expected 20 samples at {corner}, found {len(files)}")
    plt = pyplot()
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(WIDTH_IN, 4.4), sharex=True)
    worst_dnl = worst_inl = 0.0
    for path in files:
        rows = list(csv.DictReader(path.open()))
        if not rows:
            raise SystemExit(f"{path}: no codes")
        # The last code has no upper edge, so its DNL is left empty.
        codes = [int(row["code"]) for row in rows]
        inl = [float(row["inl_lsb"]) for row in rows]
        widths = [(int(row["code"]), float(row["dnl_lsb"])) for row in rows if row["dnl_lsb"] != ""]
        if len(widths) != len(rows) - 1:
            raise SystemExit(f"{path}: more than the last code has no DNL")
        dnl_codes, dnl = zip(*widths)
        worst_dnl = max(worst_dnl, max(map(abs, dnl)))
        worst_inl = max(worst_inl, max(map(abs, inl)))
        upper.plot(dnl_codes, dnl, linewidth=0.4, alpha=0.5)
        lower.plot(codes, inl, linewidth=0.4, alpha=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    upper.set_title(f"model at {corner}, 20 mismatch samples, worst DNL {worst_dnl:.2f} LSB, "
                    f"worst INL {worst_inl:.2f} LSB", fontsize=9)
    save(plt, figure, f"model_linearity_{corner}.png")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(USAGE)
    what, *arguments = sys.argv[1:]
    {"offset": offset, "spectrum": spectrum, "linearity": linearity}[what](*arguments)

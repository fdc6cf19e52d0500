#!/usr/bin/env python3
import argparse
import csv
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import model, ngspice, spectrum  # noqa: E402

CONVERSIONS = 2048
CYCLES = 1019                 # about 4.98 kHz at 10 kS/s
DBFS = -0.5
RAMP_CONVERSIONS = 65536      # 64 hits a code over the range
FIGURES = ["corner", "seed", "trim_code", "sndr_db", "enob", "dnl_lsb", "inl_lsb", "missing_codes", "sample_cpu_s"]
SUMMARY = "figures.csv"
ARRAYS = "code_density.csv"


def write_arrays(path, dnl, inl):
    """DNL of each inner code and INL at the lower edge of each code from 1 to 1023."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code in range(1, model.CODES):
            width = f"{dnl[code - 1]:.5f}" if code < model.CODES - 1 else ""
            writer.writerow([code, width, f"{inl[code - 1]:.5f}"])


def run():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    seed = int(os.environ["SIGNOFF_SEED"])
    started = model.cpu_seconds()

    # BLOCK SIMULATIONS AND TRIM
    # Every block deck draws the sample's mismatch afresh in its own instance order, so the
    # weights and the comparator offset come from one seed but not from one chip.
    file, code, _, _ = model.prepare(header, netlist, folder, vdd, [f"linearity bench at {corner}, seed {seed}"],
                                     report=lambda name, seconds: print(f"{name} = {seconds:.1f}"),
                                     noise_seed=seed % (1 << 31))

    # SINE
    codes, _ = model.convert_sine(folder / "sine", file, code, vdd, CONVERSIONS, CYCLES, DBFS)
    sndr = spectrum.sndr_db(codes, CYCLES)

    # CODE DENSITY
    # The ramp spans +-VDD, past the +-0.984 VDD where the codes reach their ends.
    codes, _ = model.convert_ramp(folder / "ramp", file, code, vdd, RAMP_CONVERSIONS)
    dnl, inl = spectrum.code_density(codes)
    write_arrays(folder / ARRAYS, dnl, inl)

    figures = {"corner": corner, "seed": seed, "trim_code": code, "sndr_db": f"{sndr:.3f}",
               "enob": f"{spectrum.enob(sndr):.3f}", "dnl_lsb": f"{abs(dnl).max():.4f}",
               "inl_lsb": f"{abs(inl).max():.4f}", "missing_codes": int((dnl <= -1).sum()),
               "sample_cpu_s": f"{model.cpu_seconds() - started:.1f}"}
    with open(folder / SUMMARY, "w", newline="") as table:
        writer = csv.DictWriter(table, FIGURES)
        writer.writeheader()
        writer.writerow(figures)
    for name in FIGURES[2:]:
        print(f"{name} = {figures[name]}")


def collect(runs, destination, expected):
    """Gather every sample's figures into one table and its arrays beside it.

    A sample that left no figures, or fewer samples than expected, fails the collection."""
    runs, destination = Path(runs), Path(destination)
    summaries = sorted(runs.rglob(SUMMARY))
    rows = []
    for summary in summaries:
        with open(summary, newline="") as file:
            found = list(csv.DictReader(file))
        if len(found) != 1 or set(found[0]) != set(FIGURES) or not all(found[0].values()):
            raise ValueError(f"{summary} is not one whole row of figures")
        row = found[0]
        arrays = summary.with_name(ARRAYS)
        if not arrays.is_file():
            raise ValueError(f"{arrays} is missing")
        destination.mkdir(parents=True, exist_ok=True)
        shutil.copy(arrays, destination / f"{row['corner']}_seed{row['seed']}.csv")
        rows.append(row)
    if len(rows) != expected:
        raise ValueError(f"{len(rows)} samples left figures under {runs}, not {expected}")
    rows.sort(key=lambda row: (row["corner"], int(row["seed"])))
    with open(destination / "samples.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, FIGURES)
        writer.writeheader()
        writer.writerows(rows)
    for corner in sorted({row["corner"] for row in rows}):
        mine = [row for row in rows if row["corner"] == corner]
        print(f"{corner}: {len(mine)} samples, SNDR {min(float(row['sndr_db']) for row in mine):.2f} to "
              f"{max(float(row['sndr_db']) for row in mine):.2f} dB, worst INL "
              f"{max(float(row['inl_lsb']) for row in mine):.3f} LSB, worst DNL "
              f"{max(float(row['dnl_lsb']) for row in mine):.3f} LSB, "
              f"{sum(float(row['sample_cpu_s']) for row in mine) / len(mine):.0f} s of CPU a sample")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--collect", nargs=2, metavar=("RUNS", "DESTINATION"))
    parser.add_argument("--expect", type=int, default=0)
    arguments = parser.parse_args()
    if arguments.collect:
        if arguments.expect < 1:
            parser.error("--collect needs --expect with the number of samples")
        collect(*arguments.collect, arguments.expect)
    else:
        run()


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, spectrum.MeasurementError, ValueError, KeyError, ImportError,
            OSError) as failure:
        print(f"linearity bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

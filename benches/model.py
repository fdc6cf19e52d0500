#!/usr/bin/env python3
"""Model bench: block simulations at the corner, then the real-number model on a near-Nyquist sine."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import comparator_parameters, model, ngspice, spectrum, trim  # noqa: E402

CONVERSIONS = 2048
CYCLES = 1019                 # about 4.98 kHz at 10 kS/s
DBFS = -0.5


def report(parameters, extra):
    """Print the parameters the model ran with, in readable units."""
    for side in "pn":
        weights = [parameters[f"weight_{side}_{bit}"] for bit in range(model.BITS)]
        unit = sum(weights) / (model.CODES - 1)
        for bit, weight in enumerate(weights):
            print(f"weight_{side}_{bit}_units = {weight / unit:.4f}")
        print(f"unit_{side}_ff = {unit * 1e15:.4f}")
        print(f"terminating_{side}_ff = {parameters[f'terminating_{side}'] * 1e15:.4f}")
        print(f"parasitic_{side}_ff = {parameters[f'parasitic_{side}'] * 1e15:.3f}")
        print(f"top_plate_{side}_ff = {extra[f'total_{side}'] * 1e15:.2f}")
    for level in ("low", "mid", "high"):
        print(f"tau_{level}_us = {parameters[f'tau_{level}_us']:.5f}")
        print(f"tau_{level}_input_v = {parameters[f'tau_{level}_input_v']:.4f}")
    for name, value in extra.items():
        if name.startswith("droop_"):
            print(f"{name} = {value:.5f}")
    for side in ("high", "low"):
        print(f"droop_fit_{side}_lsb = {parameters[f'droop_{side}_lsb']:.6g}")
        print(f"droop_fit_{side}_rate = {parameters[f'droop_{side}_rate']:.4f}")
    print(f"comparator_offset_zero_mv = {parameters['comparator_offset_zero_v'] * 1e3:.4f}")
    for bit in range(trim.BITS):
        print(f"comparator_trim_weight_{bit}_mv = {parameters[f'comparator_trim_weight_v_{bit}'] * 1e3:.4f}")
    curvature = parameters["comparator_trim_curvature_v"]
    print(f"comparator_trim_curvature_uv = {curvature * 1e6:.4f}")
    code = comparator_parameters.CURVATURE_CODE
    print(f"comparator_trim_bend_mv_at_{code} = {curvature * comparator_parameters.trim_pairs(code) * 1e3:.4f}")
    print(f"comparator_noise_uv_estimate = {parameters['comparator_noise_v'] * 1e6:.2f}")


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    started = model.cpu_seconds()

    # BLOCK SIMULATIONS AND TRIM
    file, code, parameters, extra = model.prepare(
        header, netlist, folder, vdd, [f"model bench at corner {corner}, {vdd:g} V"],
        report=lambda name, seconds: print(f"{name} = {seconds:.1f}"))
    print(f"trim_code = {code}")
    report(parameters, extra)

    # SINE
    codes, seconds = model.convert_sine(folder / "sine", file, code, vdd, CONVERSIONS, CYCLES, DBFS)
    sndr = spectrum.sndr_db(codes, CYCLES)
    print(f"sine_conversions = {CONVERSIONS}")
    print(f"sine_cycles = {CYCLES}")
    print(f"sine_cpu_s = {seconds:.1f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"enob = {spectrum.enob(sndr):.3f}")
    print(f"model_bench_cpu_s = {model.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, spectrum.MeasurementError, ValueError, ImportError,
            OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Whole-converter bench: trim search at 27 C, then the eight DC inputs through the transistor core."""

import os
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import linearity, model, ngspice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD_US = 100 / 12  # 120 kHz
CONVERSION_US = 100.0
BITS = 10

# The eight DC inputs of the specification, as differential fractions of VDD, and two
# half-scale points that show the DAC moves the top plates towards each other.
DC_INPUTS = [-0.95, -0.90, -0.55, -0.15, 0.05, 0.40, 0.90, 0.95]
EXTRA_INPUTS = [0.5, -0.5]
# Inputs for the top-plate extremes alone: 1% from each rail, and half an LSB (2 VDD / 1024)
# either side of zero, where a top plate comes nearest a rail at the MSB step.
PLATE_INPUTS = [-0.98, 0.98, -1 / 1024, 1 / 1024]
CLOCK_EDGES_NS = [20.2, 20.1, 20]


def sources(vdd, inputs):
    """PWL sources for inp and inn. Conversion k (from 1) samples inputs[k - 1]; each level is
    set 40 us before its sampling phase, while the switches are still off."""
    points_p, points_n = [(0, vdd / 2)], [(0, vdd / 2)]
    for index, fraction in enumerate(inputs, start=1):
        start = index * CONVERSION_US - 40
        for points, sign in ((points_p, 1), (points_n, -1)):
            level = vdd / 2 * (1 + sign * fraction)
            points += [(start, points[-1][1]), (start + 0.5, level)]
    return [" ".join(f"{t:g}u {v:.6g}" for t, v in points) for points in (points_p, points_n)]


def deck(header, netlist, vdd, code, inputs, edge_ns=CLOCK_EDGES_NS[0]):
    inp, inn = sources(vdd, inputs)
    trim_bits = [(code >> bit) & 1 for bit in reversed(range(5))]
    trim_nodes = " ".join("vdig" if bit else "0" for bit in trim_bits)
    dac_p = " ".join(f"dac_p{bit}" for bit in reversed(range(BITS)))
    dac_n = " ".join(f"dac_n{bit}" for bit in reversed(range(BITS)))
    logic_out = ["sample_d", "strobe_d"] + [f"dac_p{bit}_d" for bit in reversed(range(BITS))] + \
        [f"dac_n{bit}_d" for bit in reversed(range(BITS))] + [f"data{bit}_d" for bit in reversed(range(BITS))]
    driven = ["sample", "strobe"] + dac_p.split() + dac_n.split()
    buffers = "\n".join(f"xbuf_{name} {name} {name}_a vdig 0 sg13g2_buf_1" for name in driven)
    stop_us = (len(inputs) + 1) * CONVERSION_US + 60
    reads = []
    for conversion in range(1, len(inputs) + 1):
        at = (conversion + 1) * CONVERSION_US + CONVERSION_US / 2
        reads += [f"meas tran c{conversion}_b{bit} find v(data{bit}) at={at:g}u" for bit in reversed(range(BITS))]
    window = (CONVERSION_US, (len(DC_INPUTS) + 1) * CONVERSION_US)

    # Top-plate extremes while the bits are decided, from the end of sampling to the next preset
    extremes = []
    for conversion in range(1, len(inputs) + 1):
        start, end = conversion * CONVERSION_US + 2 * PERIOD_US + 0.2, (conversion + 1) * CONVERSION_US - 0.2
        extremes += [f"meas tran c{conversion}_{plate}_{kind} {kind} v(xcore.top_{plate}) from={start:g}u to={end:g}u"
                     for plate in "pn" for kind in ("min", "max")]
    return f"""* trimsar whole converter
.include {header}
.include {netlist}
.include {ROOT}/cells/trimsar_core.spice

* SUPPLIES
vcore vdd 0 {vdd}
vdigital vdig 0 {vdd}

* INPUTS
vinp inp_source 0 pwl({inp})
vinn inn_source 0 pwl({inn})
rsource_p inp_source inp 10k
rsource_n inn_source inn 10k

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0 {edge_ns:g}n {edge_ns:g}n {PERIOD_US / 2 - edge_ns / 1e3:.6f}u {PERIOD_US:.6f}u)
rclock clock_source clock 1k
cclock clock 0 5f
vreset reset_source 0 pwl(0 0 2u 0 2.02u {vdd})
rreset reset_source reset 1k
creset reset 0 5f

* LOGIC
* The decision passes a kit buffer, as a logic input would load it.
xbuf_decision decision_logic decision vdig 0 sg13g2_buf_1
ain [clock reset decision_logic] [clock_d reset_d decision_d] to_logic
* One threshold: a band between in_low and in_high reads as unknown, and Icarus takes 0 to x
* and x to 1 as two rising clock edges.
.model to_logic adc_bridge in_low={0.5 * vdd:.4g} in_high={0.5 * vdd:.4g} rise_delay=1n fall_delay=1n
alogic [clock_d reset_d decision_d] [{" ".join(logic_out)}] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["sar_logic.vvp"]
aout [{" ".join(logic_out[:22])}] [{" ".join(name + "_a" for name in driven)}] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
{buffers}
adata [{" ".join(logic_out[22:])}] [{" ".join(f"data{bit}" for bit in reversed(range(BITS)))}] data_out
.model data_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
{chr(10).join(f"rdata{bit} data{bit} 0 1meg" for bit in range(BITS))}

* CORE
xcore inp inn sample strobe {dac_p} {dac_n} {trim_nodes} decision vdd 0 trimsar_core
* With the switches off the top plates have no DC path, since the comparator's thick-oxide gates
* draw no current, and the operating point fails at tt and ff_hot. Hold them at mid-supply for it.
.ic v(xcore.top_p)={vdd / 2:g} v(xcore.top_n)={vdd / 2:g}

.control
set num_threads=1
save v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xcore.top_p) v(xcore.top_n) i(vcore)
tran 50n {stop_us:g}u 0 0.5u
{chr(10).join(reads)}
meas tran core_charge integ i(vcore) from={window[0]:g}u to={window[1]:g}u
{chr(10).join(extremes)}
.endc
.end
""", window


def convert(header, netlist, folder, vdd, code, inputs, rewrite=None, name="converter"):
    """Run the converter on the inputs and return ({input: code}, the printed measures, the power window).

    rewrite(text, window), where given, changes the deck before it runs (the power split by block)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "build" / "cosim" / "sar_logic.vvp", folder / "sar_logic.vvp")
    windows = []

    def build(edge_ns):
        text, window = deck(header, netlist, vdd, code, inputs, edge_ns)
        windows.append(window)
        return rewrite(text, window) if rewrite else text

    # At ss_cold the transient stopped with "timestep too small" in a well diode of a switch with
    # clock edges of 20 and 20.1 ns, and ran with 20.2 ns, which every corner now starts with. A
    # run that stops so is repeated with the edge 0.1 ns faster, at most twice.
    output = ngspice.run_nudged(build, CLOCK_EDGES_NS, folder, name)
    window = windows[-1]
    found = ngspice.values(output)
    codes = {}
    for conversion, fraction in enumerate(inputs, start=1):
        levels = ngspice.need(found, *[f"c{conversion}_b{bit}" for bit in reversed(range(BITS))])
        codes[fraction] = linearity.code_from_levels(levels, vdd)
    return codes, found, window


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    code = trim.find_code(header, netlist, folder / "trim", vdd, temp=27)
    print(f"trim_code = {code}")

    inputs = DC_INPUTS + EXTRA_INPUTS + PLATE_INPUTS
    codes, found, window = convert(header, netlist, folder / "convert", vdd, code, inputs)
    for fraction in DC_INPUTS + EXTRA_INPUTS:
        print(f"input {fraction:+.2f} VDD: code {codes[fraction]}")
    for fraction in PLATE_INPUTS:
        print(f"plate input {fraction:+.6f} VDD: code {codes[fraction]}")
    for fraction in EXTRA_INPUTS:
        print(f"code_{'plus' if fraction > 0 else 'minus'}_half = {codes[fraction]}")

    inl, gain_error, offset = linearity.linearity(DC_INPUTS, [codes[fraction] for fraction in DC_INPUTS])
    print(f"inl_lsb = {inl:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"offset_lsb = {offset:.4f}")

    charge, = ngspice.need(found, "core_charge")
    seconds = (window[1] - window[0]) * 1e-6
    print(f"analog_power_nw = {linearity.average_power_nw(charge, vdd, seconds):.3f}")

    conversions = range(1, len(inputs) + 1)
    lowest = min(ngspice.need(found, *[f"c{k}_{plate}_min" for k in conversions for plate in "pn"]))
    highest = max(ngspice.need(found, *[f"c{k}_{plate}_max" for k in conversions for plate in "pn"]))
    print(f"top_plate_min_mv = {lowest * 1e3:.2f}")
    print(f"top_plate_max_mv = {highest * 1e3:.2f}")
    extremes = [ngspice.need(found, f"c{k}_{plate}_min", f"c{k}_{plate}_max") for k in conversions for plate in "pn"]
    print(f"plate_headroom_mv = {linearity.plate_headroom_mv(extremes, vdd):.2f}")

    # MODEL AGREEMENT
    # The model takes its parameters from this run's own block simulations and the trim code found
    # above, and converts the same eight inputs.
    parameters, _ = model.measure(header, netlist, folder / "model", vdd, report=lambda name, seconds: None)
    file = model.write_parameters(folder / "model" / "model.par", parameters,
                                  [f"converter bench at {os.environ.get('SIGNOFF_CORNER', '')}, {vdd:g} V"])
    simulated, _ = model.convert_levels(folder / "model" / "levels", file, code, DC_INPUTS, vdd)
    simulated = dict(zip(DC_INPUTS, simulated))
    for fraction in DC_INPUTS:
        print(f"input {fraction:+.2f} VDD: model code {simulated[fraction]}")
    transistor = {fraction: codes[fraction] for fraction in DC_INPUTS}
    print(f"model_error_lsb = {model.worst_code_difference(simulated, transistor)}")
    distances = model.model_edge_distances(folder / "model" / "edges", file, code, vdd, transistor)
    for fraction in DC_INPUTS:
        print(f"input {fraction:+.2f} VDD: model edge distance {distances[fraction]:+.3f} LSB")
    least, greatest = model.distance_span(distances)
    print(f"model_edge_distance_min_lsb = {least:.3f}")
    print(f"model_edge_distance_max_lsb = {greatest:.3f}")
    print(f"converter_cpu_s = {time.process_time() - started + sum(os.times()[2:4]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, linearity.MeasurementError, model.ModelError, ValueError, ImportError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)

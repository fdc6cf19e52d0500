#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import array_load, comparator_parameters, model, ngspice, trim  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TESTER = ROOT / "tb" / "trim_tester.sv"
LOGIC = ROOT / "rtl" / "sar_logic.sv"

BITS = 10
CONVERSION_CLOCKS = 12
RESET_END = 2e-6                  # tester reset released
CLOCK_EDGE = 20e-9
# The tester needs one clock to release the chip, the conversion that the chip throws away after
# reset and five trials; the valid of the last one is read a clock after it ends.
STOP_CLOCKS = 1 + CONVERSION_CLOCKS * 6 + 3
DONE_CLOCK = STOP_CLOCKS - 1
DAC_P = [f"dac_p{bit}" for bit in reversed(range(BITS))]
DAC_N = [f"dac_n{bit}" for bit in reversed(range(BITS))]
TRIMS = [f"trim{bit}" for bit in reversed(range(trim.BITS))]


class TesterError(RuntimeError):
    pass


# ICARUS
def compile_tester(folder, top, sources, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not shutil.which("iverilog"):
        raise TesterError("iverilog is not installed")
    binary = (folder / f"{name}.vvp").resolve()
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode:
        raise TesterError(f"iverilog failed on {top}: {(built.stdout + built.stderr).strip()[-600:]}")
    return binary


def tester_code(text):
    """Trim code that the tester left on the pins, from its 'tester_code = N' line."""
    found = re.findall(r"(?m)^tester_code = (\S+)\s*$", text)
    if len(found) != 1:
        raise TesterError(f"the tester printed {len(found)} codes")
    if not re.fullmatch(r"\d+", found[0]) or int(found[0]) >= trim.CODES:
        raise TesterError(f"the tester printed code {found[0]!r}")
    return int(found[0])


def run_model(folder, parameters, vdd):
    """Tester code on the real-number model with the inputs shorted at VDD/2."""
    folder = Path(folder)
    binary = compile_tester(folder, "trim_tester_model_tb", [TESTER, model.MODEL, model.COMPARATOR, LOGIC], "model")
    if not shutil.which("vvp"):
        raise TesterError("vvp is not installed")
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={Path(parameters).resolve()}",
                           f"+common_mode={vdd / 2:.9g}"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in (done.stdout + done.stderr).upper():
        raise TesterError(f"the model run stopped (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-600:]}")
    return tester_code(done.stdout)


# TRANSISTOR DECK
def transistor_deck(header, netlist, vdd):
    """The comparator bench's circuit with the tester and control logic driving it through d_cosim.

    Mismatch is drawn in instance order, so every instance comes in the order of trim.circuit and
    takes the same draws. The array is held at the preset, as in the comparator bench, and the
    logic's DAC lines drive nothing. The tester reads only MSB decisions, which come 2.5 clocks
    after the preset, and by then the 10 kOhm sources (70 ns with the array) have settled the
    plates from every earlier bit step, so an array that followed the lines would show the
    comparator the same load and inputs."""
    header, netlist = Path(header), Path(netlist)
    text = netlist.read_text()
    period = trim.PERIOD
    stop = STOP_CLOCKS * period
    outputs = ["strobe_d", *(f"{name}_d" for name in DAC_P + DAC_N), *(f"{name}_d" for name in TRIMS), "done_d"]
    lines = [
        "* trim tester through d_cosim on the transistor comparator",
        f'.include "{header.resolve()}"',
        f".temp {trim.TRIM_TEMP:g}",
        "* Same tolerances as the comparator bench, whose offsets the code is judged against.",
        ".option abstol=1e-13 trtol=1",
        "* The Icarus shim reports a time reversal after a rejected step under KLU.",
        ".options sparse",
        f'.include "{netlist.resolve()}"',
        trim.buffer_cell(text),
        array_load.held(text, trim.MID_SCALE),
        "* DEVICE UNDER TEST",
        "xdut inp inn strobe trim4 trim3 trim2 trim1 trim0 decision vdd 0 comparator",
        "",
        "* SUPPLY AND STROBE",
        f"vdd vdd 0 {vdd:g}",
        "xstrobe strobe strobe_a vdd 0 sg13g2_buf_1",
        "",
        "* LOGIC INPUT ON THE DECISION",
        "xload load decision vdd 0 sg13g2_buf_1",
        "",
        "* INPUTS SHORTED AT MID-SUPPLY",
        f"vinp source_p 0 {vdd / 2:g}",
        f"vinn source_n 0 {vdd / 2:g}",
        f"rinp source_p inp {trim.SOURCE_OHMS:g}",
        f"rinn source_n inn {trim.SOURCE_OHMS:g}",
        "",
        "* DAC ARRAY AT THE PRESET",
        f"xarray inp inn vdd 0 {array_load.HELD}",
        "",
        "* CLOCK AND TESTER RESET",
        f"vclock clock_source 0 pulse(0 {vdd:g} 0 {CLOCK_EDGE:g} {CLOCK_EDGE:g} {period / 2 - CLOCK_EDGE:.6g} {period:g})",
        "rclock clock_source clock 1k",
        "cclock clock 0 5f",
        f"vreset reset_source 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + CLOCK_EDGE:g} {vdd:g})",
        "rreset reset_source reset 1k",
        "creset reset 0 5f",
        "",
        "* TESTER AND CONTROL LOGIC",
        "ain [clock reset load] [clock_d reset_d decision_d] to_logic",
        "* One threshold, so that no input is ever unknown to Icarus.",
        f".model to_logic adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1n fall_delay=1n",
        f"atester [clock_d reset_d decision_d] [{' '.join(outputs)}] tester",
        '.model tester d_cosim simulation="ivlng" sim_args=["trim_tester.vvp"]',
        "* The trim pins sit on the bridge without a kit buffer, as the comparator bench's static pins",
        "* sit on their sources. Each trial's code reaches them 1.5 clocks before its MSB strobe.",
        f"aout [strobe_d {' '.join(f'{name}_d' for name in TRIMS)}] [strobe_a {' '.join(TRIMS)}] from_logic",
        f".model from_logic dac_bridge out_low=0 out_high={vdd:g} t_rise={trim.EDGE:g} t_fall={trim.EDGE:g}",
        "adone [done_d] [done] done_out",
        f".model done_out dac_bridge out_low=0 out_high={vdd:g} t_rise={trim.EDGE:g} t_fall={trim.EDGE:g}",
        "rdone done 0 1meg",
        "",
        "* The operating point otherwise leaves the SR latch balanced between its states.",
        ".nodeset v(decision)=0",
        "",
        ".control",
        "set num_threads=1",
        f"save decision done {' '.join(TRIMS)}",
        f"tran 200n {stop:g}",
        *(f"meas tran {name}_volts find v({name}) at={stop - trim.HALF:g}" for name in TRIMS),
        f"meas tran done_volts find v(done) at={stop - trim.HALF:g}",
        f"meas tran done_early find v(done) at={(DONE_CLOCK - CONVERSION_CLOCKS) * period:g}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pin_code(found, vdd):
    """Trim code on the pins once the tester is done, from the pin voltages."""
    early, finished = ngspice.need(found, "done_early", "done_volts")
    if trim.level(finished, vdd) != 1:
        raise TesterError("the tester was not done by the end of the run")
    if trim.level(early, vdd) != 0:
        raise TesterError("the tester was done a conversion early")
    code = 0
    for volts in ngspice.need(found, *(f"{name}_volts" for name in TRIMS)):
        code = code << 1 | trim.level(volts, vdd)
    return code


def run_transistors(folder, header, netlist, vdd):
    folder = Path(folder)
    compile_tester(folder, "trim_tester_cosim", [TESTER, LOGIC], "trim_tester")
    found = ngspice.values(ngspice.run(transistor_deck(header, netlist, vdd), folder, "tester"))
    return pin_code(found, vdd)


def distance(code, reference):
    for value in (code, reference):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < trim.CODES:
            raise TesterError(f"{value!r} is not a trim code")
    return abs(code - reference)


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = time.process_time()

    # BENCH SEARCH
    bench_code = trim.find_code(header, netlist, folder / "bench", vdd, temp=trim.TRIM_TEMP)

    # MODEL
    measured = comparator_parameters.measure(header, netlist, folder / "parameters", vdd, temp=trim.TRIM_TEMP)
    parameters = model.ideal_parameters(vdd) | {key: measured[key] for key in model.COMPARATOR_KEYS}
    (folder / "model").mkdir(parents=True, exist_ok=True)
    file = model.write_parameters(folder / "model" / "model.par", parameters,
                                  ["ideal converter with this sample's comparator at 27 C",
                                   "comparator noise from the .noise estimate"])
    model_code = run_model(folder / "model", file, vdd)

    # TRANSISTORS
    transistor_code = run_transistors(folder / "transistors", header, netlist, vdd)

    print(f"bench_code = {bench_code}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_code_distance = {distance(model_code, bench_code)}")
    print(f"transistor_code_distance = {distance(transistor_code, bench_code)}")
    print(f"offset_zero_mv = {measured['comparator_offset_zero_v'] * 1e3:.4f}")
    for bit in range(trim.BITS):
        print(f"trim_weight_{bit}_mv = {measured[f'comparator_trim_weight_v_{bit}'] * 1e3:.4f}")
    print(f"trim_curvature_uv = {measured['comparator_trim_curvature_v'] * 1e6:.4f}")
    print(f"noise_estimate_uv = {measured['comparator_noise_v'] * 1e6:.1f}")
    print(f"trim_tester_cpu_s = {time.process_time() - started + sum(os.times()[2:4]):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, model.ModelError, TesterError, ValueError, subprocess.TimeoutExpired) as failure:
        sys.exit(f"trim tester bench: {failure}")

"""Parameters of the real-number model from block simulations, its parameter file, and its runs in Icarus."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from trimsar import comparator_parameters, ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "trimsar_model.sv"
COMPARATOR = ROOT / "model" / "comparator_model.sv"
LOGIC = ROOT / "rtl" / "sar_logic.sv"
SAMPLER_DECK = ROOT / "benches" / "sampler.sp"
DROOP_DECK = ROOT / "benches" / "droop.sp"

BITS = 10
CODES = 1 << BITS
HALF_PERIOD_NS = 4166.667         # 120 kHz, rounded to the testbench's 1 ps
CONVERSION_CLOCKS = 12
DROOP_WINDOW_S = 10 * 100e-6 / 12  # ten clocks of hold, as the droop bench reads it
SOURCE_OHMS = 10e3

COMPARATOR_KEYS = ["comparator_offset_zero_v", *(f"comparator_trim_weight_v_{bit}" for bit in range(trim.BITS)),
                   "comparator_trim_curvature_v", "comparator_noise_v"]
KEYS = ["vdd",
        *(f"weight_p_{bit}" for bit in range(BITS)), *(f"weight_n_{bit}" for bit in range(BITS)),
        "terminating_p", "terminating_n", "parasitic_p", "parasitic_n",
        "tau_low_us", "tau_mid_us", "tau_high_us", "tau_low_input_v", "tau_mid_input_v", "tau_high_input_v",
        "droop_high_lsb", "droop_high_rate", "droop_low_lsb", "droop_low_rate", "droop_window_s",
        *COMPARATOR_KEYS, "noise_seed"]


class ModelError(RuntimeError):
    pass


# PARAMETER FILE
def ideal_parameters(vdd, unit=1e-15):
    """Exact binary weights with no parasitic, lag, droop, offset, trim curvature or noise."""
    parameters = {"vdd": vdd}
    for side in "pn":
        parameters |= {f"weight_{side}_{bit}": unit * 2 ** bit for bit in range(BITS)}
        parameters |= {f"terminating_{side}": unit, f"parasitic_{side}": 0.0}
    parameters |= {"tau_low_us": 0.0, "tau_mid_us": 0.0, "tau_high_us": 0.0,
                   "tau_low_input_v": 0.025 * vdd, "tau_mid_input_v": 0.5 * vdd, "tau_high_input_v": 0.975 * vdd,
                   "droop_high_lsb": 0.0, "droop_high_rate": 0.0, "droop_low_lsb": 0.0, "droop_low_rate": 0.0,
                   "droop_window_s": DROOP_WINDOW_S}
    parameters |= {key: 0.0 for key in COMPARATOR_KEYS}
    parameters["noise_seed"] = 1
    return parameters


def write_parameters(path, parameters, notes=()):
    """Write every key as a 'name value' line, after the notes as comments."""
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    unknown = [key for key in parameters if key not in KEYS]
    if unknown:
        raise ModelError(f"{', '.join(unknown)} is not a model parameter")
    lines = [f"# {note}" for note in notes]
    for key in KEYS:
        value = parameters[key]
        if key == "noise_seed":
            if int(value) != value:
                raise ModelError(f"noise_seed must be whole, not {value!r}")
            lines.append(f"{key} {int(value)}")
        else:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{key} is {value!r}, not a finite number")
            lines.append(f"{key} {float(value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_ideal_parameters(path, vdd):
    return write_parameters(path, ideal_parameters(vdd), ["ideal: binary weights, no parasitic, lag, droop, offset or noise"])


def read_parameters(path):
    """{name: value} of a parameter file; an unreadable line raises."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            name, value = words
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: can't read '{line}'") from None
    return found


# DAC ARRAY
# Each event holds for PERIOD. Events 1 to 9 raise code bits 8 to 0, events 10 and 11 drop and
# raise bit 9, and events 12 and 13 push a known charge into top_p and then top_n.
PERIOD = 2e-6
QUIET = 1e-6
LATE = 50e-9
EDGE = 2e-9
CHARGE_CURRENT = 250e-9
CHARGE_WIDTH = 0.2e-6
EVENTS = 13


def _pwl(levels, vdd):
    """PWL text of a code line that takes levels[w] in window w."""
    points = [f"0 {levels[0] * vdd:g}"]
    for window in range(1, len(levels)):
        if levels[window] != levels[window - 1]:
            start = window * PERIOD
            points += [f"{start:g} {levels[window - 1] * vdd:g}", f"{start + EDGE:g} {levels[window] * vdd:g}"]
    return "pwl(" + " ".join(points) + ")"


def code_windows():
    """Code bits 9..0 in each window 0..EVENTS."""
    codes = []
    code = 1 << 9
    for window in range(EVENTS + 1):
        if 1 <= window <= 9:
            code |= 1 << (9 - window)
        elif window == 10:
            code &= ~(1 << 9)
        elif window == 11:
            code |= 1 << 9
        codes.append(code)
    return codes


def dac_deck(header, netlist, vdd):
    codes = code_windows()
    dac_p = " ".join(f"dac_p{bit}" for bit in reversed(range(BITS)))
    dac_n = " ".join(f"dac_n{bit}" for bit in reversed(range(BITS)))
    lines = ["* trimsar DAC weights and top-plate capacitance on the core",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/cells/trimsar_core.spice"', "",
             "* CORE",
             "* It comes first, so the core's devices take the first mismatch draws.",
             f"xcore inp inn sample strobe {dac_p} {dac_n} trim4 trim3 trim2 trim1 trim0 decision vdd 0 trimsar_core",
             "* The top plates float with the switches off, so the operating point needs them set.",
             f".ic v(xcore.top_p)={0.75 * vdd:g} v(xcore.top_n)={0.25 * vdd:g}", "",
             "* SUPPLY", f"vsupply vdd 0 {vdd:g}", "",
             "* INPUTS HELD AT MID-SUPPLY",
             f"vinp source_p 0 {vdd / 2:g}", f"vinn source_n 0 {vdd / 2:g}",
             f"rsource_p source_p inp {SOURCE_OHMS:g}", f"rsource_n source_n inn {SOURCE_OHMS:g}", "",
             "* SWITCHES OFF, STROBE LOW, TRIM AT MID-CODE",
             "xbuf_sample sample sample_in vdd 0 sg13g2_buf_1", "vsample sample_in 0 0",
             "xbuf_strobe strobe strobe_in vdd 0 sg13g2_buf_1", "vstrobe strobe_in 0 0"]
    for bit, level in zip(range(4, -1, -1), trim.bits_of(trim.MID_CODE)):
        lines += [f"xbuf_trim{bit} trim{bit} trim{bit}_in vdd 0 sg13g2_buf_1", f"vtrim{bit} trim{bit}_in 0 {level * vdd:g}"]
    lines += ["", "* CODE SEQUENCE THROUGH KIT BUFFERS"]
    for bit in range(BITS):
        levels = [(code >> bit) & 1 for code in codes]
        lines += [f"vcode_p{bit} code_p{bit} 0 {_pwl(levels, vdd)}",
                  f"vcode_n{bit} code_n{bit} 0 {_pwl([1 - level for level in levels], vdd)}",
                  f"xbuf_p{bit} dac_p{bit} code_p{bit} vdd 0 sg13g2_buf_1",
                  f"xbuf_n{bit} dac_n{bit} code_n{bit} vdd 0 sg13g2_buf_1"]
    lines.append("* CHARGE PROBES")
    for plate, window in (("p", 12), ("n", 13)):
        start = window * PERIOD
        lines.append(f"icharge_{plate} 0 xcore.top_{plate} pwl(0 0 {start:g} 0 {start + EDGE:g} {CHARGE_CURRENT:g} "
                     f"{start + EDGE + CHARGE_WIDTH:g} {CHARGE_CURRENT:g} {start + 2 * EDGE + CHARGE_WIDTH:g} 0)")
    reads = []
    for window in range(EVENTS + 1):
        for moment, label in ((window * PERIOD + QUIET, "early"), ((window + 1) * PERIOD - LATE, "late")):
            reads += [f"meas tran {label}_p_{window} find v(xcore.top_p) at={moment:g}",
                      f"meas tran {label}_n_{window} find v(xcore.top_n) at={moment:g}"]
    lines += ["", ".control", "set num_threads=1", "save xcore.top_p xcore.top_n",
              f"tran 10n {(EVENTS + 1) * PERIOD:g} 0 20n", *reads, ".endc", ".end", ""]
    return "\n".join(lines)


def dac_jumps(found, plate):
    """Step of one top plate at each event 1..EVENTS, between the lines of the windows either side.

    A floating plate drifts slowly under Gear integration, so each window's level is a line through
    an early and a late point, and each step is the gap between two lines at the event."""
    span = PERIOD - QUIET - LATE
    lines = []
    for window in range(EVENTS + 1):
        early, late = ngspice.need(found, f"early_{plate}_{window}", f"late_{plate}_{window}")
        lines.append((early, (late - early) / span))
    jumps = {}
    for event in range(1, EVENTS + 1):
        before_level, before_slope = lines[event - 1]
        after_level, after_slope = lines[event]
        jumps[event] = (after_level - after_slope * QUIET) - (before_level + before_slope * (PERIOD - QUIET))
    return jumps


def dac_weights(jumps_p, jumps_n, vdd):
    """Weights, terminating unit and parasitic of each side in farads, from the plate steps.

    A raised code bit pulls top_p down and lifts top_n. The terminating unit sits on VSS for good
    and moves no plate, so it is taken equal to bit 0, the same unit cell; only its sum with the
    parasitic sets the model's gain."""
    charge = CHARGE_CURRENT * (CHARGE_WIDTH + EDGE)
    result = {}
    for side, jumps, sign, probe in (("p", jumps_p, -1, 12), ("n", jumps_n, 1, 13)):
        if not jumps[probe] > 0:
            raise ModelError(f"the charge probe moved top_{side} by {jumps[probe]:.3g} V")
        total = charge / jumps[probe]
        weights = {bit: sign * jumps[9 - bit] / vdd * total for bit in range(9)}
        weights[9] = -sign * (jumps[10] - jumps[11]) / 2 / vdd * total
        bad = [bit for bit, weight in weights.items() if not weight > 0]
        if bad:
            raise ModelError(f"bit {bad[0]} of side {side} moved its plate the wrong way")
        result |= {f"weight_{side}_{bit}": weights[bit] for bit in range(BITS)}
        result[f"terminating_{side}"] = weights[0]
        result[f"parasitic_{side}"] = total - sum(weights.values()) - weights[0]
        result[f"total_{side}"] = total
    return result


def measure_dac(header, netlist, folder, vdd):
    found = ngspice.values(ngspice.run(dac_deck(header, netlist, vdd), folder, "dac_steps"))
    result = dac_weights(dac_jumps(found, "p"), dac_jumps(found, "n"), vdd)
    if min(result["parasitic_p"], result["parasitic_n"]) < 0:
        raise ModelError(f"negative top-plate parasitic ({result['parasitic_p']:.3g}, {result['parasitic_n']:.3g} F)")
    return result


# SIGNOFF DECKS RUN BY THIS BENCH
def runnable(deck, header, netlist):
    """A sign-off deck with the header and netlist included after its title line."""
    title, _, body = Path(deck).read_text().partition("\n")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


def _deck_parameter(text, name):
    found = re.search(rf"(?m)^\.param\b.*?\b{name}=([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumk]?)(?=\s|$)", text)
    if not found:
        raise ModelError(f"the deck sets no plain number for {name}")
    return float(found[1]) * SCALES[found[2]]


def measure_sampling(header, netlist, folder, vdd):
    """Sampling time constants (us) at low, middle and high input, with the plate volts they were read at.

    The sampler deck steps a source by dstep while its switch is on: top_n near the low rail and
    top_p near the high rail in conversion 3, top_p at mid-supply in conversion 6. Each time
    constant belongs to the middle of its step. It includes the deck's 10 kOhm source."""
    text = SAMPLER_DECK.read_text()
    high, middle, step = (_deck_parameter(text, name) for name in ("d3", "d6", "dstep"))
    found = ngspice.values(ngspice.run(runnable(SAMPLER_DECK, header, netlist), folder, "sampler"))
    low_us, mid_us, high_us = ngspice.need(found, "tau_low_us", "tau_mid_us", "tau_high_us")
    return {"tau_low_us": low_us, "tau_mid_us": mid_us, "tau_high_us": high_us,
            "tau_low_input_v": vdd / 2 * (1 - high) + step / 2,
            "tau_mid_input_v": vdd / 2 * (1 + middle) + step / 2,
            "tau_high_input_v": vdd / 2 * (1 + high) - step / 2}


DROOP_EDGES_NS = [2.0, 2.1, 2.2]
DROOP_POINTS = {"high": {"droop_25_high_lsb": 0.95, "droop_5_high_lsb": 0.90, "droop_10_high_lsb": 0.80},
                "low": {"droop_25_low_lsb": 0.95, "droop_5_low_lsb": 0.90, "droop_10_low_lsb": 0.80}}


# The steepest rate of the droop fit, per full scale. The points stop at 0.95 of full scale and the
# model reads the fit out to the rail, where a rate of 40 multiplies the droop by e^2 (7.4) at most.
# With 400, a mismatch sample whose three points changed sign (-0.002, +0.001 and +0.003 LSB)
# took the steepest rate, and its fit read -1e6 LSB at the rail. The steepest fit of the nominal
# corners and of every other sample of the linearity run was 22.
DROOP_STEEPEST_RATE = 40.0


def fit_droop(points, steepest=DROOP_STEEPEST_RATE):
    """(amplitude, rate) of droop = amplitude * exp(rate * (x - 1)) through (x, droop) points by least squares.

    x is the input's distance from mid-scale as a fraction of full scale. The rate is held at zero or
    above, so the fit never grows towards mid-scale, where no point was measured, and at `steepest`
    or below, so it never runs away past the last point towards the rail; amplitude is the droop at
    full scale and keeps its sign."""
    xs = [float(x) for x in points]
    ys = [float(points[x]) for x in points]
    if len(xs) < 2 or not all(map(math.isfinite, xs + ys)):
        raise ModelError(f"droop points {points!r} are too few or not finite")

    def best(rate):
        basis = [math.exp(rate * (x - 1)) for x in xs]
        amplitude = sum(b * y for b, y in zip(basis, ys)) / sum(b * b for b in basis)
        return sum((y - amplitude * b) ** 2 for b, y in zip(basis, ys)), amplitude

    rates = [steepest * index / 4000 for index in range(4001)]
    rate = min(rates, key=lambda candidate: best(candidate)[0])
    low, high = max(0.0, rate - steepest / 4000), min(steepest, rate + steepest / 4000)
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if best(first)[0] <= best(second)[0]:
            high = second
        else:
            low = first
    rate = (low + high) / 2
    return best(rate)[1], rate


def run_droop(header, netlist, folder):
    """{name: value} printed by the droop deck at the corner of the header.

    Under mismatch the droop deck stopped with "timestep too small" in the deep n-well diode of a
    switch at a strobe edge in 5 of 60 samples of the linearity run, and once at a strobe edge at
    tt with a thin-oxide sampling device. A run that stops so is repeated with every edge of the
    deck 0.1 ns slower, at most twice."""
    text = DROOP_DECK.read_text()
    wanted = {0.95: ("d1", "d2"), 0.90: ("d3", "d4"), 0.80: ("d5", "d6")}
    for distance, (positive, negative) in wanted.items():
        if (_deck_parameter(text, positive), _deck_parameter(text, negative)) != (distance, -distance):
            raise ModelError(f"the droop deck no longer puts its inputs at +-{distance}")
    if not math.isclose(_deck_parameter(text, "edge"), DROOP_EDGES_NS[0] * 1e-9):
        raise ModelError(f"the droop deck's edge is no longer {DROOP_EDGES_NS[0]:g} ns")
    deck = runnable(DROOP_DECK, header, netlist)

    def build(edge_ns):
        nudged = re.sub(r"(?m)^(\.param\b.*?\bedge=)2n(?=\s|$)", rf"\g<1>{edge_ns:g}n", deck)
        if nudged.count(f"edge={edge_ns:g}n") != 1:
            raise ModelError(f"the droop deck's edge could not be set to {edge_ns:g} ns")
        return nudged

    return ngspice.values(ngspice.run_nudged(build, DROOP_EDGES_NS, folder, "droop"))


def measure_droop(header, netlist, folder):
    """Droop fits of both signs of input, and the droop bench's own points in LSB."""
    found = run_droop(header, netlist, folder)
    result, points = {}, {}
    for side, named in DROOP_POINTS.items():
        values = dict(zip(named.values(), ngspice.need(found, *named)))
        points |= {name: found[name] for name in named}
        amplitude, rate = fit_droop(values)
        result |= {f"droop_{side}_lsb": amplitude, f"droop_{side}_rate": rate}
    result["droop_window_s"] = DROOP_WINDOW_S
    return result, points


def measure_comparator(header, netlist, folder, vdd, temp=None):
    found = comparator_parameters.measure(header, netlist, folder, vdd, temp=temp)
    missing = [key for key in COMPARATOR_KEYS if key not in found]
    if missing:
        raise ModelError(f"the comparator measurement gave no {', '.join(missing)}")
    return {key: float(found[key]) for key in COMPARATOR_KEYS}


def measure(header, netlist, folder, vdd, report=print, noise_seed=1):
    """Every model parameter from block simulations at the corner of the header, and the droop
    bench's points and each side's whole top-plate capacitance beside them.

    report(name, value) is called with each block's CPU time as it finishes."""
    folder = Path(folder)
    parameters = {"vdd": vdd, "noise_seed": noise_seed}
    extra = {}
    steps = [("dac", lambda where: measure_dac(header, netlist, where, vdd)),
             ("sampler", lambda where: measure_sampling(header, netlist, where, vdd)),
             ("droop", lambda where: measure_droop(header, netlist, where)),
             ("comparator", lambda where: measure_comparator(header, netlist, where, vdd))]
    for name, step in steps:
        started = cpu_seconds()
        found = step(folder / name)
        if name == "droop":
            found, points = found
            extra |= points
        if name == "dac":
            extra |= {key: found.pop(key) for key in ("total_p", "total_n")}
        parameters |= found
        report(f"{name}_cpu_s", cpu_seconds() - started)
    return parameters, extra


def prepare(header, netlist, folder, vdd, notes=(), report=print, noise_seed=1):
    """Parameter file of the model at the corner of the header, and the trim code of the
    transistor comparator from the tester's search at 27 C.

    Returns (file, trim code, parameters, extra), where extra is as measure gives it."""
    folder = Path(folder)
    parameters, extra = measure(header, netlist, folder / "blocks", vdd, report=report, noise_seed=noise_seed)
    started = cpu_seconds()
    code = trim.find_code(header, netlist, folder / "trim", vdd, temp=trim.TRIM_TEMP)
    report("trim_cpu_s", cpu_seconds() - started)
    file = write_parameters(folder / "model.par", parameters, [
        *notes,
        "weights, terminating units and parasitic: DAC step deck on the core (switches, array, comparator)",
        "time constants: the sampler deck; droop: exponential fits through the droop deck's points",
        "comparator: offsets by bisection at the corner temperature; noise is a .noise estimate",
        f"trim curvature: offset by bisection at trim code {comparator_parameters.CURVATURE_CODE} "
        "against the bits' weights",
        f"trim code {code} from the search at {trim.TRIM_TEMP} C"])
    return file, code, parameters, extra


def cpu_seconds():
    """CPU seconds of this process and of its finished children."""
    times = os.times()
    return times[0] + times[1] + times[2] + times[3]


# ICARUS RUNS
def testbench(vdd, code, stimulus):
    """A testbench around the model that prints 'code INDEX VALUE' for each valid conversion.

    stimulus is ("levels", [(volts_p, volts_n), ...]), one pair for each conversion, each applied
    five clocks before its sampling starts; or ("sine", conversions, cycles, differential_amplitude,
    step_ns, lead_ns), a sine about VDD/2, coherent with the conversion rate, written every step_ns
    over the last lead_ns of each sampling phase."""
    kind = stimulus[0]
    if kind == "levels":
        levels = stimulus[1]
        table = "\n".join(f"    levels_p[{index}] = {p:.12g}; levels_n[{index}] = {n:.12g};"
                          for index, (p, n) in enumerate(levels))
        count = len(levels)
        drive = f"""
  real levels_p [{count}];
  real levels_n [{count}];
  initial begin
{table}
  end

  // Conversion k samples from the 12k-th rising edge after reset, and its level goes in a
  // quarter clock after edge 12k - 5. clocks still holds the count before this edge.
  always @(posedge clk)
    if (rst_n && clocks >= 6 && (clocks + 6) % {CONVERSION_CLOCKS} == 0 && (clocks + 6) / {CONVERSION_CLOCKS} <= {count}) begin
      #(HALF_NS / 2);
      input_p = levels_p[(clocks + 6) / {CONVERSION_CLOCKS} - 1];
      input_n = levels_n[(clocks + 6) / {CONVERSION_CLOCKS} - 1];
    end
"""
    elif kind == "sine":
        _, count, cycles, amplitude, step_ns, lead_ns = stimulus
        frequency = cycles / (count * CONVERSION_CLOCKS * 2 * HALF_PERIOD_NS * 1e-9)
        drive = f"""
  // The model reads the input only while it samples, and the plate forgets what it saw more
  // than a few time constants before the switches open. The sine is therefore written once as
  // sampling starts and then every {step_ns:g} ns over the last {lead_ns:g} ns of sampling.
  real phase;
  task automatic write_sine;
    phase = 2.0 * 3.14159265358979324 * {frequency:.15g} * $realtime * 1.0e-9;
    input_p = {vdd / 2:.12g} + {amplitude / 2:.15g} * $sin(phase);
    input_n = {vdd / 2:.12g} - {amplitude / 2:.15g} * $sin(phase);
  endtask

  initial forever begin
    @(posedge model.sample);
    write_sine();
    #(4 * HALF_NS - {lead_ns:g});
    while (model.sample === 1'b1) begin
      write_sine();
      #({step_ns:g});
    end
  end
"""
    else:
        raise ModelError(f"unknown stimulus {kind!r}")
    return f"""`timescale 1ns / 1ps
module model_tb;
  localparam real HALF_NS = {HALF_PERIOD_NS};

  real        input_p = {vdd / 2:.12g};
  real        input_n = {vdd / 2:.12g};
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [4:0] trim = 5'd{code};
  logic [9:0] data;
  logic       valid;
  int         clocks = 0;
  int         received = 0;

  trimsar_model model (.*);

  always #(HALF_NS) clk = ~clk;

  always @(posedge clk)
    if (rst_n) clocks <= clocks + 1;
{drive}
  always @(posedge clk)
    if (valid === 1'b1) begin
      $display("code %0d %0d", received, data);
      received++;
      if (received == {count})
        $finish;
    end

  initial begin
    #(4 * HALF_NS) rst_n = 1'b1;
  end
endmodule
"""


def simulate(folder, parameters, code, stimulus, vdd, comparator=COMPARATOR, name="model"):
    """Codes of the model for a stimulus (see testbench), and the CPU seconds of the Icarus run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(comparator).is_file():
        raise ModelError(f"the comparator model {comparator} is missing")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    bench = folder / f"{name}_tb.sv"
    bench.write_text(testbench(vdd, code, stimulus))
    binary = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(bench), str(MODEL), str(comparator), str(LOGIC)],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if built.returncode:
        raise ModelError(f"iverilog failed: {(built.stdout + built.stderr).strip()[-600:]}")
    started = cpu_seconds()
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={Path(parameters).resolve()}"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=3600)
    seconds = cpu_seconds() - started
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "FATAL" in done.stdout.upper():
        raise ModelError(f"the model stopped (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-600:]}")
    codes = [int(value) for _, value in sorted((int(index), value) for index, value in
                                               re.findall(r"(?m)^code (\d+) (\d+)$", done.stdout))]
    expected = len(stimulus[1]) if stimulus[0] == "levels" else stimulus[1]
    if len(codes) != expected:
        raise ModelError(f"the model gave {len(codes)} codes, not {expected}; see {folder / (name + '.log')}")
    return codes, seconds


def convert_levels(folder, parameters, code, fractions, vdd, **options):
    """Model codes of DC differential inputs given as fractions of VDD, in order."""
    levels = [(vdd / 2 * (1 + fraction), vdd / 2 * (1 - fraction)) for fraction in fractions]
    return simulate(folder, parameters, code, ("levels", levels), vdd, **options)


def worst_code_difference(model_codes, transistor_codes):
    """Largest absolute code difference between the model and the transistors over the same inputs.

    Both are {input: code}. An input that only one of them converted, or a code that is not a whole
    number within range, raises."""
    if not model_codes or not transistor_codes:
        raise ModelError("no codes to compare")
    if set(model_codes) != set(transistor_codes):
        raise ModelError(f"the model converted {sorted(model_codes)} and the transistors {sorted(transistor_codes)}")
    worst = 0
    for fraction in model_codes:
        pair = (model_codes[fraction], transistor_codes[fraction])
        if not all(isinstance(code, int) and not isinstance(code, bool) and 0 <= code < CODES for code in pair):
            raise ModelError(f"codes {pair!r} at {fraction:+.2f} VDD are not both whole codes")
        worst = max(worst, abs(pair[0] - pair[1]))
    return worst


def convert_sine(folder, parameters, code, vdd, conversions=2048, cycles=1019, dbfs=-0.5, step_ns=25, lead_ns=3000,
                 **options):
    """Model codes of a coherent sine at dbfs of the 2 VDD differential range."""
    amplitude = vdd * 10 ** (dbfs / 20)
    return simulate(folder, parameters, code, ("sine", conversions, cycles, amplitude, step_ns, lead_ns), vdd,
                    **options)


def convert_ramp(folder, parameters, code, vdd, conversions, span=1.0, **options):
    """Model codes of a stepped ramp from -span to +span VDD of differential input, one step a conversion."""
    fractions = [-span + 2 * span * index / (conversions - 1) for index in range(conversions)]
    return convert_levels(folder, parameters, code, fractions, vdd, **options)


# CODE EDGES
EDGE_RESOLUTION_LSB = 1e-4


def quiet_parameters(parameters):
    """A copy of a parameter file's values with the comparator noise off."""
    values = dict(read_parameters(parameters))
    values["comparator_noise_v"] = 0.0
    return values


def code_edges(folder, parameters, code, vdd, targets, resolution_lsb=EDGE_RESOLUTION_LSB):
    """{target: differential input, as a fraction of VDD, at which the model's code first reaches target}.

    Every target is bisected at once, one Icarus run a step, between -VDD and +VDD of differential
    input, with the comparator noise off. The model must give a code below each target at -VDD and
    at or above it at +VDD."""
    targets = sorted(set(targets))
    bad = [target for target in targets
           if isinstance(target, bool) or not isinstance(target, int) or not 0 < target < CODES]
    if not targets or bad:
        raise ModelError(f"code edges are defined for codes 1 to {CODES - 1}, not {bad or 'none'}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    quiet = write_parameters(folder / "quiet.par", quiet_parameters(parameters), ["comparator noise off"])
    ends, _ = convert_levels(folder / "ends", quiet, code, [-1.0, 1.0], vdd)
    if not (ends[0] < targets[0] and ends[1] >= targets[-1]):
        raise ModelError(f"the model gives codes {ends[0]} and {ends[1]} at -VDD and +VDD, which do not bracket "
                         f"codes {targets[0]} to {targets[-1]}")
    low = {target: -1.0 for target in targets}
    high = {target: 1.0 for target in targets}
    steps = math.ceil(math.log2(2.0 / (resolution_lsb * 2.0 / CODES)))
    for step in range(steps):
        middles = [(low[target] + high[target]) / 2 for target in targets]
        codes, _ = convert_levels(folder / "bisection", quiet, code, middles, vdd, name=f"step_{step:02d}")
        for target, middle, found in zip(targets, middles, codes):
            if found >= target:
                high[target] = middle
            else:
                low[target] = middle
    return {target: (low[target] + high[target]) / 2 for target in targets}


def edge_distances(transistor_codes, edges):
    """{input: where the input lies between the model's edges of the transistor's code and the next, in LSB}.

    transistor_codes is {input fraction: code} and edges is {code: input fraction} as code_edges
    gives it. A distance from 0 to 1 means the model gives the transistor's code, below 0 that the
    model's code is lower and above 1 that it is higher."""
    if not transistor_codes:
        raise ModelError("no transistor codes to place between the model's edges")
    distances = {}
    for fraction, code in transistor_codes.items():
        if isinstance(code, bool) or not isinstance(code, int) or not isinstance(fraction, (int, float)) \
                or not math.isfinite(fraction):
            raise ModelError(f"code {code!r} at input {fraction!r} is not a whole code at a finite input")
        if code not in edges or code + 1 not in edges:
            raise ModelError(f"no model edges for code {code} at {fraction:+.4f} VDD")
        lower, upper = edges[code], edges[code + 1]
        if not upper > lower:
            raise ModelError(f"the model's edges of code {code} ({lower:.6g}, {upper:.6g}) do not rise")
        distances[fraction] = (fraction - lower) / (upper - lower)
    return distances


def distance_span(distances):
    """(least, greatest) of the edge distances; an empty set or a distance that is not finite raises."""
    values = list(distances.values())
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ModelError(f"edge distances {values!r} are empty or not finite")
    return min(values), max(values)


def model_edge_distances(folder, parameters, code, vdd, transistor_codes):
    """Distances of the transistor codes from the model's edges (see edge_distances)."""
    targets = [value for value in transistor_codes.values() if isinstance(value, int)]
    edges = code_edges(folder, parameters, code, vdd, targets + [value + 1 for value in targets])
    return edge_distances(transistor_codes, edges)

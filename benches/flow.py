#!/usr/bin/env python3
"""Flow bench: sar_logic through the stock OpenROAD flow, then routing, slack and power."""

import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trimsar import model  # noqa: E402

CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
LOGIC_BENCH = [ROOT / "tb/logic_tb.sv", ROOT / "model/trimsar_model.sv", ROOT / "model/comparator_model.sv",
               ROOT / "rtl/sar_logic.sv"]
SCOPE = "logic_tb.model.control"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
CORES = 2
VDD = 1.2
DERATE = 0.05
FLOW_TIMEOUT_S = 900
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
UNITS_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

# SESSIONS
LOAD = """read_liberty {library}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_parasitic_annotation
"""

TIMING = LOAD + """set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_checks -through $strobe_gate_enable -path_delay min_max -format full_clock_expanded
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
"""

# read_vcd matches pins by name, so of the flattened netlist it annotates the ports alone. Each
# register's Q pin is given the activity of the RTL bit that names the register, and OpenSTA
# propagates activity to the combinational pins between. The kit's flip-flops carry both an
# unconditional and state-dependent internal-power groups on the clock pin. A trial run with a
# copy of the typical library without the unconditional ones read 273 nW instead of 381 nW, so
# OpenSTA seems to add the two, and the figure printed here is taken as the high side.
POWER = LOAD + """read_vcd -scope {scope} {vcd}
source {activity}
set registers 0
foreach cell [all_registers -cells] {{
  set name [get_name $cell]
  set bit [regsub {{\\$_.*$}} [string map {{\\\\ {{}}}} $name] {{}}]
  set output [get_pins -quiet -of_objects $cell -filter "lib_pin_name==Q"]
  if {{![dict exists $activity $bit] || [llength $output] != 1}} {{
    error "register $name has no Q pin or no bit in the VCD"
  }}
  lassign [dict get $activity $bit] density duty
  set_power_activity -pins $output -density $density -duty $duty
  incr registers
}}
puts "registers = $registers"
puts "ports = [llength [concat [all_inputs] [all_outputs]]]"
report_activity_annotation
report_power -digits 6
"""


class FlowError(Exception):
    pass


# REPORTS
def router_violations(report, log):
    """Violations listed in the detailed router's report, checked against its last count."""
    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not (listed and line[0].isspace()):
            raise FlowError(f"unread line in the routing report: {line!r}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router printed no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"the routing report lists {listed} violations, the router counted {counts[-1]}")
    return listed


def worst_slacks(log):
    """Worst setup and hold slack (ns) from report_worst_slack."""
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (.*)$", log, re.M):
        if side in found:
            raise FlowError(f"two worst {side} slacks in one session")
        if not re.fullmatch(r"-?\d+\.\d+", value.strip()):
            raise FlowError(f"worst slack {side} reads {value!r}")
        found[side] = float(value)
    if set(found) != {"max", "min"}:
        raise FlowError("report_worst_slack gave no setup or no hold slack")
    return found["max"], found["min"]


def worst(slacks):
    """(corner, slack) of the least slack in {corner: slack}."""
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return corner, slacks[corner]


def total_power(log):
    """Total power (W) from report_power."""
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", log, re.M)
    if len(totals) != 1:
        raise FlowError(f"report_power gave {len(totals)} totals")
    try:
        internal, switching, leakage, total = (float(value) for value in totals[0])
    except ValueError:
        raise FlowError(f"unread power total {totals[0]}") from None
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError("the power total is not the sum of its parts")
    return total


def power_groups(log):
    """Total power (W) of the sequential, combinational and clock groups, and the leakage of all."""
    groups = {}
    for name, *values in re.findall(r"^(Sequential|Combinational|Clock|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$",
                                    log, re.M):
        if name in groups:
            raise FlowError(f"report_power gave two {name} rows")
        try:
            groups[name] = [float(value) for value in values]
        except ValueError:
            raise FlowError(f"unread power row {name} {values}") from None
    if set(groups) != {"Sequential", "Combinational", "Clock", "Total"}:
        raise FlowError("report_power gave no sequential, combinational, clock or total row")
    return {"sequential": groups["Sequential"][3], "combinational": groups["Combinational"][3],
            "clock": groups["Clock"][3], "leakage": groups["Total"][2]}


def count(log, name):
    """A count that a session printed as 'name = N', exactly once."""
    found = re.findall(rf"^{name} = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise FlowError(f"the session printed {len(found)} counts of {name}")
    return int(found[0])


def annotated_pins(log):
    """(pins annotated by read_vcd, by set_power_activity, neither) from report_activity_annotation."""
    found = {}
    for source, number in re.findall(r"^(vcd|saif|input|unannotated)\s+(\d+)\s*$", log, re.M):
        if source in found:
            raise FlowError(f"two {source} rows in the activity annotation")
        found[source] = int(number)
    if "vcd" not in found or "unannotated" not in found:
        raise FlowError("no activity annotation report")
    return found["vcd"], found.get("input", 0), found["unannotated"]


def parasitics_complete(log):
    found = re.findall(r"^Found (\d+) unannotated drivers\.\s*$", log, re.M)
    if not found or any(int(number) for number in found):
        raise FlowError("the SPEF leaves drivers without parasitics")


# VCD
def vcd_activity(text, scope):
    """{bit: (transitions per ns, fraction of time high)} of the variables of one scope.

    Only changes between 0 and 1 count as transitions, and x or z is never high."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    header, separator, changes = text.partition("$enddefinitions")
    if not scale or not separator:
        raise FlowError("the VCD has no timescale or no end of definitions")
    step_ns = int(scale[1]) * UNITS_NS[scale[2]]

    # VARIABLES OF THE SCOPE
    path = []
    bits = {}
    for keyword, body in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        words = body.split()
        if keyword == "scope":
            path.append(words[1])
        elif keyword == "upscope":
            path.pop()
        elif ".".join(path) == scope and words[0] != "parameter":
            width, code, name = int(words[1]), words[2], words[3]
            if width == 1:
                names = [name]
            else:
                span = re.fullmatch(r"\[(\d+):(\d+)\]", words[4] if len(words) > 4 else "")
                if not span:
                    raise FlowError(f"VCD vector {name} has no index range")
                first, last = int(span[1]), int(span[2])
                step = -1 if first >= last else 1
                names = [f"{name}[{index}]" for index in range(first, last + step, step)]
            if len(names) != width:
                raise FlowError(f"VCD vector {name} is {width} wide over {len(names)} indices")
            bits[code] = names
    if not bits:
        raise FlowError(f"the VCD has no variable in scope {scope}")

    # VALUE CHANGES
    value = {name: "x" for names in bits.values() for name in names}
    since = dict.fromkeys(value, 0)
    toggles = dict.fromkeys(value, 0)
    high = dict.fromkeys(value, 0)
    now = 0

    def change(name, new):
        if value[name] == "1":
            high[name] += now - since[name]
        if {value[name], new} == {"0", "1"}:
            toggles[name] += 1
        value[name], since[name] = new, now

    vector = None
    for word in re.sub(r"\$comment.*?\$end", " ", changes, flags=re.S).split():
        if vector is not None:
            if word in bits:
                names = bits[word]
                if vector[0] == "b":
                    digits = vector[1:]
                    if len(digits) > len(names):
                        raise FlowError(f"VCD value {vector} is wider than {word}")
                    digits = digits.rjust(len(names), digits[0] if digits[0] in "xz" else "0")
                    for name, digit in zip(names, digits):
                        change(name, digit)
            vector = None
        elif word[0] == "#":
            if int(word[1:]) < now:
                raise FlowError(f"VCD time runs back at {word}")
            now = int(word[1:])
        elif word[0] in "bBrR":
            vector = word.lower()
        elif word[0] in "01xzXZ":
            if word[1:] in bits:
                change(bits[word[1:]][0], word[0].lower())
        elif not word.startswith("$"):
            raise FlowError(f"unread VCD token {word!r}")
    if now <= 0:
        raise FlowError("the VCD covers no time")
    for name in value:
        change(name, value[name])
    return {name: (toggles[name] / (now * step_ns), high[name] / now) for name in value}


def activity_tcl(activity):
    lines = [f"  {{{name}}} {{{density:.6e} {duty:.6f}}} \\" for name, (density, duty) in sorted(activity.items())]
    return "set activity [dict create \\\n" + "\n".join(lines) + "\n]\n"


# STEPS
def run(command, folder, log, timeout=600):
    """Run a tool in its own process group, which a time-out ends whole."""
    with open(folder / log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            process.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past {timeout} s ({log})") from None
    text = (folder / log).read_text()
    if process.returncode:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{command[0]} stopped with exit {process.returncode} ({log}):\n{tail}")
    return text


def openroad(script, folder, name):
    (folder / f"{name}.tcl").write_text(script)
    return run(["openroad", "-no_init", "-no_splash", "-exit", f"{name}.tcl"], folder, f"{name}.log")


def logic_bench_vcd(folder):
    """The logic bench's VCD of the control at 120 kHz, run in this folder."""
    parameters = folder / "ideal.par"
    vcd = folder / "logic_tb.vcd"
    model.write_ideal_parameters(parameters, VDD)
    run(["iverilog", "-g2012", "-o", "logic_tb.vvp", *map(str, LOGIC_BENCH)], folder, "logic_tb_build.log")
    printed = run(["vvp", "-n", "logic_tb.vvp", f"+model_parameters={parameters}", f"+vdd={VDD}", f"+vcd={vcd}"],
                  folder, "logic_tb.log")
    if not re.search(r"^failures = 0$", printed, re.M):
        raise FlowError("the logic bench failed or printed no count of failures")
    return vcd


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    libraries = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # FLOW
    start = time.monotonic()
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}", "finish"], folder, "flow.log", timeout=FLOW_TIMEOUT_S)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results, reports, logs = (work / kind / PLATFORM / DESIGN / "base" for kind in ("results", "reports", "logs"))
    violations = router_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    metrics = json.loads((logs / "6_report.json").read_text())
    cells = metrics["finish__design__instance__count"]
    core_area = metrics["finish__design__core__area"]

    # TIMING
    # One library in each session, so that the strobe's latency and the data it meets come from
    # the same corner. The flow's own extraction gives the parasitics at both.
    design = dict(odb=results / "6_final.odb", sdc=SDC, spef=results / "6_final.spef")
    setup, hold = {}, {}
    for corner in ("slow", "fast"):
        log = openroad(TIMING.format(library=libraries / LIBRARIES[corner], early=1 - DERATE, late=1 + DERATE,
                                     **design), folder, f"timing_{corner}")
        parasitics_complete(log)
        setup[corner], hold[corner] = worst_slacks(log)

    # POWER
    vcd = logic_bench_vcd(folder)
    (folder / "activity.tcl").write_text(activity_tcl(vcd_activity(vcd.read_text(), SCOPE)))
    log = openroad(POWER.format(library=libraries / LIBRARIES["typical"], scope=SCOPE.replace(".", "/"), vcd=vcd,
                                activity=folder / "activity.tcl", **design), folder, "power")
    parasitics_complete(log)
    ports, registers = count(log, "ports"), count(log, "registers")
    from_vcd, from_registers, unannotated = annotated_pins(log)
    if from_vcd != ports or from_registers != registers or not registers:
        raise FlowError(f"{from_vcd} of {ports} ports and {from_registers} of {registers} register outputs annotated")
    power = total_power(log)
    groups = power_groups(log)

    # RESULTS
    setup_corner, setup_slack = worst(setup)
    hold_corner, hold_slack = worst(hold)
    annotated = from_vcd + from_registers
    print(f"activity from the VCD on {ports} ports and {registers} register outputs, "
          f"{annotated} of {annotated + unannotated} pins; the rest propagated")
    print(f"worst setup at the {setup_corner} library, worst hold at the {hold_corner} library")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {setup[corner]:.3f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.3f}")
    print(f"annotated_pin_fraction = {annotated / (annotated + unannotated):.3f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {core_area:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    print(f"router_violations = {violations}")
    print(f"setup_slack_ns = {setup_slack:.3f}")
    print(f"hold_slack_ns = {hold_slack:.3f}")
    for group, watts in groups.items():
        print(f"{group}_power_nw = {watts * 1e9:.1f}")
    print(f"control_power_nw = {power * 1e9:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, KeyError, OSError, ValueError, subprocess.SubprocessError) as failure:
        sys.exit(f"flow bench: {failure}")

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import ngspice, trim  # noqa: E402

RESOLUTION = 0.05e-3
SPAN = 40e-3
HOLD_INPUTS = [10e-3, -10e-3, 0.5e-3, -0.5e-3, 10e-3]   # about the trimmed offset, one a clock
SETTLE = 20e-9
LEAK_LEVELS = [0.0, 0.25, 0.5, 0.75, 1.0]               # inp as a fraction of VDD, inn mirrored
LEAK_SPLIT = 10e-3                                      # at mid-scale, so every clock decides alike
LEAK_CLOCKS = 2
LEAK_RELTOL = 1e-5                                      # tighter than the header's 1e-4, see leak_deck


def bisection(name, span, vdd):
    """Control lines that search the differential input for the decision's flip within +-span."""
    steps = math.ceil(math.log2(2 * span / RESOLUTION))
    middle = vdd / 2
    return [
        f"let low = {-span:g}",
        f"let high = {span:g}",
        "let low_moved = 0",
        "let high_moved = 0",
        "let unsettled = 0",
        "let step = 0",
        f"while step < {steps}",
        "  let mid = (low + high) / 2",
        f"  alter vinp dc = {middle:g} + mid / 2",
        f"  alter vinn dc = {middle:g} - mid / 2",
        f"  tran 200n {trim.PERIOD - SETTLE:g}",
        "  let volts = v(decision)[length(v(decision)) - 1]",
        f"  if volts > {0.8 * vdd:g}",
        "    let high = mid",
        "    let high_moved = 1",
        "  else",
        f"    if volts < {0.2 * vdd:g}",
        "      let low = mid",
        "      let low_moved = 1",
        "    else",
        "      let unsettled = unsettled + 1",
        "      let low = mid",
        "    end",
        "  end",
        "  let step = step + 1",
        "end",
        *(f"echo {name}_{word} = $&{word}" for word in ("low", "high", "low_moved", "high_moved", "unsettled")),
    ]


def offset_deck(header, netlist, vdd, code, edge=trim.EDGE):
    """Offset at the found code, then at mid-code, at the corner's temperature."""
    middle = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", "save decision"]
    control += bisection("trimmed", SPAN, vdd)
    for bit, value in zip(reversed(range(trim.BITS)), trim.bits_of(trim.MID_CODE)):
        control.append(f"alter vtrim{bit} dc = {value * vdd:g}")
    control += bisection("untrimmed", SPAN, vdd)
    control += [".endc", ".end", ""]
    return trim.circuit(header, netlist, vdd, code, (middle, middle), edge=edge) + "\n".join(control)


def hold_deck(header, netlist, vdd, code, offset, edge=trim.EDGE):
    """Four decisions, with the input stepped to the other sign as each reset half begins."""
    period = trim.PERIOD
    middle = vdd / 2
    sides = []
    for sign in (1, -1):
        points = [f"0 {middle + sign * (offset + HOLD_INPUTS[0]) / 2:.9g}"]
        for clock, (before, after) in enumerate(zip(HOLD_INPUTS, HOLD_INPUTS[1:]), start=1):
            for time, step in ((clock * period, before), (clock * period + 2e-9, after)):
                points.append(f"{time:.6g} {middle + sign * (offset + step) / 2:.9g}")
        sides.append("pwl(" + " ".join(points) + ")")
    decisions = len(HOLD_INPUTS) - 1
    control = [".control", "set num_threads=1", "save decision",
               f"tran 200n {decisions * period + trim.HALF - SETTLE:g}"]
    for clock in range(1, decisions + 1):
        start = clock * period
        control += [f"meas tran decided_{clock} find v(decision) at={start - SETTLE:g}",
                    f"meas tran lowest_{clock} min v(decision) from={start:g} to={start + trim.HALF - SETTLE:g}",
                    f"meas tran highest_{clock} max v(decision) from={start:g} to={start + trim.HALF - SETTLE:g}"]
    control += [".endc", ".end", ""]
    return trim.circuit(header, netlist, vdd, code, sides, edge=edge) + "\n".join(control)


def leak_levels(vdd):
    """Input pairs of the leak deck: inp steps from VSS to VDD while inn mirrors it."""
    pairs = []
    for fraction in LEAK_LEVELS:
        positive, negative = fraction * vdd, (1 - fraction) * vdd
        if abs(positive - negative) < LEAK_SPLIT:
            positive, negative = vdd / 2 + LEAK_SPLIT / 2, vdd / 2 - LEAK_SPLIT / 2
        pairs.append((positive, negative))
    return pairs


def leak_deck(header, netlist, vdd, code, edge=trim.EDGE):
    """Mean current of each input source over whole clocks with the strobe running.

    The kickback of every strobe edge returns within a clock, so the mean over whole clocks leaves
    only the DC load on the top plates. The first clock is left out while the latch finds its state.
    At the header's reltol of 1e-4 Gear integration loses enough of the kickback charge to read as
    about 25 pA with either sign on a thick-oxide pair, which has no gate current at all; at 1e-5 that
    error falls to a few pA."""
    pairs = leak_levels(vdd)
    start, stop = trim.PERIOD, (1 + LEAK_CLOCKS) * trim.PERIOD
    control = [".control", "set num_threads=1", f"option reltol={LEAK_RELTOL:g}",
               "save vsense_p#branch vsense_n#branch"]
    for index, (positive, negative) in enumerate(pairs):
        control += [f"alter vinp dc = {positive:.6g}",
                    f"alter vinn dc = {negative:.6g}",
                    f"tran 200n {stop:g}",
                    f"meas tran leak_p_{index} avg i(vsense_p) from={start:g} to={stop:g}",
                    f"meas tran leak_n_{index} avg i(vsense_n) from={start:g} to={stop:g}"]
    control += [".endc", ".end", ""]
    first = tuple(f"{volts:.6g}" for volts in pairs[0])
    return trim.circuit(header, netlist, vdd, code, first, edge=edge, sensed=True) + "\n".join(control)


def offset_of(found, name):
    low, high, low_moved, high_moved, unsettled = ngspice.need(
        found, *(f"{name}_{word}" for word in ("low", "high", "low_moved", "high_moved", "unsettled")))
    return trim.bracketed_offset(low, high, low_moved, high_moved, unsettled, RESOLUTION)


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    code = trim.find_code(header, netlist, folder, vdd)

    found = ngspice.values(trim.run_nudged(lambda edge: offset_deck(header, netlist, vdd, code, edge),
                                           folder, "offset"))
    trimmed = offset_of(found, "trimmed")
    untrimmed = offset_of(found, "untrimmed")

    found = ngspice.values(trim.run_nudged(lambda edge: hold_deck(header, netlist, vdd, code, trimmed, edge),
                                           folder, "hold"))
    held = []
    for clock in range(1, len(HOLD_INPUTS)):
        held.append(ngspice.need(found, f"decided_{clock}", f"lowest_{clock}", f"highest_{clock}"))
    expected = [int(step > 0) for step in HOLD_INPUTS[:-1]]
    errors = sum(trim.level(decided, vdd) != want for (decided, _, _), want in zip(held, expected))

    found = ngspice.values(trim.run_nudged(lambda edge: leak_deck(header, netlist, vdd, code, edge),
                                           folder, "leak"))
    leak = trim.input_leak(found, len(LEAK_LEVELS))

    print(f"trim_code = {code}")
    print(f"offset_trimmed_mv = {abs(trimmed) * 1e3:.4f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.4f}")
    print(f"offset_trimmed_signed_mv = {trimmed * 1e3:.4f}")
    print(f"offset_untrimmed_signed_mv = {untrimmed * 1e3:.4f}")
    print(f"latch_losses = {trim.latch_losses(held, vdd)}")
    print(f"hold_decision_errors = {errors}")
    print(f"input_leak_pa = {leak * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        sys.exit(f"comparator bench: {failure}")

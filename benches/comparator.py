import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from trimsar import ngspice, trim  # noqa: E402

HOLD_INPUTS = [10e-3, -10e-3, 0.5e-3, -0.5e-3, 10e-3]   # about the trimmed offset, one a clock
SETTLE = trim.SETTLE
LEAK_LEVELS = [0.0, 0.25, 0.5, 0.75, 1.0]               # inp as a fraction of VDD, inn mirrored
LEAK_SPLIT = 10e-3                                      # at mid-scale, so every clock decides alike
LEAK_CLOCKS = 1
LEAK_METHOD = "trap"                                    # in place of the header's Gear, see leak_deck
TRIMMED_SPAN = 3e-3                                     # first window of the trimmed search, +-
UNTRIMMED_SPAN = 1.5e-3                                 # about the offset that the trim code predicts


def offset_deck(header, netlist, vdd, code, untrimmed=True, edge=trim.EDGE):
    """Offset at the found code, then at mid-code, at the corner's temperature.

    The untrimmed search starts about the offset that the trimmed one and the code's distance from
    mid-code predict, and both widen to the whole span when the flip lies outside their window."""
    middle = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", "save decision"]
    control += trim.bisection("trimmed", vdd, TRIMMED_SPAN)
    if untrimmed:
        for bit, value in zip(reversed(range(trim.BITS)), trim.bits_of(trim.MID_CODE)):
            control.append(f"alter vtrim{bit} dc = {value * vdd:g}")
        predicted = f"$trimmed_offset + {(code - trim.MID_CODE) * trim.STEP_ESTIMATE:g}"
        control += trim.bisection("untrimmed", vdd, UNTRIMMED_SPAN, predicted)
    control += [".endc", ".end", ""]
    return trim.circuit(header, netlist, vdd, code, (middle, middle), edge=edge, delay=trim.RESET) + \
        "\n".join(control)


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
    The mean sums the current over trapezoids, which under Gear integration leave part of the
    kickback charge unbalanced: about 25 pA of either sign at reltol 1e-4 and 3 to 7 pA at 1e-5 on a
    thick-oxide pair, which has no gate current at all. Trapezoidal integration balances that sum
    by construction, so the deck takes it at the header's reltol, where it reads a leak planted on
    the comparator pin within 0.75 pA, about the floor that Gear reaches only at 1e-6."""
    pairs = leak_levels(vdd)
    start, stop = trim.PERIOD, (1 + LEAK_CLOCKS) * trim.PERIOD
    control = [".control", "set num_threads=1", f"option method={LEAK_METHOD}",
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


def main():
    header, netlist = ngspice.signoff_inputs()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    at_trim_temp = float(os.environ["SIGNOFF_TEMP"]) == trim.TRIM_TEMP

    # The untrimmed offset has its one row at 27 C. The array load is checked there too, since the
    # runs of a sample at -40 and 85 C hold the same capacitors, and the cap_cmim's 3.6 ppm/K moves
    # the full and the reduced array alike.
    code = trim.find_code(header, netlist, folder, vdd, check=at_trim_temp)

    found = ngspice.values(trim.run_nudged(lambda edge: offset_deck(header, netlist, vdd, code, at_trim_temp, edge),
                                           folder, "offset"))
    trimmed = trim.offset_of(found, "trimmed")
    offsets = [("trimmed", trimmed)]
    if at_trim_temp:
        offsets.append(("untrimmed", trim.offset_of(found, "untrimmed")))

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
    for name, offset in offsets:
        print(f"offset_{name}_mv = {abs(offset) * 1e3:.4f}")
        print(f"offset_{name}_signed_mv = {offset * 1e3:.4f}")
    print(f"latch_losses = {trim.latch_losses(held, vdd)}")
    print(f"hold_decision_errors = {errors}")
    print(f"input_leak_pa = {leak * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as failure:
        sys.exit(f"comparator bench: {failure}")

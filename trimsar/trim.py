import math
import numbers
import os
import re
from pathlib import Path

from trimsar import array_load, ngspice

BITS = 5
CODES = 1 << BITS
MID_CODE = 16
TRIM_TEMP = 27

PERIOD = 8.33e-6                  # 120 kHz clock
HALF = PERIOD / 2                 # strobe is high in the second half
SOURCE_OHMS = 10e3
MID_SCALE = ["vdd"] + ["0"] * 9 + ["0"] + ["vdd"] * 9   # dac_p9..0, dac_n9..0 at code 512
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
EDGE = 1e-9                       # rise and fall of the clock into the strobe buffer
NUDGE = 0.1e-9                    # edge change between attempts of one deck
ATTEMPTS = 3
SETTLE = 20e-9                    # decision read this long before the strobe falls
RESOLUTION = 0.05e-3              # offset search
SPAN = 40e-3                      # widest offset search, +-
STEP_ESTIMATE = 1.22e-3           # trim step at tt, 27 C; it only centres a search
RESET = 0.5e-6                    # rest before the strobe of a one-decision transient


def search(decide, rising=True, bits=BITS):
    """Trim code from a successive-approximation search of `bits` steps over codes 0 to 2**bits - 1.

    decide(code) returns the comparator's decision (0 or 1) with its inputs shorted at that code.
    With rising=True the decision goes from 0 to 1 as the code rises, which is the case when the
    offset falls with the code; rising=False is the opposite order. The result is the highest code
    that still gives the decision of the codes below the flip. The offset there and at the next code
    lie on either side of zero, so at most one trim step is left. The result is 0 when every code
    gives the decision of the codes above the flip, and the top code when none does."""
    if bits < 1:
        raise ValueError(f"a trim search needs at least one bit, not {bits}")
    below = 0 if rising else 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        answer = decide(trial)
        if isinstance(answer, bool):
            answer = int(answer)
        if not isinstance(answer, numbers.Real) or answer not in (0, 1):
            raise ValueError(f"decision at code {trial} is {answer!r}, not 0 or 1")
        if answer == below:
            code = trial
    return code


def level(volts, vdd):
    """Logic value of a decision voltage: 1 above 0.8 VDD, 0 below 0.2 VDD, otherwise an error."""
    if volts is None or not vdd > 0:
        raise ngspice.SimulationError(f"no decision level (read {volts!r} with VDD {vdd!r})")
    if volts > 0.8 * vdd:
        return 1
    if volts < 0.2 * vdd:
        return 0
    raise ngspice.SimulationError(f"decision sits at {volts:.3f} V, between the logic levels")


def bits_of(code):
    """Trim pin levels trim4 .. trim0 of a code, as 0 or 1."""
    if not 0 <= code < CODES or int(code) != code:
        raise ValueError(f"trim code {code!r} is outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in reversed(range(BITS))]


def buffer_cell(netlist_text):
    """The kit's sg13g2_buf_1 definition, unless the netlist already holds one."""
    if re.search(r"(?im)^\s*\.subckt\s+sg13g2_buf_1\s", netlist_text):
        return ""
    library = Path(os.environ["PDK_ROOT"], STANDARD_CELLS).read_text()
    found = re.search(r"(?ims)^\.subckt\s+sg13g2_buf_1\s.*?^\.ends\b[^\n]*\n", library)
    if not found:
        raise ngspice.SimulationError(f"sg13g2_buf_1 is missing from {STANDARD_CELLS}")
    return found.group(0)


def circuit(header, netlist, vdd, code, inputs, temp=None, edge=EDGE, sensed=False, delay=HALF):
    """Comparator bench circuit: the comparator, its strobe buffer, sources and the DAC array.

    inputs is a pair of source lines' values for the positive and negative side (a DC level or a
    PWL). The comparator is the first instance of the deck, so it takes the first mismatch draws
    and keeps the same sample in every deck written here. The netlist must hold the sar_dac array,
    whose bottom plates sit at mid-scale, as in a conversion. It is reduced to capacitors from each
    top plate to the rails (array_load.held), which draw no mismatch.
    With sensed=True a zero-volt source (vsense_p, vsense_n) sits between each top plate and its
    comparator pin. The strobe first rises after delay, and then every PERIOD."""
    header, netlist = Path(header), Path(netlist)
    text = netlist.read_text()
    load = array_load.held(text, MID_SCALE)
    positive, negative = inputs
    trims = bits_of(code)
    lines = [
        f"* comparator at trim code {code}",
        f'.include "{header.resolve()}"',
    ]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        "* The latch runs on nanoamperes, so the current tolerance is cut from 1 pA to 0.1 pA.",
        "* Truncation error moves the decision point by up to 0.2 mV at the default trtol of 7,",
        "* and at 1 the offset repeats within the search resolution.",
        ".option abstol=1e-13 trtol=1",
    ]
    lines += [
        f'.include "{netlist.resolve()}"',
        buffer_cell(text),
        load,
        "* DEVICE UNDER TEST",
        "xdut inp inn strobe trim4 trim3 trim2 trim1 trim0 decision vdd 0 comparator",
        "",
        "* SUPPLY AND STROBE",
        f"vdd vdd 0 {vdd:g}",
        f"vclock clock 0 pulse(0 {vdd:g} {delay:g} {edge:.4g} {edge:.4g} {HALF - edge:.6g} {PERIOD:g})",
        "xstrobe strobe clock vdd 0 sg13g2_buf_1",
        "",
        "* TRIM PINS",
        "* Static pins sit on the rails, as in the converter bench. A trial changes them before its",
        "* own operating point, so they carry no edge, and kit buffers on them cost a fifth of every",
        "* transient.",
    ]
    lines += [f"vtrim{bit} trim{bit} 0 {value * vdd:g}" for bit, value in zip(reversed(range(BITS)), trims)]
    lines += [
        "",
        "* LOGIC INPUT ON THE DECISION",
        "xload load decision vdd 0 sg13g2_buf_1",
        "",
        "* INPUTS FROM THE DAC TOP PLATES",
    ]
    plates = ("plate_p", "plate_n") if sensed else ("inp", "inn")
    lines += [
        f"vinp source_p 0 {positive}",
        f"vinn source_n 0 {negative}",
        f"rinp source_p {plates[0]} {SOURCE_OHMS:g}",
        f"rinn source_n {plates[1]} {SOURCE_OHMS:g}",
        "",
        "* DAC ARRAY AT MID-SCALE",
        f"xarray {plates[0]} {plates[1]} vdd 0 {array_load.HELD}",
    ]
    if sensed:
        lines += [f"vsense_p {plates[0]} inp 0", f"vsense_n {plates[1]} inn 0"]
    lines += [
        "",
        "* The operating point otherwise leaves the SR latch balanced between its states.",
        ".nodeset v(decision)=0",
        "",
    ]
    return "\n".join(lines)


def run_nudged(build, folder, name):
    """Output of the deck build(edge), where edge is the rise time of the clock into the strobe buffer.

    About one transient in a thousand stops with 'timestep too small' while the latch regenerates, at one
    exact input and strobe edge. A 1 uV change of the differential input or 0.1 ns on the clock edge
    lets the same step run, so such a deck is run again with the clock edge 0.1 ns slower, at most
    twice. Every other failure stops the bench."""
    return ngspice.run_nudged(build, [EDGE + attempt * NUDGE for attempt in range(ATTEMPTS)], folder, name)


def decision_stop(delay=RESET):
    """End of a one-decision transient: the decision is read just before the strobe falls.

    Such a transient starts from its operating point, which is already the reset state, so the
    strobe rises after RESET and not after a whole reset half."""
    return delay + HALF - SETTLE


def search_control(vdd, stop=None):
    """Control lines of the 5-step trim search from code 0, inputs as they stand, each trial one
    decision from rest. Each trial raises its bit, and a decision of 1 clears it again, as search
    does with rising=True; code_of reads the printed decisions."""
    stop = decision_stop() if stop is None else stop
    lines = []
    for bit in reversed(range(BITS)):
        lines += [f"alter vtrim{bit} dc = {vdd:g}",
                  f"tran 200n {stop:g}",
                  "let volts = v(decision)[length(v(decision)) - 1]",
                  f"echo trial_{bit}_volts = $&volts",
                  f"if volts > {vdd / 2:g}",
                  f"  alter vtrim{bit} dc = 0",
                  "end"]
    return lines


def search_deck(header, netlist, vdd, temp=TRIM_TEMP, edge=EDGE):
    """The trim search in one deck, inputs shorted at VDD/2."""
    middle = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", "save decision", *search_control(vdd), ".endc", ".end", ""]
    return circuit(header, netlist, vdd, 0, (middle, middle), temp, edge, delay=RESET) + "\n".join(control)


def code_of(found, vdd):
    """Trim code from the trial decisions of search_deck."""
    order = iter(reversed(range(BITS)))

    def decide(code):
        bit = next(order)
        if code & ((2 << bit) - 1) != 1 << bit:
            raise ValueError(f"trial code {code} does not try bit {bit}")
        volts, = ngspice.need(found, f"trial_{bit}_volts")
        return level(volts, vdd)

    return search(decide, rising=True)


def find_code(header, netlist, folder, vdd, temp=TRIM_TEMP, check=True):
    """Trim code of the transistor comparator by the 5-step search, simulated at 27 C.

    The deck overrides the temperature of the header, so the code is the one a tester finds at 27 C
    whatever the corner. The netlist may hold other cells too. With check, the reduced array is
    first compared with the netlist's own at the header's corner, and the search stops if they part."""
    if check:
        array_load.check(header, netlist, folder, vdd, MID_SCALE)
    output = run_nudged(lambda edge: search_deck(header, netlist, vdd, temp, edge), Path(folder), "trim_search")
    return code_of(ngspice.values(output), vdd)


def halving(span, centre, vdd, stop):
    """Control lines of one bisection over centre +- span, which leave low, high and their flags."""
    steps = math.ceil(math.log2(2 * span / RESOLUTION))
    middle = vdd / 2
    return [
        f"let low = {centre} - {span:g}",
        f"let high = {centre} + {span:g}",
        "let low_moved = 0",
        "let high_moved = 0",
        "let step = 0",
        f"while step < {steps}",
        "  let mid = (low + high) / 2",
        f"  alter vinp dc = {middle:g} + mid / 2",
        f"  alter vinn dc = {middle:g} - mid / 2",
        f"  tran 200n {stop:g}",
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
    ]


def bisection(name, vdd, span=SPAN, centre="0", stop=None):
    """Control lines that search the differential input for the decision's flip within centre +- span,
    and again over +-SPAN when the flip lies outside that window.

    centre is a number or an expression of earlier offsets, which each search leaves in the
    variable {name}_offset ($name_offset in the expression). Vectors can't carry it, because each
    transient opens a new plot and ngspice rejects an expression of vectors from two plots. The last
    bracket is printed for offset_of. Each decision is one transient from rest that ends at stop."""
    stop = decision_stop() if stop is None else stop
    lines = ["let unsettled = 0", *halving(span, centre, vdd, stop)]
    if span != SPAN or centre != "0":
        lines += ["if low_moved + high_moved < 2",
                  *("  " + line for line in halving(SPAN, "0", vdd, stop)),
                  "end"]
    lines += [f"let {name}_offset = (low + high) / 2", f"set {name}_offset = $&{name}_offset"]
    lines += [f"echo {name}_{word} = $&{word}" for word in ("low", "high", "low_moved", "high_moved", "unsettled")]
    return lines


def offset_of(found, name):
    """Offset in volts from the printed bracket of bisection(name)."""
    low, high, low_moved, high_moved, unsettled = ngspice.need(
        found, *(f"{name}_{word}" for word in ("low", "high", "low_moved", "high_moved", "unsettled")))
    return bracketed_offset(low, high, low_moved, high_moved, unsettled, RESOLUTION)


def bracketed_offset(low, high, low_moved, high_moved, unsettled, resolution):
    """Offset from a bisection on the differential input: the middle of its last bracket.

    The decision was 0 at `low` and 1 at `high`. A bracket end that never moved means the flip lies
    outside the searched span, and an unsettled decision voids the search."""
    if unsettled:
        raise ngspice.SimulationError(f"{unsettled:g} decisions of the offset search did not settle")
    if not (low_moved and high_moved):
        raise ngspice.SimulationError(f"the offset lies outside the searched span ({low:g} to {high:g} V)")
    if not 0 < high - low <= resolution:
        raise ngspice.SimulationError(f"offset bracket {low:g} to {high:g} V is not within {resolution:g} V")
    return (low + high) / 2


def latch_losses(held, vdd):
    """Decisions lost during the reset half.

    held holds, for each decision, the decision voltage at the end of the strobe and the lowest and
    highest decision voltage over the reset half that follows. A 1 that dips below VDD/2 or a 0 that
    rises above it is lost."""
    if not held:
        raise ngspice.SimulationError("no decisions to check through the reset half")
    losses = 0
    for decided, lowest, highest in held:
        value = level(decided, vdd)
        if value == 1 and lowest < vdd / 2 or value == 0 and highest > vdd / 2:
            losses += 1
    return losses


def input_leak(found, levels):
    """Worst mean current drawn from either input, over the levels leak_p_0 .. leak_n_{levels - 1}."""
    if levels < 1:
        raise ValueError(f"a leak check needs at least one input level, not {levels}")
    names = [f"leak_{side}_{index}" for index in range(levels) for side in "pn"]
    return max(abs(current) for current in ngspice.need(found, *names))

import numbers
import os
import re
from pathlib import Path

from trimsar import ngspice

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


def circuit(header, netlist, vdd, code, inputs, temp=None, edge=EDGE, sensed=False):
    """Comparator bench circuit: the comparator, its strobe and trim buffers, sources and the DAC array.

    inputs is a pair of source lines' values for the positive and negative side (a DC level or a
    PWL). The comparator is the first instance of the deck, so it takes the first mismatch draws
    and keeps the same sample in every deck written here. The netlist must hold the sar_dac array,
    which loads the inputs at mid-scale as it does in a conversion. With sensed=True a zero-volt source
    (vsense_p, vsense_n) sits between each top plate and its comparator pin."""
    header, netlist = Path(header), Path(netlist)
    text = netlist.read_text()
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
        "",
        "* DEVICE UNDER TEST",
        "xdut inp inn strobe trim4 trim3 trim2 trim1 trim0 decision vdd 0 comparator",
        "",
        "* SUPPLY AND STROBE",
        f"vdd vdd 0 {vdd:g}",
        f"vclock clock 0 pulse(0 {vdd:g} {HALF:g} {edge:.4g} {edge:.4g} {HALF - edge:.6g} {PERIOD:g})",
        "xstrobe strobe clock vdd 0 sg13g2_buf_1",
        "",
        "* TRIM PINS",
    ]
    for bit, value in zip(reversed(range(BITS)), trims):
        lines += [f"vtrim{bit} trim{bit}_in 0 {value * vdd:g}",
                  f"xtrim{bit} trim{bit} trim{bit}_in vdd 0 sg13g2_buf_1"]
    lines += [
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
        f"xarray {plates[0]} {plates[1]} {' '.join(MID_SCALE)} vdd 0 sar_dac",
    ]
    if sensed:
        lines += [f"vsense_p {plates[0]} inp 0", f"vsense_n {plates[1]} inn 0"]
    lines += [
        "",
        "* LOGIC INPUT ON THE DECISION",
        "xload load decision vdd 0 sg13g2_buf_1",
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


def decide_deck(header, netlist, vdd, code, temp=TRIM_TEMP, edge=EDGE):
    """Deck for one search step: inputs shorted at VDD/2, one clock, decision read at the strobe fall."""
    middle = f"{vdd / 2:g}"
    control = [
        ".control",
        "set num_threads=1",
        f"tran 200n {PERIOD - 20e-9:g}",
        "let last = length(v(decision)) - 1",
        "let volts = v(decision)[last]",
        "echo decision_volts = $&volts",
        ".endc",
        ".end",
    ]
    return circuit(header, netlist, vdd, code, (middle, middle), temp, edge) + "\n".join(control) + "\n"


def find_code(header, netlist, folder, vdd, temp=TRIM_TEMP):
    """Trim code of the transistor comparator by the 5-step search, simulated at 27 C.

    The deck overrides the temperature of the header, so the code is the one a tester finds at 27 C
    whatever the corner. The netlist may hold other cells too."""
    folder = Path(folder)

    def decide(code):
        output = run_nudged(lambda edge: decide_deck(header, netlist, vdd, code, temp, edge),
                            folder, f"trim_code_{code:02d}")
        volts, = ngspice.need(ngspice.values(output), "decision_volts")
        return level(volts, vdd)

    return search(decide, rising=True)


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

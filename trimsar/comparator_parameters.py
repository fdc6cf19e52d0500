import math
import re
from pathlib import Path

from trimsar import array_load, ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"

PROBE_CODES = [0] + [1 << bit for bit in range(trim.BITS)]   # code 0, then each trim bit alone
TOP = 1 << (trim.BITS - 1)
ZERO_SPAN = 12e-3                 # +- about the offset at code 0 that the estimated step predicts
TOP_SPAN = 6e-3                   # +- about code 0 less 16 estimated steps
BIT_SPAN = 1.5e-3                 # +- on the line between code 0 and the top bit
# The offset bends with the square of the trim code. Code 15 sets bits 0 to 3, the most pairs of
# set bits below mid-code, where the trims of typical silicon lie.
CURVATURE_CODE = 15
CURVATURE_SPAN = 1.5e-3           # +- about the sum of its bits' weights


def centre(code):
    """Expected offset at a probe code, as an expression of the offsets already found."""
    if code == 0:
        return f"{TOP * trim.STEP_ESTIMATE:g}"
    if code == TOP:
        return f"$code_0_offset - {TOP * trim.STEP_ESTIMATE:g}"
    if code == CURVATURE_CODE:
        bits = [1 << bit for bit in range(trim.BITS) if code >> bit & 1]
        return " + ".join(f"$code_{bit}_offset" for bit in bits) + f" - {len(bits) - 1} * $code_0_offset"
    return f"$code_0_offset + ($code_{TOP}_offset - $code_0_offset) * {code / TOP:g}"


def offset_control(vdd, stop=None):
    """Control lines of one bisection of the offset at each probe code.

    Code 0 comes first and the top bit next, and each later search starts in a window about the
    offset that those predict; a flip outside its window widens the search to the whole span."""
    lines = []
    spans = {0: ZERO_SPAN, TOP: TOP_SPAN, CURVATURE_CODE: CURVATURE_SPAN}
    for code in [0, TOP] + [code for code in PROBE_CODES if code not in (0, TOP)] + [CURVATURE_CODE]:
        for bit, value in zip(reversed(range(trim.BITS)), trim.bits_of(code)):
            lines.append(f"alter vtrim{bit} dc = {value * vdd:g}")
        lines += trim.bisection(f"code_{code}", vdd, spans.get(code, BIT_SPAN), centre(code), stop)
    return lines


def offset_deck(header, netlist, vdd, temp=None, edge=trim.EDGE):
    """The offset at each probe code, in the comparator bench's circuit."""
    middle = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", "save decision", *offset_control(vdd), ".endc", ".end", ""]
    return trim.circuit(header, netlist, vdd, PROBE_CODES[0], (middle, middle), temp, edge, delay=trim.RESET) + \
        "\n".join(control)


def noise_deck(header, netlist, vdd, temp=None):
    """The comparator_noise deck with the models, cells and kit buffer that signoff would supply,
    and with each mid-scale array reduced as in the comparator bench (array_load.held)."""
    netlist = Path(netlist)
    text = netlist.read_text()
    title, body = NOISE_DECK.read_text().split("\n", 1)
    arrays = re.compile(rf"(?im)^(x\S+\s+\S+\s+\S+)\s+((?:\S+\s+){{20}})vdd\s+0\s+{array_load.ARRAY}\s*$")
    found = arrays.findall(body)
    if len(found) != 2 or any(codes.split() != trim.MID_SCALE for _, codes in found):
        raise ValueError(f"{NOISE_DECK.name} no longer holds two arrays at mid-scale")
    body = arrays.sub(rf"\1 vdd 0 {array_load.HELD}", body)
    lines = [title, f'.include "{Path(header).resolve()}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".param vdd={vdd:g}",
              f'.include "{netlist.resolve()}"',
              trim.buffer_cell(text),
              array_load.held(text, trim.MID_SCALE)]
    return "\n".join(lines) + "\n" + body


def trim_figures(offsets):
    """Offset at trim code 0 and the signed offset that each trim bit adds, from {code: offset in volts}.

    The model adds the bits' weights, so each weight is the offset with that bit set alone less
    the offset at code 0. The weights of a working trim share one sign."""
    missing = [code for code in PROBE_CODES if code not in offsets]
    if missing:
        raise ValueError(f"no offset at trim code {', '.join(map(str, missing))}")
    for code in PROBE_CODES:
        value = offsets[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"offset at trim code {code} is {value!r}, not a finite number")
    zero = float(offsets[0])
    figures = {"comparator_offset_zero_v": zero}
    for bit in range(trim.BITS):
        figures[f"comparator_trim_weight_v_{bit}"] = float(offsets[1 << bit]) - zero
    weights = [figures[f"comparator_trim_weight_v_{bit}"] for bit in range(trim.BITS)]
    if not (all(weight < 0 for weight in weights) or all(weight > 0 for weight in weights)):
        raise ValueError(f"trim weights {[f'{weight * 1e3:.3f}' for weight in weights]} mV do not share one sign")
    return figures


def trim_pairs(code):
    """code squared less the squares of its set bits: twice the sum of 2^j 2^k over its pairs of set bits."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < trim.CODES:
        raise ValueError(f"trim code {code!r} is outside 0 to {trim.CODES - 1}")
    return code * code - sum(4 ** bit for bit in range(trim.BITS) if code >> bit & 1)


def trim_curvature(offset, figures, code=CURVATURE_CODE):
    """Curvature of the offset against the trim code, in volts a code squared, from the offset at a
    code with two or more bits set and the weights that trim_figures gives.

    Each weight is measured with its bit set alone, so it holds that bit's own share of the bend,
    and what is left at the code grows with its pairs of set bits."""
    pairs = trim_pairs(code)
    if not pairs:
        raise ValueError(f"trim code {code} has fewer than two bits set")
    values = [offset, figures.get("comparator_offset_zero_v")]
    values += [figures.get(f"comparator_trim_weight_v_{bit}") for bit in range(trim.BITS) if code >> bit & 1]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise ValueError(f"no finite offset and trim weights for code {code}: {values!r}")
    return (values[0] - sum(values[1:])) / pairs


def noise_volts(found):
    """Input-referred rms noise in volts from the printed noise_uv_estimate."""
    microvolts, = ngspice.need(found, "noise_uv_estimate")
    if not microvolts > 0:
        raise ngspice.SimulationError(f"noise estimate is {microvolts:g} uV")
    return microvolts * 1e-6


def measure(header, netlist, folder, vdd, temp=None):
    """Comparator keys of the model's parameter file for the sample and corner of the header.

    temp=None keeps the header's temperature. The offsets come from bisection on the transistor
    comparator (code 0 and each trim bit alone), in the convention of the model: the decision is 1
    while top_p - top_n exceeds the offset. comparator_noise_v is the .noise estimate of the
    comparator_noise deck, not a transient figure."""
    folder = Path(folder)
    found = ngspice.values(trim.run_nudged(lambda edge: offset_deck(header, netlist, vdd, temp, edge),
                                           folder, "comparator_offsets"))
    offsets = {code: trim.offset_of(found, f"code_{code}") for code in PROBE_CODES + [CURVATURE_CODE]}
    figures = trim_figures(offsets)
    figures["comparator_trim_curvature_v"] = trim_curvature(offsets[CURVATURE_CODE], figures)

    found = ngspice.values(ngspice.run(noise_deck(header, netlist, vdd, temp), folder, "comparator_noise"))
    figures["comparator_noise_v"] = noise_volts(found)
    return figures

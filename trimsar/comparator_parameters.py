import math
from pathlib import Path

from benches import comparator as bench
from trimsar import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
NOISE_DECK = ROOT / "benches" / "comparator_noise.sp"

PROBE_CODES = [0] + [1 << bit for bit in range(trim.BITS)]   # code 0, then each trim bit alone


def offset_deck(header, netlist, vdd, temp=None, edge=trim.EDGE):
    """One bisection of the offset at each probe code, in the comparator bench's circuit."""
    middle = f"{vdd / 2:g}"
    control = [".control", "set num_threads=1", "save decision"]
    for code in PROBE_CODES:
        for bit, value in zip(reversed(range(trim.BITS)), trim.bits_of(code)):
            control.append(f"alter vtrim{bit} dc = {value * vdd:g}")
        control += bench.bisection(f"code_{code}", bench.SPAN, vdd)
    control += [".endc", ".end", ""]
    return trim.circuit(header, netlist, vdd, PROBE_CODES[0], (middle, middle), temp, edge) + "\n".join(control)


def noise_deck(header, netlist, vdd, temp=None):
    """The comparator_noise deck with the models, cells and kit buffer that signoff would supply."""
    netlist = Path(netlist)
    title, body = NOISE_DECK.read_text().split("\n", 1)
    lines = [title, f'.include "{Path(header).resolve()}"']
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [f".param vdd={vdd:g}",
              f'.include "{netlist.resolve()}"',
              trim.buffer_cell(netlist.read_text())]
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
    offsets = {code: bench.offset_of(found, f"code_{code}") for code in PROBE_CODES}
    figures = trim_figures(offsets)

    found = ngspice.values(ngspice.run(noise_deck(header, netlist, vdd, temp), folder, "comparator_noise"))
    figures["comparator_noise_v"] = noise_volts(found)
    return figures

import math
import re
from collections import defaultdict
from pathlib import Path

from trimsar import ngspice

ARRAY = "sar_dac"
HELD = "sar_dac_held"             # bottom plates on the rails that the bench's codes give them
TOLERANCE = 1e-3                  # relative, on each top plate
PROBE_HZ = 10e3
TOPS = ("top_p", "top_n")
SUPPLIES = ("vdd", "vss")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(word):
    """Value of a SPICE number such as 2u, 0.15e-6 or 3meg."""
    found = re.fullmatch(rf"({ngspice.NUMBER})(meg|[tgkmunpfa])?", word.strip().lower())
    if not found:
        raise ValueError(f"{word!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2) or ""]


# NETLIST
def joined(netlist_text):
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def definition(netlist_text, name=ARRAY):
    """Ports and body lines of the subcircuit `name`, with continuation lines joined."""
    lines = joined(netlist_text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise ValueError(f"the netlist holds {len(starts)} definitions of {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)\s*\.ends\b", line):
            return lines[starts[0]].split()[2:], body
        if re.match(r"(?i)\s*\.subckt\b", line):
            break
        body.append(line)
    raise ValueError(f"the definition of {name} has no .ends")


def element(line):
    """(name, nets, cell or None, {setting: value}) of an instance or capacitor line, else None."""
    words = line.split()
    if not words or words[0][0] in "*.":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    kind = words[0][0].lower()
    if kind == "x" and plain:
        return words[0], plain[:-1], plain[-1].lower(), settings
    if kind == "c" and len(plain) == 3:
        return words[0], plain[:2], None, settings | {"c": plain[2]}
    raise ValueError(f"unexpected line in {ARRAY}: {line.strip()}")


def flattened(netlist_text, name=ARRAY):
    """Ports and leaf elements of the subcircuit `name`; instances of subcircuits that the netlist
    defines are expanded, and their inner nets take the instance's name as a prefix."""
    ports, body = definition(netlist_text, name)
    defined = {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist_text)}
    leaves = []
    for line in body:
        found = element(line)
        if found is None:
            continue
        instance, nets, cell, settings = found
        if cell is None or cell not in defined or is_device(cell):
            leaves.append(found)
            continue
        inner_ports, inner = flattened(netlist_text, cell)
        if len(inner_ports) != len(nets):
            raise ValueError(f"{instance} gives {len(nets)} nets to {cell}, which has {len(inner_ports)} ports")
        rename = dict(zip(inner_ports, nets))
        for inner_name, inner_nets, inner_cell, inner_settings in inner:
            mapped = [rename.get(net, f"{instance}.{net}") for net in inner_nets]
            leaves.append((f"{instance}.{inner_name}", mapped, inner_cell, inner_settings))
    return ports, leaves


def is_unit(cell):
    return cell == "cap_cmim"


def is_mos(cell):
    return bool(re.search(r"[np]mos", cell or ""))


def is_device(cell):
    return is_unit(cell) or is_mos(cell) or cell == "cparasitic"


def unit_size(instance, settings):
    if set(settings) != {"w", "l"}:
        raise ValueError(f"{instance}: a cap_cmim unit must give w and l alone, not {sorted(settings)}")
    width, length = spice_number(settings["w"]), spice_number(settings["l"])
    if not (width > 0 and length > 0):
        raise ValueError(f"{instance}: cap_cmim of {width:g} by {length:g} m")
    return width, length


def rectangle(area, perimeter):
    """Width and length of the rectangle with this area and perimeter, the width the larger."""
    half = perimeter / 4
    spread = half * half - area
    if not (area > 0 and spread > -1e-9 * half * half):
        raise ValueError(f"no rectangle has an area of {area:g} and a perimeter of {perimeter:g}")
    root = math.sqrt(max(spread, 0.0))
    return half + root, half - root


# REDUCTION
def levels(ports, leaves, codes):
    """Logic level of every net that the codes, the supplies and the conducting devices decide.

    codes holds 'vdd' or '0' for each port between the top plates and the supplies. Each device
    with a decided gate that conducts (NMOS high, PMOS low) passes a level from one side to the other."""
    inputs = [port for port in ports if port not in TOPS + SUPPLIES]
    if len(codes) != len(inputs):
        raise ValueError(f"{len(codes)} codes for the {len(inputs)} inputs of {ARRAY}")
    level = {"vdd": 1, "vss": 0}
    for port, code in zip(inputs, codes):
        if code not in ("vdd", "0"):
            raise ValueError(f"code {code!r} of {port} is neither vdd nor 0")
        level[port] = int(code == "vdd")
    devices = []
    for instance, nets, cell, _ in leaves:
        if cell is None or is_unit(cell) or cell == "cparasitic":
            continue
        if len(nets) != 4 or not is_mos(cell):
            raise ValueError(f"{instance}: {cell} is neither a MOS device nor a cap_cmim unit")
        devices.append((instance, nets, int("nmos" in cell)))
    changed = True
    while changed:
        changed = False
        for instance, (drain, gate, source, _), on_level in devices:
            if level.get(gate) != on_level:
                continue
            for one, other in ((drain, source), (source, drain)):
                if one in level and other not in level:
                    level[other] = level[one]
                    changed = True
                elif one in level and level[other] != level[one]:
                    raise ValueError(f"{instance} joins {one} and {other}, which sit on opposite rails")
    return level


def held(netlist_text, codes):
    """The sar_dac array as capacitors from each top plate to the rail that its bottom plates sit on.

    codes are the bench's levels on the array's inputs, which hold every bottom plate. The units
    between a top plate and a rail merge into one cap_cmim with their summed area and perimeter, so
    the kit's area and edge terms give the same capacitance at every cap corner. Each top plate's
    extracted wiring to a rail is summed into one capacitor, the wiring between the top plates is
    kept, and the drivers, which carry no signal here, are left out. Every net that the wiring or a
    unit joins to a top plate must sit on a rail.

    The merged capacitors draw no mismatch (mm_ok=0): the load's own mismatch moves no comparator
    figure, and one draw for a whole group would not be the array's."""
    ports, leaves = flattened(netlist_text)
    missing = [net for net in TOPS + SUPPLIES if net not in ports]
    if missing:
        raise ValueError(f"{ARRAY} has no port {', '.join(missing)}")
    level = levels(ports, leaves, codes)
    rail = {1: "vdd", 0: "vss"}

    def placed(instance, net):
        if net in TOPS:
            return net
        if net not in level:
            raise ValueError(f"{instance} joins a top plate to {net}, which sits on no rail")
        return rail[level[net]]

    groups = defaultdict(lambda: [0.0, 0.0, 0])
    wiring = {None: defaultdict(float), "cparasitic": defaultdict(float)}
    for instance, nets, cell, settings in leaves:
        if cell not in wiring and not is_unit(cell) or not any(net in TOPS for net in nets):
            continue
        ends = tuple(placed(instance, net) for net in nets)
        if len(ends) != 2:
            raise ValueError(f"{instance}: a capacitor has two nets")
        if ends[0] == ends[1]:
            continue
        if is_unit(cell):
            width, length = unit_size(instance, settings)
            group = groups[ends]
            group[0] += width * length
            group[1] += 2 * (width + length)
            group[2] += 1
        elif set(settings) != {"c"}:
            raise ValueError(f"{instance}: a wiring capacitor takes its value alone")
        else:
            wiring[cell][tuple(sorted(ends))] += spice_number(settings["c"])
    if not groups:
        raise ValueError(f"{ARRAY} holds no cap_cmim units on its top plates")
    lines = [f".subckt {HELD} {' '.join(TOPS + SUPPLIES)}"]
    for index, ((plus, minus), (area, perimeter, units)) in enumerate(sorted(groups.items())):
        width, length = rectangle(area, perimeter)
        lines += [f"* {units} unit{'s' if units != 1 else ''}",
                  f"xunits{index} {plus} {minus} cap_cmim w={width:.9g} l={length:.9g} mm_ok=0"]
    lines.append("* wiring")
    for index, ((one, other), farads) in enumerate(sorted(wiring[None].items())):
        lines.append(f"cwiring{index} {one} {other} {farads:.9g}")
    for index, ((one, other), farads) in enumerate(sorted(wiring["cparasitic"].items())):
        lines.append(f"xwiring{index} {one} {other} cparasitic c={farads:.9g}")
    lines.append(f".ends {HELD}")
    return "\n".join(lines) + "\n"


# CAPACITANCE CHECK
def check_deck(header, netlist, vdd, codes):
    """Capacitance of each top plate of the netlist's array and of its reduction, at PROBE_HZ.

    The array takes the bottom-plate codes, and the top plates of both are driven from VDD/2, one
    side at a time while the other is held there."""
    header, netlist = Path(header), Path(netlist)
    text = netlist.read_text()
    middle = f"{vdd / 2:g}"
    lines = ["* sar_dac against its reduction",
             f'.include "{header.resolve()}"',
             f'.include "{netlist.resolve()}"',
             held(text, codes),
             f"vdd vdd 0 {vdd:g}"]
    arrays = {"full": f"{' '.join(codes)} vdd 0 {ARRAY}", "held": f"vdd 0 {HELD}"}
    for array, tail in arrays.items():
        lines += [f"v{array}_p {array}_p 0 dc {middle} ac 1",
                  f"v{array}_n {array}_n 0 dc {middle} ac 0",
                  f"x{array} {array}_p {array}_n {tail}"]
    control = [".control", "set num_threads=1"]
    for driven in "pn":
        if driven == "n":
            control += [f"alter v{array}_{side} acmag = {int(side == 'n')}" for array in arrays for side in "pn"]
        control.append(f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")
        for array in arrays:
            control += [f"let {array}_{driven}_ff = -imag(i(v{array}_{driven})) / (2 * pi * {PROBE_HZ:g}) * 1e15",
                        f"echo {array}_{driven}_ff = $&{array}_{driven}_ff"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def mismatch(found):
    """Worst relative difference of the reduction from the full array, over both top plates."""
    worst = 0.0
    for side in "pn":
        full, reduced = ngspice.need(found, f"full_{side}_ff", f"held_{side}_ff")
        if not (full > 0 and reduced > 0):
            raise ngspice.SimulationError(f"top plate {side} reads {full:g} fF in the array and {reduced:g} fF held")
        worst = max(worst, abs(reduced - full) / full)
    return worst


def check(header, netlist, folder, vdd, codes):
    """Relative capacitance error of the reduction; SimulationError beyond TOLERANCE."""
    found = ngspice.values(ngspice.run(check_deck(header, netlist, vdd, codes), folder, "array_load"))
    error = mismatch(found)
    if error > TOLERANCE:
        raise ngspice.SimulationError(f"the held array is {error * 100:.3f}% off the extracted array's "
                                      f"top-plate capacitance, against {TOLERANCE * 100:g}%")
    return error

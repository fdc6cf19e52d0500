"""Worst voltage across any two terminals of every MOS device in a subcircuit, from saved waveforms."""

import re
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
GROUND = {"0", "gnd", "vss"}


class StressError(ValueError):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices(netlist_text, subcircuit):
    """(ports, [(name, [d, g, s, b])]) of the MOS devices of a subcircuit in a SPICE netlist."""
    ports, found, inside = None, [], False
    for line in _logical_lines(netlist_text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head.startswith(".ends") and inside:
            inside = False
        elif inside and head[0] in "xm":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and MOS.match(nodes[4]):
                found.append((words[0], nodes[:4]))
    if ports is None:
        raise StressError(f"no .subckt {subcircuit} in the netlist")
    if not found:
        raise StressError(f"{subcircuit} holds no MOS device")
    return ports, found


def instances(deck_text, subcircuit):
    """{instance name: [nodes]} of the deck's instances of a subcircuit."""
    found = {}
    for line in _logical_lines(deck_text):
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and nodes and nodes[-1].lower() == subcircuit.lower():
            found[words[0].lower()] = [node.lower() for node in nodes[:-1]]
    if not found:
        raise StressError(f"the deck has no instance of {subcircuit}")
    return found


def read_waveforms(path):
    """{node name: [values]}, time included, of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise StressError(f"{path} holds no waveform")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in re.findall(r"\S+\([^)]*\)|\S+", lines[0])]
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise StressError(f"{path}:{number} is not a row of numbers") from None
        if len(values) != len(names):
            raise StressError(f"{path}:{number} has {len(values)} columns for {len(names)} names")
        rows.append(values)
    columns = list(zip(*rows))
    return {name: list(column) for name, column in zip(names, columns)}


def worst_span(waveforms, ports, mos, instance, connections, ground="0"):
    """(largest span in volts, device, time index) over all devices of one instance."""
    if len(connections) != len(ports):
        raise StressError(f"{instance} has {len(connections)} nodes for {len(ports)} ports")
    mapped = {port.lower(): node for port, node in zip(ports, connections)}
    steps = len(next(iter(waveforms.values())))

    def wave(node):
        node = mapped.get(node.lower(), f"{instance}.{node}".lower())
        if node in GROUND or node == ground:
            return [0.0] * steps
        if node not in waveforms:
            raise StressError(f"no waveform of {node} was saved")
        return waveforms[node]

    worst = (-1.0, "", 0)
    for name, terminals in mos:
        waves = [wave(node) for node in terminals]
        for index, levels in enumerate(zip(*waves)):
            span = max(levels) - min(levels)
            if span > worst[0]:
                worst = (span, f"{instance}.{name}", index)
    return worst

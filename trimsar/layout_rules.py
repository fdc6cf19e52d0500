import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
NBULAY_BLOCK = (32, 21)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
Spacing = namedtuple("Spacing", "rule layer width run space")  # um, beside a line wider than width over a run

SPACING = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [
        Spacing(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        Spacing(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
SPACING.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0  # um, from any part of N+Activ in PWell to a substrate tie
CIRCLE_POINTS = 256  # the reach polygon is inscribed in the circle, so it falls short by 1.5 nm at most

Violation = namedtuple("Violation", "rule layer x y value limit")  # um
Summary = namedtuple("Summary", "rule layer violations note")


class LayoutError(ValueError):
    pass


def read_top(path):
    """(layout, top cell) of a GDS file that holds exactly one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})") from None
    if header != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a readable GDS (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutError(f"{path}: {len(tops)} top cells ({names})")
    return layout, tops[0]


def shapes(layout, cell, layer):
    """Merged, flattened polygons of one layer/datatype, empty where the layer is absent."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    iterator = cell.begin_shapes_rec(index)
    iterator.shape_flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    return db.Region(iterator).merged()


def dbu_of(layout, value, what):
    """A length in um as a whole number of database units."""
    units = value / layout.dbu
    if abs(units - round(units)) > 1e-6:
        raise LayoutError(f"{what} of {value} um is not a whole number of {layout.dbu} um database units")
    return round(units)


# WIDE-METAL SPACING
def spacing_violations(layout, cell, spacing):
    metal = shapes(layout, cell, METALS[spacing.layer])
    if metal.is_empty():
        return [], f"nothing to measure, the cell holds no {spacing.layer}"

    # Opening by half the width keeps exactly the parts wider than the width.
    half = dbu_of(layout, spacing.width / 2, "half the width")
    wide = metal.sized(-half).sized(half)
    if spacing.layer == "TopMetal2":
        wide -= shapes(layout, cell, IND)
    if wide.is_empty():
        return [], f"nothing to measure, no {spacing.layer} line is wider than {spacing.width:g} um"

    # Shielding is off because the coincident edges of the whole metal would hide every wide edge, and no
    # legal line fits inside these spaces. The run must exceed its value, hence the extra database unit.
    pairs = wide.separation_check(
        metal,
        dbu_of(layout, spacing.space, "the space"),
        metrics=db.Metrics.Projection,
        min_projection=dbu_of(layout, spacing.run, "the run") + 1,
        shielded=False,
    )

    # Two wide lines report their space once from each side
    seen, found = set(), []
    for pair in pairs.each():
        key = tuple(sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))
                           for edge in (pair.first, pair.second)))
        if key in seen:
            continue
        seen.add(key)
        centre = pair.bbox().center()
        found.append(Violation(spacing.rule, spacing.layer, centre.x * layout.dbu, centre.y * layout.dbu,
                               pair.distance() * layout.dbu, spacing.space))
    return sorted(found, key=lambda item: (item.value, item.x, item.y)), ""


# LATCH-UP TIE DISTANCE
def circle(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def farthest_vertex(piece, ties, layout_box):
    """(point, distance in dbu) of the polygon's vertex farthest from its nearest tie, None without a tie.

    Between two ties the farthest point can lie inside the polygon, so the distance reported can fall
    short of it. The violation itself comes from the regions and does not depend on this figure.
    """
    points = list(piece.each_point_hull())
    reach = max(layout_box.width(), layout_box.height(), 1)
    window = max(piece.bbox().width(), piece.bbox().height(), 1)
    while True:
        near = ties.interacting(db.Region(piece.bbox().enlarged(window, window)))
        edges = [edge for polygon in near.each() for edge in polygon.each_edge()]
        if edges:
            distances = [min(edge.euclidian_distance(point) for edge in edges) for point in points]
            worst = max(range(len(points)), key=lambda index: distances[index])
            if distances[worst] <= window or window >= reach:
                return points[worst], distances[worst]
        elif window >= reach:
            return points[0], None
        window *= 2


def latchup_violations(layout, cell):
    region = {name: shapes(layout, cell, layer) for name, layer in [
        ("activ", ACTIV), ("nsd", NSD), ("nsd_block", NSD_BLOCK), ("psd", PSD), ("nwell", NWELL),
        ("nbulay", NBULAY), ("nbulay_block", NBULAY_BLOCK), ("pwell", PWELL), ("pwell_block", PWELL_BLOCK)]}

    # Derived layers of the layout rules
    box = cell.bbox()
    pwell = db.Region(box) - region["nwell"] - region["pwell_block"] + region["pwell"]
    nplus = region["activ"] - region["psd"] - region["nsd_block"] + (region["activ"] & region["nsd"])
    nplus &= pwell
    ties = region["activ"] & region["psd"] & pwell
    if nplus.is_empty():
        return [], "nothing to measure, the cell holds no N+Activ in PWell"

    # A PWell ringed by NWell over nBuLay is isolated from the substrate, so only its own ties count there.
    buried = region["nbulay"] - region["nbulay_block"]
    isolated = (region["nwell"].holes() - region["nwell"]).inside(buried) & pwell
    wells = [pwell - isolated] + [db.Region(polygon) for polygon in isolated.each()]

    limit = dbu_of(layout, LATCHUP_DISTANCE, "the tie distance")
    reach = circle(limit)
    found = []
    for well in wells:
        well_ties = ties & well
        uncovered = (nplus & well) - well_ties.minkowski_sum(reach)
        for piece in uncovered.each():
            point, distance = farthest_vertex(piece, well_ties, box)
            value = None if distance is None else distance * layout.dbu
            found.append(Violation(LATCHUP_RULE, "Activ", point.x * layout.dbu, point.y * layout.dbu,
                                   value, LATCHUP_DISTANCE))
    return sorted(found, key=lambda item: math.inf if item.value is None else item.value, reverse=True), ""


# REPORT
def check(path):
    """(violations, summaries) of one GDS file."""
    layout, cell = read_top(path)
    violations, summaries = [], []
    measured = [latchup_violations(layout, cell)]
    measured += [spacing_violations(layout, cell, spacing) for spacing in SPACING]
    names = [(LATCHUP_RULE, "Activ")] + [(spacing.rule, spacing.layer) for spacing in SPACING]
    for (rule, layer), (found, note) in zip(names, measured):
        violations += found
        summaries.append(Summary(rule, layer, found, note))
    return cell.name, violations, summaries


def describe(violation):
    where = f"({violation.x:.3f}, {violation.y:.3f}) um"
    if violation.rule == LATCHUP_RULE:
        if violation.value is None:
            measured = "no substrate tie in its well"
        else:
            measured = f"{violation.value:.3f} um from a tie"
        return f"{violation.rule} {violation.layer} at {where}: {measured}, at most {violation.limit:g} um"
    measured = f"space {violation.value:.3f} um"
    return f"{violation.rule} {violation.layer} at {where}: {measured}, at least {violation.limit:g} um"


def summarise(summary):
    head = f"summary {summary.rule} {summary.layer}:"
    if summary.note:
        return f"{head} {summary.note}"
    count = len(summary.violations)
    if not count:
        return f"{head} 0 violations"
    worst = summary.violations[0]
    counted = f"{head} {count} violation{'s' * (count > 1)}"
    if worst.rule == LATCHUP_RULE:
        value = "no tie" if worst.value is None else f"{worst.value:.3f} um"
        return f"{counted}, worst {value} against at most {worst.limit:g} um"
    return f"{counted}, worst space {worst.value:.3f} um against at least {worst.limit:g} um"


def main(arguments):
    if not arguments:
        print("usage: python3 -m trimsar.layout_rules FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = errors = 0
    for path in arguments:
        try:
            name, violations, summaries = check(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1
            continue
        print(f"{path}: top cell {name}")
        for violation in violations:
            print(describe(violation))
        for summary in summaries:
            print(summarise(summary))
        failed += bool(violations)
    print(f"layout rules: {len(arguments)} file(s), {failed} with violations, {errors} not measured")
    return 2 if errors else 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

from collections import namedtuple

import klayout.db as db

GENERATOR = "tests/cases/layout_rule_cases.py"  # written into the GDS library name

# Typed in apart from the rule script's own table, so a wrong layer number there fails a case
LAYERS = {
    "Activ": (1, 0),
    "nSDBlock": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWellBlock": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Boxes are in um, and each expected violation is (rule, layer, value, x, y) with None where not checked.
Case = namedtuple("Case", "boxes expected dbu")


def write(path, boxes, dbu=0.001, cells=("rule_case",)):
    layout = db.Layout()
    layout.dbu = dbu
    for name in cells:
        cell = layout.create_cell(name)
        for layer, *corners in boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
    options = db.SaveLayoutOptions()
    options.libname = GENERATOR
    layout.write(str(path), options)
    return path


def write_case(path, case):
    return write(path, case.boxes, case.dbu)


def write_placed(path):
    """Two placements of one 0.40 um Metal2 line, the second mirrored, 0.23 um apart in the top cell."""
    layout = db.Layout()
    line = layout.create_cell("line")
    line.shapes(layout.layer(*LAYERS["Metal2"])).insert(db.DBox(0.0, 0.0, 5.5, 0.4))
    top = layout.create_cell("placed")
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(0.0, 0.0)))
    top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DTrans.M0, 0.0, 1.03)))
    options = db.SaveLayoutOptions()
    options.libname = GENERATOR
    layout.write(str(path), options)
    return path


# WIDE-METAL SPACING
def wide_line(layer, width, space, run, neighbour, origin=(3.0, 5.0), margin=2.0):
    """A line of the given width with a narrower neighbour above it over the run, and the marker centre."""
    x, y = origin
    boxes = [
        (layer, x, y, x + run + 2 * margin, y + width),
        (layer, x + margin, y + width + space, x + margin + run, y + width + space + neighbour),
    ]
    return boxes, (x + margin + run / 2, y + width + space / 2)


def spacing_case(rule, layer, width, space, run, neighbour, fails, dbu=0.001):
    boxes, (x, y) = wide_line(layer, width, space, run, neighbour)
    return Case(boxes, [(rule, layer, space, x, y)] if fails else [], dbu)


def wide_section(length, fails):
    """A 0.2 um Metal2 line, wide for only part of its length, beside a neighbour along all of it."""
    boxes = [
        ("Metal2", 0.0, 0.0, 6.0, 0.2),
        ("Metal2", 2.0, 0.0, 2.0 + length, 0.5),
        ("Metal2", 0.0, 0.73, 6.0, 0.93),
    ]
    return Case(boxes, [("M2.e", "Metal2", 0.23, 2.0 + length / 2, 0.615)] if fails else [], 0.001)


NARROW_CASES = [  # name, width and space beside the limits, run, fails
    ("space_below", 0.01, -0.01, 1.5, True),
    ("space_at_limit", 0.01, 0.0, 1.5, False),
    ("space_above", 0.01, 0.01, 1.5, False),
    ("width_below", -0.01, -0.01, 1.5, False),
    ("width_at_limit", 0.0, -0.01, 1.5, False),
    ("run_below", 0.01, -0.01, 0.9, False),
    ("run_at_limit", 0.01, -0.01, 1.0, False),
    ("run_above", 0.01, -0.01, 1.1, True),
]
WIDE_CASES = [  # name, width, space, run, fails
    ("space_below", 10.1, 0.5, 12.0, True),
    ("space_above", 10.1, 0.7, 12.0, False),
    ("width_below", 9.9, 0.5, 12.0, False),
    ("run_below", 10.1, 0.5, 9.9, False),
    ("run_above", 10.1, 0.5, 10.1, True),
]

CASES = {}
for number in range(1, 6):
    layer, rule = f"Metal{number}", f"M{number}"
    wide, space = (0.3, 0.22) if number == 1 else (0.39, 0.24)
    for name, width_step, space_step, run, fails in NARROW_CASES:
        CASES[f"{rule}.e_{name}"] = spacing_case(
            f"{rule}.e", layer, wide + width_step, space + space_step, run, 0.2, fails)
    for name, width, wide_space, run, fails in WIDE_CASES:
        CASES[f"{rule}.f_{name}"] = spacing_case(f"{rule}.f", layer, width, wide_space, run, 1.0, fails)

TOP_CASES = [  # name, width, space, run, fails
    ("space_below", 5.1, 4.9, 60.0, True),
    ("space_above", 5.1, 5.1, 60.0, False),
    ("width_below", 4.9, 4.9, 60.0, False),
    ("run_below", 5.1, 4.9, 49.0, False),
    ("run_above", 5.1, 4.9, 51.0, True),
]
for name, width, space, run, fails in TOP_CASES:
    CASES[f"TM2.bR_{name}"] = spacing_case("TM2.bR", "TopMetal2", width, space, run, 2.0, fails)

NOTCH = [("Metal2", 0.0, 0.0, 0.5, 3.0), ("Metal2", 0.73, 0.0, 1.23, 3.0), ("Metal2", 0.0, 0.0, 1.23, 0.5)]
INDUCTOR = [("IND", 0.0, 0.0, 70.0, 20.0)]

CASES.update({
    "TM2.bR_inside_inductor": Case(CASES["TM2.bR_space_below"].boxes + INDUCTOR, [], 0.001),
    "M2.e_half_nanometre_unit": spacing_case("M2.e", "Metal2", 0.40, 0.23, 1.5, 0.2, True, dbu=0.0005),
    "M2.e_two_wide_lines": spacing_case("M2.e", "Metal2", 0.40, 0.23, 1.5, 0.5, True),
    "M2.e_wide_section_short": wide_section(0.9, False),
    "M2.e_wide_section_long": wide_section(1.1, True),
    "M2.e_notch": Case(NOTCH, [("M2.e", "Metal2", 0.23, 0.615, 1.75)], 0.001),
    "M2.e_line_end": Case([("Metal2", 0.0, 0.0, 4.0, 0.5), ("Metal2", 1.0, 0.73, 1.2, 3.0)], [], 0.001),
    "M2.e_corner_to_corner": Case([("Metal2", 0.0, 0.0, 4.0, 0.5), ("Metal2", 4.1, 0.6, 8.0, 1.1)], [], 0.001),
    "M1.e_metal2_space_on_metal1": spacing_case("M1.e", "Metal1", 0.40, 0.23, 1.5, 0.2, False),
    "M2.e_metal1_space_on_metal2": spacing_case("M2.e", "Metal2", 0.35, 0.21, 1.5, 0.2, False),
})


# LATCH-UP TIE DISTANCE
TIE = [("Activ", 0.0, 0.0, 1.0, 1.0), ("pSD", -0.2, -0.2, 1.2, 1.2)]


def beside(distance, fails):
    """N+Activ to the right of the tie, its far edge the given distance from the tie."""
    boxes = TIE + [("Activ", 5.0, 0.0, 1.0 + distance, 1.0)]
    return Case(boxes, [("LU.b", "Activ", distance, 1.0 + distance, None)] if fails else [], 0.001)


def diagonal(offset, fails):
    """N+Activ up and to the right of the tie, its far corner offset in x and in y from the tie's corner."""
    boxes = TIE + [("Activ", 10.0, 10.0, 1.0 + offset, 1.0 + offset)]
    distance = offset * 2 ** 0.5
    return Case(boxes, [("LU.b", "Activ", distance, 1.0 + offset, 1.0 + offset)] if fails else [], 0.001)


def isolated(tie_inside):
    """N+Activ in a PWell ringed by NWell over nBuLay, with a tie inside the ring or just outside it."""
    ring = [
        ("NWell", 0.0, 0.0, 30.0, 3.0),
        ("NWell", 0.0, 27.0, 30.0, 30.0),
        ("NWell", 0.0, 0.0, 3.0, 30.0),
        ("NWell", 27.0, 0.0, 30.0, 30.0),
        ("nBuLay", 0.0, 0.0, 30.0, 30.0),
    ]
    x, y = (14.0, 10.0) if tie_inside else (-6.0, 10.0)
    tie = [("Activ", x, y, x + 1.0, y + 1.0), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    boxes = ring + [("Activ", 10.0, 10.0, 12.0, 12.0)] + tie
    return Case(boxes, [] if tie_inside else [("LU.b", "Activ", None, None, None)], 0.001)


def far_nplus_under(layer):
    """N+Activ 24 to 34 um from the tie, under a layer that takes it out of N+Activ in PWell."""
    return Case(TIE + [(layer, 20.0, -5.0, 40.0, 6.0), ("Activ", 25.0, 0.0, 35.0, 1.0)], [], 0.001)


NWELL_TIE = [("NWell", -2.0, -2.0, 3.0, 3.0), ("Activ", 0.0, 0.0, 1.0, 1.0), ("pSD", -0.2, -0.2, 1.2, 1.2)]

CASES.update({
    "LU.b_beside_below": beside(19.9, False),
    "LU.b_beside_at_limit": beside(20.0, False),
    "LU.b_beside_above": beside(20.1, True),
    "LU.b_diagonal_below": diagonal(14.07, False),
    "LU.b_diagonal_above": diagonal(14.22, True),
    "LU.b_half_nanometre_unit": beside(20.1, True)._replace(dbu=0.0005),
    "LU.b_long_strip": Case(TIE + [("Activ", 2.0, 0.0, 31.0, 1.0)], [("LU.b", "Activ", 30.0, 31.0, None)], 0.001),
    "LU.b_inside_nwell": far_nplus_under("NWell"),
    "LU.b_under_pwell_block": far_nplus_under("PWellBlock"),
    "LU.b_nsd_block_is_no_nplus": far_nplus_under("nSDBlock"),
    "LU.b_pplus_in_nwell_is_no_tie": Case(
        NWELL_TIE + [("Activ", 6.0, 0.0, 8.0, 1.0)], [("LU.b", "Activ", None, None, None)], 0.001),
    "LU.b_isolated_tie_inside": isolated(True),
    "LU.b_isolated_tie_outside": isolated(False),
})

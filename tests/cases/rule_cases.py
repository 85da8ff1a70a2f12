"""Small known-answer layouts for layout/rules.py, written at test time with klayout.db.

Units are um. Layer numbers are typed out here from the kit's layer table, not read from its files, so that a
script reading the wrong row of the map (pin or fill instead of drawing) fails these cases.
"""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# a line of the layer's minimum width, for the narrow side of a pair
NARROW = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20, "TopMetal2": 2.0}


def write(path, shapes, top="bistune"):
    """shapes: (layer name, (left, bottom, right, top)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(box):
    return [("Activ", box), ("pSD", box)]


def lu_straight(path, far):
    """N+ strip beside a 2 um tie: its near end 2 um away, its far end `far` away along x."""
    return write(path, tie((0, 0, 2, 2)) + [("Activ", (4, 0, 2 + far, 2))])


def lu_diagonal(path, dx, dy):
    """N+ box whose far corner lies (dx, dy) from the tie's corner; nearest points 1.41 um away."""
    return write(path, tie((0, 0, 2, 2)) + [("Activ", (3, 3, 2 + dx, 2 + dy))])


def lu_between(path, gap):
    """N+ strip between two ties `gap` apart: its farthest point is midway, on an edge, at gap / 2."""
    return write(path, tie((0, 0, 2, 2)) + tie((2 + gap, 0, 4 + gap, 2)) + [("Activ", (2.5, 0, 1.5 + gap, 2))])


def lu_tie_in_nwell(path):
    """N+ 10 um from a P+ area that sits in an NWell, which is no substrate tie."""
    return write(path, tie((0, 0, 2, 2)) + [("NWell", (-1, -1, 3, 3)), ("Activ", (12, 0, 14, 2))])


def lu_nplus_in_nwell(path):
    """N+ inside an NWell (a well tie), 50 um from the only substrate tie: not judged by LU.b."""
    return write(path, tie((0, 0, 2, 2)) + [("NWell", (49, -1, 55, 3)), ("Activ", (52, 0, 54, 2))])


def lu_nplus_in_pwell_block(path):
    """N+ 50 um from the tie but under PWell:block, so not in a PWell: not judged by LU.b."""
    return write(path, tie((0, 0, 2, 2)) + [("PWell.block", (49, -1, 55, 3)), ("Activ", (52, 0, 54, 2))])


def lu_no_tie(path):
    return write(path, [("Activ", (0, 0, 2, 2))])


def pair(path, layer, width, space, run, other=None, inductor=False):
    """A line of `width` and, `space` to its right, a parallel line of width `other` (the layer's
    minimum by default) whose run along the first is `run`; the first line overhangs it by 2 um each end."""
    other = NARROW[layer] if other is None else other
    shapes = [(layer, (0, 0, width, run + 4)), (layer, (width + space, 2, width + space + other, 2 + run))]
    if inductor:
        shapes.append(("IND", (-1, -1, width + 0.5 * space, run + 5)))
    return write(path, shapes)


def end_on(path, layer, width, space, length):
    """A narrow line ending `space` short of a wide line's side: a run of only the narrow line's width."""
    other = NARROW[layer]
    return write(path, [(layer, (0, 0, width, length)),
                        (layer, (width + space, length / 2, width + space + length, length / 2 + other))])


def notch(path, layer, width, space, run):
    """A U of two arms of `width` joined at the bottom, the arms `space` apart over `run`."""
    right = 2 * width + space
    return write(path, [(layer, (0, 0, right, width)), (layer, (0, 0, width, width + run)),
                        (layer, (width + space, 0, right, width + run))])


def pin_only(path, width, space, run):
    """A wide pair drawn on Metal1's pin layer only: the rule reads the drawing layer."""
    return write(path, [("Metal1.pin", (0, 0, width, run + 4)),
                        ("Metal1.pin", (width + space, 2, width + space + width, 2 + run))])

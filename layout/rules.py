"""Measures two groups of the kit's layout rules on a GDS, independently of the kit's DRC deck.

    python3 layout/rules.py build/bistune.gds [--top bistune] [--map PATH] [--lyp PATH]

Exit 0 and one line per rule when clean; exit 1 and one line per violation (rule, layer, location, measured
value) otherwise; exit 2 with a message when the GDS, its top cell, the layer map or a layer name is missing.

Where the rules are read:
  the kit's document "SG13G2 Layout Rules", sections 4.2 Special Layer Configuration,
      5.16 Metal1 (M1.e, M1.f), 5.17 Metal(n) (Mn.e, Mn.f), 5.25 TopMetal2 (TM2.bR and its Note 1),
      7.2.2 Additional Rules for Substrate and NWell Ties (LU.b);
  under $PDK_ROOT/ihp-sg13g2, the kit's KLayout DRC deck (libs.tech/klayout/tech/drc): its common derivations (ihp-sg13g2.drc), the
      tables "5.16 Metal1", "5.17 Metaln", "5.25 TopMetal2" and "7.2 Latch-up", and the rule values in
      rule_decks/sg13g2_tech_default.json;
  layer numbers: the stream map libs.tech/klayout/tech/sg13g2.map names only the routing layers (Metal1 to
      TopMetal2, the vias and the die area), so the metals are read from it; the front-end layers and IND
      are read from the kit's layer properties libs.tech/klayout/tech/sg13g2.lyp ("Activ.drawing" = 1/0).

LU.b  "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie: 20.00 um."
  N+ area = Activ not (pSD or nSD:block), inside PWell; PWell = not (NWell or PWell:block); substrate tie =
  Activ and pSD, inside PWell. These are the deck's derivations; the document's PWell also adds PWell:drawing
  and its nSD adds nSD:drawing (valid only for rhigh), which the deck leaves out and so does this script.
  Here every point of an N+ area must lie within 20 um (Euclidean) of a tie: the ties are grown by a disc of
  radius 20 um + 2 nm (a polygon on the 1 nm grid whose facets and rounding stay within those 2 nm), and any
  N+ left uncovered is a violation. The farthest distance is then found by bisection to 1 nm on the radius
  and reported where the last uncovered part lay. The deck instead flags only an N+ area that touches no part
  of the grown ties, so it passes an area with one end near a tie and the other far away; it grows the ties
  in 0.5 um steps with octagon corners.
Wide-line spacing (edges facing each other, Euclidean distance, on the drawing layers only, not fill or pin):
  M1.e   Metal1: 0.22 um beside a line wider than 0.30 um over a parallel run of more than 1.0 um
  Mn.e   Metal2..Metal5: 0.24 um beside a line wider than 0.39 um, run more than 1.0 um
  M1.f, Mn.f  Metal1..Metal5: 0.60 um beside a line wider than 10.0 um, run more than 10.0 um
  TM2.bR TopMetal2: 5.00 um beside a line wider than 5.0 um, run more than 50.0 um, not within IND
  As the deck does: the wide part of a layer is the layer opened by half the width (shrunk, then grown back),
  which keeps exactly the parts strictly wider than the limit; the run is the projection of one whole facing
  edge onto the other and must be at least the limit + 1 nm, i.e. strictly longer on the 1 nm grid; a space
  is measured from every edge of the layer to the edges of its wide part. Unlike the deck, the measurement is
  not shielded: in the deck's shielded check a wide line's own edges shield it from a second wide line, so
  it misses two wide lines (or the arms of a wide U) facing each other and flags only wide beside narrow.
  The price is that a line is also measured through a nearer line between it and the wide line. TM2.bR is
  a recommended rule ("R"); the deck runs it unless switched off (--no_recommended); here it always runs.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
LU_B_UM = 20.0
DISC_SLACK_NM = 2  # covers the disc's facets (0.5 nm) and its snapping to the grid (0.7 nm)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
# rule, layers, line wider than (um), parallel run longer than (um), minimum space (um)
SPACING = [
    ("M1.e", ["Metal1"], 0.30, 1.0, 0.22),
    ("Mn.e", METALS[1:], 0.39, 1.0, 0.24),
    ("Mn.f", METALS, 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.00),
]
FRONT = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "IND.drawing"]


class RuleError(Exception):
    """The input cannot be checked: missing file, cell or layer name."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise RuleError(f"cannot read {what} {path}: {err}") from err


def read_map(path):
    """Drawing layer of each routing layer in a stream map: the row whose types include NET."""
    layers = {}
    for line in read_text(path, "layer map").splitlines():
        fields = line.split()
        if len(fields) == 4 and not line.startswith("#") and fields[2].isdigit() and fields[3].isdigit():
            if "NET" in fields[1].split(","):
                layers[fields[0]] = (int(fields[2]), int(fields[3]))
    if not layers:
        raise RuleError(f"layer map {path} names no drawing layer (not a stream map?)")
    return layers


def read_lyp(path):
    """Layer numbers by name ("Activ.drawing") from a KLayout layer-properties file."""
    text = read_text(path, "layer properties")
    pairs = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    if not pairs:
        raise RuleError(f"layer properties {path} name no layer (not a .lyp file?)")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in pairs}


def named(table, name, path):
    if name not in table:
        raise RuleError(f"{path} does not name layer {name}")
    return table[name]


def load(gds, top_name):
    if not Path(gds).is_file():
        raise RuleError(f"GDS {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise RuleError(f"cannot read GDS {gds}: {err}") from err
    top = layout.cell(top_name)
    if top is None:
        cells = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise RuleError(f"GDS {gds} has no cell {top_name} (top cells: {cells})")
    return layout, top


def um(dbu_value, layout):
    return dbu_value * layout.dbu


def where(point, layout):
    return f"({um(point.x, layout):.3f}, {um(point.y, layout):.3f})"


def disc(radius):
    """Regular polygon with its vertices on the circle, one on each axis, facets within 0.5 nm of the circle."""
    n = 4 * max(4, math.ceil(math.pi / math.acos(1 - 0.5 / max(radius, 1)) / 4))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / n)),
                                round(radius * math.sin(2 * math.pi * k / n))) for k in range(n)])


def uncovered(target, ties, radius):
    """What of target lies farther than radius from every tie: ties grown by a disc, as the union of
    the ties, a strip of half-width radius along each of their edges and a disc on each vertex."""
    near = ties & db.Region(target.bbox().enlarged(radius + 1))
    grown = near + near.edges().extended(0, 0, radius, radius, False)
    circle = disc(radius)
    for polygon in near.each():
        corners = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            corners += list(polygon.each_point_hole(hole))
        for corner in corners:
            grown.insert(circle.moved(corner.x, corner.y))
    return target - grown


def farthest(target, ties, limit):
    """Smallest radius (dbu) about the ties that covers target, and where the last uncovered part lay."""
    lo, hi = 0, limit
    rest = uncovered(target, ties, lo)
    if rest.is_empty():
        return 0, target.bbox().center()
    while not uncovered(target, ties, hi).is_empty():
        if hi > 4 * (target.bbox() + ties.bbox()).perimeter():
            return None, target.bbox().center()
        lo, hi = hi, 2 * hi
    while hi - lo > 1:
        mid = (lo + hi) // 2
        left = uncovered(target, ties, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, rest = mid, left
    return hi, rest.bbox().center()


def check_lu_b(layout, region):
    outside = region("NWell.drawing") + region("PWell.block")
    nplus = (region("Activ.drawing") - region("pSD.drawing") - region("nSD.block") - outside).merged()
    ties = ((region("Activ.drawing") & region("pSD.drawing")) - outside).merged()
    limit = round(LU_B_UM / layout.dbu)
    if nplus.is_empty():
        return [], "LU.b: no N+ area outside NWell, nothing to check"
    bad = nplus.interacting(uncovered(nplus, ties, limit + DISC_SLACK_NM))
    problems = []
    for polygon in bad.each():
        reach, spot = farthest(db.Region(polygon), ties, limit)
        text = "no substrate tie" if reach is None else f"farthest point {um(reach, layout):.3f} um from a tie"
        problems.append(f"LU.b Activ (N+ outside NWell) at {where(spot, layout)}: {text} > {LU_B_UM:.2f} um")
    if problems:
        return problems, None
    reach, spot = farthest(nplus, ties, limit + DISC_SLACK_NM)
    return [], (f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties; farthest N+ point "
                f"{um(reach, layout):.3f} um from a tie at {where(spot, layout)}, margin "
                f"{LU_B_UM - um(reach, layout):+.3f} um")


def facing(edge_pair):
    """Parallel run (dbu) of two facing edges and a point midway between them where they overlap."""
    runs = []
    for a, b in ((edge_pair.first, edge_pair.second), (edge_pair.second, edge_pair.first)):
        ux, uy = a.dx() / a.length(), a.dy() / a.length()
        t = sorted((p.x - a.p1.x) * ux + (p.y - a.p1.y) * uy for p in (b.p1, b.p2))
        t0, t1 = max(0.0, t[0]), min(a.length(), t[1])
        runs.append((t1 - t0, a.p1.x + ux * (t0 + t1) / 2, a.p1.y + uy * (t0 + t1) / 2))
    run = max(runs[0][0], runs[1][0])
    spot = db.Point(round((runs[0][1] + runs[1][1]) / 2), round((runs[0][2] + runs[1][2]) / 2))
    return run, spot


def check_spacing(layout, region, rule, layers, width_um, run_um, space_um, exclude=None):
    half, run, space = (round(v / layout.dbu) for v in (width_um / 2, run_um, space_um))
    problems, worst, wide_count = [], None, 0
    for name in layers:
        metal = region(name)
        wide = metal.sized(-half).sized(half)  # keeps what is strictly wider than 2 * half
        if exclude:
            wide -= region(exclude)
        wide_count += wide.count()
        pairs = metal.separation_check(wide, 2 * space, True, db.Region.Euclidian, None, run + 1, None, False)
        seen = set()
        for pair in pairs.each():
            key = frozenset(tuple(sorted(((e.p1.x, e.p1.y), (e.p2.x, e.p2.y)))) for e in (pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            distance = pair.distance()
            length, spot = facing(pair)
            number = name.replace("Metal", "M").replace("Top", "T")
            label = rule.replace("Mn", number)
            if distance < space:
                problems.append(f"{label} {name} at {where(spot, layout)}: space {um(distance, layout):.3f} um "
                                f"< {space_um:.2f} um beside a line wider than {width_um:.2f} um "
                                f"over a run of {um(length, layout):.3f} um")
            if worst is None or distance < worst[0]:
                worst = (distance, name, spot)
    scope = f"{rule} ({', '.join(layers)}): {wide_count} lines wider than {width_um:.2f} um"
    if worst is None:
        return problems, f"{scope}; no space below {2 * space_um:.2f} um beside them over a run above {run_um:.1f} um"
    distance, name, spot = worst
    return problems, (f"{scope}; smallest space {um(distance, layout):.3f} um on {name} at {where(spot, layout)}, "
                      f"margin {um(distance, layout) - space_um:+.3f} um")


def run(gds, top_name, map_path, lyp_path):
    metal_map = read_map(map_path)
    front = read_lyp(lyp_path)
    numbers = {name: named(metal_map, name, map_path) for name in METALS + ["TopMetal2"]}
    numbers.update({name: named(front, name, lyp_path) for name in FRONT})
    layout, top = load(gds, top_name)

    def region(name):
        index = layout.find_layer(*numbers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    problems, summary = check_lu_b(layout, region)
    lines = [summary]
    for rule, layers, width_um, run_um, space_um in SPACING:
        exclude = "IND.drawing" if rule == "TM2.bR" else None
        found, summary = check_spacing(layout, region, rule, layers, width_um, run_um, space_um, exclude)
        problems += found
        lines.append(summary)
    return problems, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", default="bistune")
    parser.add_argument("--map", default=str(KIT_TECH / "sg13g2.map"), help="stream layer map (metals)")
    parser.add_argument("--lyp", default=str(KIT_TECH / "sg13g2.lyp"), help="layer properties (front end, IND)")
    args = parser.parse_args(argv)
    try:
        problems, lines = run(args.gds, args.top, args.map, args.lyp)
    except RuleError as err:
        print(f"rules: error: {err}", file=sys.stderr)
        return 2
    if problems:
        for problem in problems:
            print(f"VIOLATION {problem}")
        print(f"rules: {len(problems)} violation(s) in {args.gds}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws the bistune core from the kit's PCells (library SG13_dev) and nothing else.

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bistune.py -rd out=build/bistune.gds
(`make layout`). Units are um. Three block cells, placed left to right, wired by straight rectangles and the
kit's via stacks in the channels between them:
  trim_bank  the 15 units as a common-centroid 4 x 4 array in a ring of shorted dummies; G and S on its right
  lna_core   M1 and M2 (4 + 4 rfnmos of 15 fingers of 2 um), the replica m3a..m3d beside M1 in M1's row
  bias_pass  the VCAS decaps (nearest M2), Cdc, Rb, Cb, the VCAS branch, the IREF clamp and Rq
The top cell carries every port label (the blocks' own labels are removed, so that only the top names nets).
MIM plates: the cmim PCell's bottom plate is Metal5 (MINUS) and its top plate is reached from TopMetal1 (PLUS).
"""

import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT_DATATYPE = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


class Canvas:
    """One cell and the few drawing steps this core needs, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        box = pya.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def device(self, pcell, x, y, rotation=0, mirror=False, **params):
        """Place one PCell of SG13_dev with its origin at (x, y); returns its box in this cell."""
        variant = self.layout.create_cell(pcell, "SG13_dev", {key: value for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        transform = pya.DTrans(rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
        return transform * variant.dbbox()

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """A via stack from metal bottom to metal top centred at (x, y)."""
        return self.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def instance(self, cell, x, y):
        """Places a block cell with its origin at (x, y), without its own port labels."""
        for metal in METALS:
            cell.shapes(self.layer(metal, TEXT_DATATYPE)).clear()
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def label(self, name, metal, x, y):
        number, _ = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


# ---------------------------------------------------------------- trim bank

PX, PY = 8.7, 8.8  # unit pitch: the folded gate resistor and the 5.2 um hold set the width (the 4 um
# MIM sits over the resistor), the NWell tie keeps 1 um (NBL.e) from the next unit's switch; the
# switch's 4.8 um fingers, its plate stack and the tie above them set the height
# 4 x 4 core, bottom row first: bit k has 2^k units with its centroid at the centre (bit 0 is
# one unit off it); "D" is the free place, a dummy with both plates on G so that the column's G
# strip passes over it
PATTERN = ["2332", "3013", "31D3", "2332"]
VDD_Y, S_Y, VSS_Y = (0.59, 0.89), (2.00, 2.64), (7.84, 8.14)  # M2 tracks across each unit row
T_Y = [(3.12 + 0.52 * k, 3.40 + 0.52 * k) for k in range(4)]  # T0..T3, one via to its own bit; 0.48 um
# from S, whose sidewall coupling to T0 is its largest load
UNIT = 2.85  # the MIM's side, about 12.6 fF
SWITCH_W = 4.8  # two fingers


def mim_corner(unit):
    """The MIM's lower left in its unit: the upper right corner stays by the plate stack."""
    return 6.15 - unit, 7.4 - unit
G_Y = (PY + 0.2, PY + 1.84)  # TopMetal1 collector between the top core row and the dummy row above
LEFT = [("VSS", -0.9), ("VDD", -1.9), ("T3", -2.9), ("T2", -3.9), ("T1", -4.9), ("T0", -5.9)]  # M3 spines
X_S = (6 * PX + 0.3, 6 * PX + 1.3)  # S spine on Metal3, on the right edge
BOTTOM = -1.0


def draw_unit(c, x, y, bit, unit=UNIT, switch_w=SWITCH_W):
    """One unit at (x, y); bit None draws a dummy with every terminal on VSS, "G" one whose plates are
    both on G (LVS drops both)."""
    # cap_cmim, top plate (TopMetal1 side, G) over a Metal5 bottom plate
    mim = mim_corner(unit)
    c.device("cmim", x + mim[0], y + mim[1], w=f"{unit}u", l=f"{unit}u")
    c.rect("Metal5", x + 6.35, y + 6.895, x + 7.41, y + 7.505)  # bottom plate tab out to the stack
    if bit != "G":
        c.via("Metal1", "Metal5", x + 7.06, y + 7.2)  # bottom plate down to the switch drain
    # switch: two fingers around one shared drain (x + 6.98), sources outside
    c.device("nmos", x + 6.4, y + 1.9, w=f"{switch_w}u", l="0.13u", ng="2")
    c.rect("GatPoly", x + 5.95, y + 1.42, x + 7.38, y + 1.72)  # gate bar under both fingers
    c.rect("Cont", x + 6.02, y + 1.49, x + 6.18, y + 1.65)
    c.rect("Metal1", x + 5.97, y + 1.44, x + 6.23, y + 1.70)
    c.rect("Metal1", x + 6.98, y + 1.9 + switch_w / 2, x + 7.14, y + 7.2)  # drain strip up to the plate stack
    c.device("ptap1", x + 6.8, y + 7.6, w="0.78u", l="0.78u")  # substrate tie on VSS
    c.via("Metal1", "Metal2", x + 7.19, y + sum(VSS_Y) / 2, 1, 1)
    if bit is None or bit == "G":
        c.rect("Metal1", x + 5.97, y + 1.44, x + 7.70, y + 8.29)  # switch and tie on VSS
        c.rect("TopMetal1", x + mim[0] + 0.11, y + 4.18, x + 7.6, y + 5.82)  # top plate to the bottom plate
        c.rect("Metal5", x + 6.35, y + 4.5, x + 7.41, y + 5.5)
        c.via("Metal5", "TopMetal1", x + 6.96, y + 5.0, 1, 1)
        return
    for sx in (6.55, 7.57):  # source strips to the S track
        c.rect("Metal1", x + sx - 0.13, y + S_Y[0] + 0.17, x + sx + 0.13, y + S_Y[1] - 0.17)
        c.via("Metal1", "Metal2", x + sx, y + sum(S_Y) / 2, 1, 1)
    c.rect("Metal1", x + 6.83, y + 0.61, x + 7.14, y + 1.9)  # drain down to the hold drain
    # hold: pulls the off switch node to VDD; gate poly joins the switch gate bar
    c.device("pmos", x + 1.8, y + 0.59, w="0.15u", l="4.5u", ng="1")
    c.rect("GatPoly", x + 6.2, y + 0.9, x + 6.5, y + 1.5)
    c.device("ntap1", x + 0.3, y + 0.24, w="1u", l="1u")  # NWell tie on VDD
    c.rect("Metal1", x + 0.38, y + 0.61, x + 2.03, y + 0.87)  # hold source to the tie
    c.via("Metal1", "Metal2", x + 0.8, y + sum(VDD_Y) / 2, 1, 1)
    # gate resistor, 110 kohm folded in 8 legs: T at the left foot, switch gate at the right foot
    c.device("rhigh", x + 0.3, y + 2.5, w="0.5u", l="3.66u", b="7")
    c.rect("Metal1", x + 5.08, y + 1.44, x + 5.54, y + 2.31)  # right foot down to the switch gate
    c.rect("Metal1", x + 5.08, y + 1.44, x + 6.23, y + 1.70)
    c.rect("Metal1", x + 0.41, y + 2.09, x + 0.69, y + T_Y[bit][1])
    c.via("Metal1", "Metal2", x + 0.55, y + sum(T_Y[bit]) / 2, 1, 1)


def draw_trim_bank(layout, name="trim_bank", unit=UNIT, switch_w=SWITCH_W):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    for row in range(6):
        for col in range(6):
            core = 1 <= row <= 4 and 1 <= col <= 4
            mark = PATTERN[row - 1][col - 1] if core else None  # None: the ring of VSS dummies
            draw_unit(c, col * PX, row * PY, "G" if mark == "D" else mark and int(mark), unit, switch_w)
        y = row * PY
        c.rect("Metal2", LEFT[0][1] - 0.3, y + VSS_Y[0], 6 * PX, y + VSS_Y[1])
        c.via("Metal2", "Metal3", LEFT[0][1], y + sum(VSS_Y) / 2, 1, 1)
        if not 1 <= row <= 4:
            continue
        c.rect("NWell", PX + 0.05, y, 5 * PX - 0.6, y + 1.48)  # one well along the core row
        for name, track in [("VDD", VDD_Y)] + [(f"T{k}", T_Y[k]) for k in range(4)]:
            spine = dict(LEFT)[name]
            c.rect("Metal2", spine - 0.3, y + track[0], 5 * PX, y + track[1])
            c.via("Metal2", "Metal3", spine, y + sum(track) / 2, 1, 1)
        c.rect("Metal2", PX, y + S_Y[0], X_S[1], y + S_Y[1])
        c.via("Metal2", "Metal3", sum(X_S) / 2, y + sum(S_Y) / 2, columns=2, rows=2)
    tops = dict(VSS=5 * PY + VSS_Y[1], VDD=4 * PY + VDD_Y[1], **{f"T{k}": 4 * PY + T_Y[k][1] for k in range(4)})
    for name, x in LEFT:
        c.rect("Metal3", x - 0.3, BOTTOM, x + 0.3, tops[name] + 0.1)  # spine from the pin up to its last row
        c.label(name, "Metal3", x, BOTTOM + 0.3)
    c.rect("Metal3", X_S[0], PY + S_Y[0], X_S[1], 4 * PY + S_Y[1])
    c.label("S", "Metal3", sum(X_S) / 2, 2 * PY + sum(S_Y) / 2)
    # G: one TopMetal1 strip up each core column over its top plates (the fewest edges, whose fringe
    # to the substrate is most of G's wiring), joined above the core and out to the right edge; it
    # starts at the first bottom plate's edge so that the bottom row's plates see it as the others do
    mim = mim_corner(unit)
    g_x = (mim[0] + 0.11, mim[0] + unit - 0.11)  # the top plate's TopMetal1
    for col in range(1, 5):
        c.rect("TopMetal1", col * PX + g_x[0], PY + mim[1] - 0.6, col * PX + g_x[1], 4 * PY + G_Y[1])
    c.rect("TopMetal1", PX + g_x[0], 4 * PY + G_Y[0], X_S[1], 4 * PY + G_Y[1])
    c.label("G", "TopMetal1", X_S[1] - 0.8, 4 * PY + sum(G_Y) / 2)
    return cell


# ---------------------------------------------------------------- M1, M2 and the replica

GRID = 0.005
NG = 15                  # fingers of one rfnmos; four make the 60 of m1, four more the 60 of m2
# heights above a row's bottom edge, from the rfnmos PCell at w/ng = 2 um, l = 0.13 um
GUARD_LO, GUARD_HI = (0.03, 0.35), (3.93, 4.25)
RAIL_LO, RAIL_HI = (0.71, 1.01), (3.27, 3.57)
STRIP = (1.19, 3.09)
HS, HX, HD = 4.0, 1.5, 2.5  # source, cascode node and drain bus heights


def snap(v):
    return round(v / GRID) * GRID


def vias(c, cut, x1, y1, x2, y2, pitch=0.48):
    """Fills a box with 0.19 um cuts at a 0.29 um spacing (the rule for large arrays)."""
    nx, ny = int((x2 - x1 - 0.19) / pitch) + 1, int((y2 - y1 - 0.19) / pitch) + 1
    ox = snap(x1 + (x2 - x1 - 0.19 - (nx - 1) * pitch) / 2)
    oy = snap(y1 + (y2 - y1 - 0.19 - (ny - 1) * pitch) / 2)
    for i in range(nx):
        for j in range(ny):
            c.rect(cut, ox + i * pitch, oy + j * pitch, ox + i * pitch + 0.19, oy + j * pitch + 0.19)


def rfnmos(c, x, y, ng):
    """One rfnmos of ng fingers of 2 um with its guard ring, box's lower left at (x, y), fingers upright.
    Returns its box and its source/drain Metal2 strips from left to right (even: source, odd: drain)."""
    params = {"w": f"{2 * ng}u", "ws": "2u", "l": "0.13u", "ng": str(ng)}
    variant = c.layout.create_cell("rfnmos", "SG13_dev", params)
    box = variant.dbbox()
    turn = pya.DTrans(1, False, pya.DVector(x + box.top, y - box.left))
    c.cell.insert(pya.DCellInstArray(variant.cell_index(), turn))
    metal2 = pya.Region(variant.begin_shapes_rec(c.layer("Metal2"))).merged()
    strips = sorted((turn * p.bbox().to_dtype(c.layout.dbu) for p in metal2.each()), key=lambda b: b.left)
    return turn * box, strips


def carry(c, strip, y1, y2):
    """Carries a finger's Metal2 strip out of the device, from y1 to y2."""
    c.rect("Metal2", strip.left, min(y1, y2), strip.right, max(y1, y2))


def tap(c, x, rail, down):
    """A gate tap centred at x on a gate rail between two carried strips: via1 on the rail, a Metal2 pad
    (0.15 um2, the minimum area) running away from the fingers, and via2 at its far end."""
    mid = (rail[0] + rail[1]) / 2
    c.rect("Via1", x - 0.095, mid - 0.095, x + 0.095, mid + 0.095)
    if down:
        c.rect("Metal2", x - 0.145, mid - 0.41, x + 0.145, mid + 0.1)
        c.rect("Via2", x - 0.095, mid - 0.36, x + 0.095, mid - 0.17)
    else:
        c.rect("Metal2", x - 0.145, mid - 0.1, x + 0.145, mid + 0.41)
        c.rect("Via2", x - 0.095, mid + 0.17, x + 0.095, mid + 0.36)


def between(strips):
    """Centres of the gaps between neighbouring strips of one list."""
    return [snap((a.right + b.left) / 2) for a, b in zip(strips, strips[1:])]


def draw_rows(c, fingers):
    """M1 (bottom row) and M2 (row above) as 4 + 4 rfnmos of fingers each from the cell's origin, neighbours
    sharing a guard ring side, with the S, X and D buses, M1's gate band fed from the left edge and M2's gate
    taps. Returns the rows and their edges."""
    x0, y1 = 1.0, HS + 0.25
    m1 = [rfnmos(c, x0, y1, fingers)]
    pitch, y2 = m1[0][0].width() - 0.38, m1[0][0].top + HX
    m1 += [rfnmos(c, x0 + k * pitch, y1, fingers) for k in range(1, 4)]
    m2 = [rfnmos(c, x0 + k * pitch, y2, fingers) for k in range(4)]
    right = m1[-1][0].right
    top = y2 + m2[0][0].height() + HD

    # S: m1 sources down to a Metal1+Metal2 bus on the bottom edge (the Ls bond pad is below)
    for _, strips in m1:
        for s in strips[0::2]:
            carry(c, s, y1 + STRIP[0], y1 - 0.25)
    for metal in ("Metal1", "Metal2"):
        c.rect(metal, 0, 0, right - 0.7, HS)
    vias(c, "Via1", 0.2, 0.2, right - 0.9, HS - 0.2)

    # X: m1 drains up and m2 sources down to a Metal2+Metal3 bus between the rows
    for (_, s1), (_, s2) in zip(m1, m2):
        for s in s1[1::2]:
            carry(c, s, y1 + STRIP[1], y2 - HX)
        for s in s2[0::2]:
            carry(c, s, y2 + STRIP[0], y2)
    xa, xb = m1[0][1][0].left, m1[-1][1][-1].right
    c.rect("Metal2", xa, y2 - HX, xb, y2)
    c.rect("Metal3", xa, y2 - HX, xb, y2 - 0.15)
    vias(c, "Via2", xa, y2 - HX, xb, y2 - 0.15)

    # D: m2 drains up to a Metal2+Metal3 bus on the top edge (load coil and output pad above)
    for _, strips in m2:
        for s in strips[1::2]:
            carry(c, s, y2 + STRIP[1], y2 + GUARD_HI[1] + 0.03)
    c.rect("Metal2", xa, y2 + GUARD_HI[1] + 0.03, xb, top)
    c.rect("Metal3", xa, y2 + GUARD_HI[1] + 0.03 + 0.25, xb, top)
    vias(c, "Via2", xa, y2 + GUARD_HI[1] + 0.3, xb, top)

    # G: m1's lower gate rails tapped between its sources, on Metal3+Metal4 over the rails and a 5 um
    # Metal5 over the source bus (about 14 aF/um2 to Metal2): some 0.3 ohm fed from the left edge
    for _, strips in m1:
        for x in between(strips[0::2]):
            tap(c, x, (y1 + RAIL_LO[0], y1 + RAIL_LO[1]), down=True)
    g_lo, g_hi, g_end = y1 + 0.1, y1 + 1.05, right - 0.5
    for metal in ("Metal3", "Metal4"):
        c.rect(metal, 0, g_lo, g_end, g_hi)
    c.rect("Metal5", 0, 0.25, g_end, g_hi)
    vias(c, "Via3", 0.2, g_lo, g_end - 0.2, g_hi)
    vias(c, "Via4", 0.2, g_lo, g_end - 0.2, g_hi)

    # m2's gates: its lower gate rails tapped between its sources, away from the drains
    for _, strips in m2:
        for x in between(strips[0::2]):
            tap(c, x, (y2 + RAIL_LO[0], y2 + RAIL_LO[1]), down=True)
    return dict(m1=m1, m2=m2, y1=y1, y2=y2, top=top, right=right, xa=xa, xb=xb, g=(g_lo, g_hi), g_end=g_end)


def draw_lna_core(layout):
    cell = layout.create_cell("lna_core")
    c = Canvas(layout, cell)
    rows = draw_rows(c, NG)
    m1, y1, y2, right, top = rows["m1"], rows["y1"], rows["y2"], rows["right"], rows["top"]
    xa, xb, (g_lo, g_hi), g_end = rows["xa"], rows["xb"], rows["g"], rows["g_end"]

    # replica beside m1, same fingers and rows: m3a+m3b as one rfnmos of 2, m3c+m3d as another
    ab_box, ab = rfnmos(c, right - 0.38, y1, 2)
    cd_box, cd = rfnmos(c, ab_box.right - 0.38, y1, 2)
    xr = cd_box.right + 1.0

    # VCASG: one Metal3 strip from m2's gate taps out to the right edge
    c.rect("Metal3", xa - 0.5, y2 + 0.1, xr, y2 + 1.05)

    # replica, m3a/m3b: sources on the guard ring (VSS), drains up to mid, gate IREF tapped below
    for s in ab[0::2]:
        carry(c, s, y1 + STRIP[0], y1 + GUARD_LO[0])
    # the right source reaches the guard ring through via1; the left one joins the VSS strip below
    c.rect("Via1", ab[2].center().x - 0.095, y1 + 0.095, ab[2].center().x + 0.095, y1 + 0.285)
    carry(c, ab[1], y1 + STRIP[1], y1 + GUARD_HI[1] + 0.75)
    tap(c, ab[1].center().x, (y1 + RAIL_LO[0], y1 + RAIL_LO[1]), down=True)
    # m3c/m3d: sources up to mid, drain down to IREF (via2 on its strip), gate VCAS tapped on the upper rail
    for s in cd[0::2]:
        carry(c, s, y1 + STRIP[1], y1 + GUARD_HI[1] + 0.75)
    carry(c, cd[1], y1 + STRIP[0], y1 + 0.45)
    c.rect("Via2", cd[1].center().x - 0.095, y1 + 0.5, cd[1].center().x + 0.095, y1 + 0.69)
    tap(c, cd[1].center().x, (y1 + RAIL_HI[0], y1 + RAIL_HI[1]), down=False)
    c.rect("Metal2", ab[1].left, y1 + GUARD_HI[1] + 0.03, cd[-1].right, y1 + GUARD_HI[1] + 0.75)  # mid
    c.rect("Metal3", ab[1].center().x - 0.4, g_lo, xr, g_hi)  # IREF: m3a/m3b gates and m3c/m3d drain
    c.rect("Metal3", cd[1].center().x - 0.4, y1 + 3.22, xr, y1 + 4.0)  # VCAS

    # VSS: the guard rings, joined across the cascode-node gap on Metal1 at both ends of the rows,
    # and down to the bottom edge on Metal2 beside the source bus
    for x in (m1[0][0].left, m1[-1][0].right - 0.38):
        c.rect("Metal1", x + 0.03, y1 + GUARD_HI[0], x + 0.35, y2 + GUARD_LO[1])
    vss_x1, vss_x2 = ab_box.left + 0.03, ab[1].left - 0.24
    c.rect("Metal2", vss_x1, 0, vss_x2, y1 + GUARD_LO[1])
    vias(c, "Via1", vss_x1, y1 + GUARD_LO[0], vss_x2, y1 + GUARD_LO[1])

    # ports, all on the outer edges
    c.label("G", "Metal3", 0.3, (g_lo + g_hi) / 2)
    c.label("S", "Metal2", 0.3, HS / 2)
    c.label("S", "Metal2", right / 2, 0.3)
    c.label("D", "Metal2", (xa + xb) / 2, top - 0.3)
    c.label("VCASG", "Metal3", xr - 0.3, y2 + 0.575)
    c.label("VCAS", "Metal3", xr - 0.3, y1 + 3.61)
    c.label("IREF", "Metal3", xr - 0.3, (g_lo + g_hi) / 2)
    c.label("VSS", "Metal2", (vss_x1 + vss_x2) / 2, 0.3)
    return cell, {"right": xr, "vss": (vss_x1, vss_x2), "g_end": g_end}


# ---------------------------------------------------------------- bias, decaps, Cdc, Rb, Rq

def draw_bias_pass(layout):
    cell = layout.create_cell("bias_pass")
    c = Canvas(layout, cell)

    # --- VCAS decaps xcc1..3 (60 x 60, 16.2 pF): one VSS bottom plate on Metal5, top plates joined on TopMetal1
    for i in range(3):
        c.device("cmim", 0.6 + i * 63.2, 58.6, w="60u", l="60u")
    c.rect("Metal5", 0, 58, 187.6, 119.2)
    for x in (60.0, 123.2):
        c.rect("TopMetal1", x, 80, x + 4.4, 96)  # top plate bridges
    c.rect("TopMetal1", 0, 80, 2, 96)  # VCAS pin, toward M2

    # --- Cdc (47 x 47, 3.3 pF) in the bottom-left corner: top plate G on TopMetal1, bottom plate RFIN on Metal5
    c.device("cmim", 0.6, 0.6, w="47u", l="47u")
    c.rect("TopMetal1", 0, 4, 2, 14)  # G pin, toward M1's gate
    c.rect("Metal5", 0, 20, 1, 30)  # RFIN pin (part of the bottom plate), toward the pad

    # --- Rb (0.5 x 30, three bends, 62 kohm), turned so that both ends face the wiring gap above Cdc
    c.device("rppd", 53.0, 46.5, rotation=2, w="0.5u", l="30u", b="3")
    c.via("Metal1", "TopMetal1", 50.71, 46.78)  # Rb end on G
    c.rect("TopMetal1", 46.0, 45.96, 51.53, 47.6)  # short G strap to Cdc's top plate
    c.via("Metal1", "Metal3", 52.75, 46.78)  # Rb end on IREF
    c.rect("Metal3", 52.4, 46.5, 53.1, 50.2)

    # --- IREF line (Metal3) along the gap from the left-edge pin to Rb, Cb and the clamp
    c.rect("Metal3", 0, 49.0, 185.6, 50.2)

    # --- Cb (36 x 36, 1.95 pF): top plate IREF, bottom plate VSS tied down to the rail
    c.device("cmim", 56.6, 11.6, w="36u", l="36u")
    c.rect("TopMetal1", 71.0, 46.0, 73.0, 50.42)
    c.via("Metal3", "TopMetal1", 72.0, 49.6)
    c.rect("Metal5", 56.0, 0, 93.2, 11.0)
    for x in (62.0, 74.0, 86.0):
        c.via("Metal1", "Metal5", x, 1.2, columns=6, rows=3)

    # --- VCAS from xcc1 out to M2's gate, by the left edge
    c.rect("Metal1", 2.0, 53.1, 10.35, 53.9)
    c.via("Metal1", "Metal2", 2.5, 53.5)
    c.rect("Metal2", 0, 53.0, 2.85, 54.0)  # pin to M2's gate
    c.via("Metal1", "TopMetal1", 10.0, 53.5)
    c.rect("TopMetal1", 9.18, 52.68, 10.82, 60.0)

    # --- VSS rail along the bottom edge (Metal1 and Metal2) with substrate ties; Metal5 drop from the decaps
    c.rect("Metal1", 54.0, 0, 205.0, 2.4)
    c.rect("Metal2", 54.0, 0, 205.0, 2.4)
    for x in (100.0, 120.0, 160.0, 200.0):
        c.via("Metal1", "Metal2", x, 1.2, columns=4, rows=3)
    c.rect("Metal5", 140.0, 0, 146.0, 58.0)
    c.via("Metal1", "Metal5", 143.0, 1.2, columns=8, rows=3)
    for x in (167.5, 186.5):
        c.device("ptap1", x, 0.7, w="1u", l="1u")

    # --- M4 (rfnmos 2/0.13, diode): gate ring tied to the drain strip, source strip down to R2
    c.device("rfnmos", 170.0, 18.0, w="2u", l="0.13u", ng="1")
    c.rect("Metal2", 171.19, 19.82, 173.09, 53.8)  # drain and VCAS riser
    c.rect("Via1", 172.045, 20.365, 172.235, 20.555)  # drain to the gate ring
    c.rect("Metal2", 171.19, 16.47, 173.09, 19.5)  # source (src)
    c.rect("Metal1", 170.03, 2.0, 170.5, 18.1)  # guard ring to VSS
    c.rect("TopMetal1", 171.4, 52.68, 173.04, 59.5)  # VCAS down from xcc3
    c.via("Metal2", "TopMetal1", 172.2, 53.5)

    # --- R2 (1 x 12.5, 3.3 kohm): src to VSS
    c.device("rppd", 171.64, 4.0, w="1u", l="12.5u", b="0")
    c.via("Metal1", "Metal2", 172.14, 16.78)
    c.rect("Metal1", 171.66, 2.0, 172.62, 3.87)

    # --- R1 (1 x 5, 1.36 kohm): VDD to VCAS
    c.device("rppd", 192.0, 30.0, rotation=1, w="1u", l="5u", b="0")
    c.rect("Metal1", 172.0, 30.1, 186.87, 30.9)
    c.via("Metal1", "Metal2", 172.5, 30.5)
    c.rect("Metal1", 192.13, 30.1, 199.4, 30.9)
    c.via("Metal1", "TopMetal1", 199.0, 30.5)

    # --- M3e clamp (nmos 0.5/1): drain and gate on IREF, source on VDD; gate contact drawn here
    c.device("nmos", 186.0, 7.0, w="0.5u", l="1u", ng="1")
    c.rect("GatPoly", 186.34, 7.5, 187.34, 8.13)
    c.rect("Cont", 186.76, 7.87, 186.92, 8.03)
    c.rect("Metal1", 184.9, 7.82, 186.98, 8.08)
    c.rect("Metal1", 186.07, 7.5, 186.23, 8.08)
    c.via("Metal1", "Metal3", 185.25, 7.95)
    c.rect("Metal3", 184.9, 7.6, 185.6, 50.2)
    c.rect("Metal1", 187.45, 7.0, 199.4, 7.5)
    c.via("Metal1", "TopMetal1", 199.0, 7.25)

    # --- Rq (4 x 1, 82 ohm) across the load coil, with OUT and VDD straps on TopMetal1 to the top edge
    c.device("rppd", 196.3, 108.0, rotation=1, w="4u", l="1u", b="0")
    c.rect("Metal1", 191.4, 108.02, 195.17, 111.98)
    c.rect("Metal1", 196.43, 108.02, 200.6, 111.98)
    for x in (192.6, 199.6):  # 24 vias a level, 12 TopVia1: the DC share of the supply
        c.device("via_stack", x, 110.0, b_layer="Metal1", t_layer="TopMetal1", vn_columns=3, vn_rows=8,
                 vt1_columns=2, vt1_rows=6)
    c.rect("TopMetal1", 189.0, 106.0, 195.0, 119.2)  # OUT
    c.rect("TopMetal1", 197.0, 4.0, 205.0, 119.2)  # VDD

    # --- ports
    c.label("VCAS", "TopMetal1", 1.0, 88.0)
    c.label("VCASG", "Metal2", 1.0, 53.5)
    c.label("IREF", "Metal3", 1.0, 49.6)
    c.label("G", "TopMetal1", 1.0, 9.0)
    c.label("RFIN", "Metal5", 0.5, 25.0)
    c.label("OUT", "TopMetal1", 192.0, 118.0)
    c.label("VDD", "TopMetal1", 201.0, 118.0)
    c.label("VSS", "Metal2", 110.0, 1.2)
    return cell


# ---------------------------------------------------------------- the core

XC, YC = 57.0, 12.0  # lna_core's origin: 3.5 um right of the trim bank, its S and G level with the bank's S spine
CHANNEL = 11.5  # between the replica and bias_pass, for IREF, VCAS and M2's gate (VCASG)
VSS_RAIL, VDD_RAIL = (-3.0, -1.5), (-6.5, -4.5)  # rails under the whole core: VSS on Metal2, VDD on TopMetal1


def draw_bistune(layout):
    top = layout.create_cell("bistune")
    c = Canvas(layout, top)
    core, edges = draw_lna_core(layout)
    xr = XC + edges["right"]
    XB = xr + CHANNEL
    c.instance(draw_trim_bank(layout), 0, 0)
    c.instance(core, XC, YC)
    c.instance(draw_bias_pass(layout), XB, 0)

    # G: the bank's TopMetal1 collector down the 3.5 um gap, onto a Metal5 tongue of M1's gate band
    c.rect("TopMetal1", 53.4, YC + 0.25, 56.9, 4 * PY + G_Y[1])
    c.rect("Metal5", 53.6, YC + 0.25, XC + 0.5, YC + 5.3)
    for y in (YC + 1.4, YC + 4.1):
        c.via("Metal5", "TopMetal1", 55.15, y)
    # G: from M1's gate band to Cdc's top plate (the bias block's G pin), on TopMetal1 over the replica
    g_end = XC + edges["g_end"]
    c.rect("TopMetal1", g_end - 12.16, 9.0, XB + 2.0, YC + 5.0)
    for x in (g_end - 10.16, g_end - 7.16, g_end - 4.16, g_end - 1.16):
        c.via("Metal5", "TopMetal1", x, YC + 2.8)

    # S: M1's source bus on Metal2 out to the bank's S spine on Metal3
    c.rect("Metal2", 52.5, YC, XC + 0.5, YC + 4.0)
    for y in (YC + 1.0, YC + 2.0, YC + 3.0):
        c.via("Metal2", "Metal3", 53.0, y)

    # IREF: Metal3 out of the replica, up the channel on Metal4, across on Metal4, down to the pin on Metal3
    a_iref, a_vcas, a_vcasg = xr + 1.5, xr + 4.0, xr + 7.0
    c.rect("Metal3", xr, YC + 4.35, a_iref + 0.5, YC + 5.3)
    c.rect("Metal4", a_iref - 0.5, YC + 4.35, a_iref + 0.5, 50.2)
    c.rect("Metal4", a_iref - 0.5, 49.0, XB - 1.0, 50.2)
    c.via("Metal3", "Metal4", a_iref, YC + 4.8)
    c.via("Metal3", "Metal4", XB - 1.6, 49.6)
    c.rect("Metal3", XB - 2.2, 49.0, XB + 0.5, 50.2)
    # VCAS: Metal3 out of the replica's cascode gate, up the channel on Metal5, into the decaps on TopMetal1
    c.rect("Metal3", xr, YC + 7.47, a_vcas + 0.6, YC + 8.25)
    c.via("Metal3", "Metal5", a_vcas, YC + 7.86)
    c.rect("Metal5", a_vcas - 0.75, YC + 7.47, a_vcas + 0.75, 90.0)
    c.rect("TopMetal1", a_vcas - 0.82, 80.0, XB + 1.0, 96.0)
    for y in (83.0, 86.0, 89.0):
        c.via("Metal5", "TopMetal1", a_vcas, y)
    # VCASG: Metal3 out of M2's gate strip, up the channel on Metal2 to VCAS at the bias block
    c.rect("Metal3", xr, YC + 10.13, a_vcasg + 0.5, YC + 11.08)
    c.via("Metal2", "Metal3", a_vcasg, YC + 10.6, 2, 2)
    c.rect("Metal2", a_vcasg - 0.5, YC + 10.13, a_vcasg + 0.5, 54.0)
    c.rect("Metal2", a_vcasg - 0.5, 53.0, XB + 0.5, 54.0)

    # D: M2's drain bus up on TopMetal1 over the core, across above the bias block, down onto Rq's OUT strap
    c.rect("TopMetal1", XC + 20.0, YC + 14.31, XC + 24.0, 124.0)
    for x in (XC + 20.8, XC + 23.2):
        c.via("Metal3", "TopMetal1", x, YC + 15.69)
    c.rect("TopMetal1", XC + 20.0, 121.0, XB + 195.0, 124.0)
    c.rect("TopMetal1", XB + 189.0, 118.0, XB + 195.0, 124.0)

    # VSS: a Metal2 rail under the core, tied to the bank's VSS spine, M1's ring and the bias block's rail
    c.rect("Metal2", -1.2, VSS_RAIL[0], XB + 205.0, VSS_RAIL[1])
    c.rect("Metal3", -1.2, VSS_RAIL[0], -0.6, -0.9)
    c.via("Metal2", "Metal3", -0.9, -2.25, 1, 2)
    c.rect("Metal2", XC + edges["vss"][0], VSS_RAIL[0], XC + edges["vss"][1], YC + 0.5)
    c.rect("Metal2", XB + 54.0, VSS_RAIL[0], XB + 205.0, 0.5)
    # VDD: a TopMetal1 rail under the core, from the bias block's VDD strap to the bank's VDD spine
    c.rect("TopMetal1", -2.7, VDD_RAIL[0], XB + 205.0, VDD_RAIL[1])
    c.rect("TopMetal1", XB + 197.0, VDD_RAIL[0], XB + 205.0, 4.5)
    c.rect("Metal3", -2.2, VDD_RAIL[0], -1.6, -0.9)
    c.via("Metal3", "TopMetal1", -1.9, -5.5)

    # supply decap, damped: 8 cmim of 58 x 58 (40 pF) in two rows under the rails, top plates on VDD, bottom
    # plates on one Metal5 sheet (dmid), and a 48 x 1 um rppd (about 7 ohm) from dmid up to the VSS rail
    x0, ytop, pitch = 10.0, -12.0, 61.2
    for row in range(2):
        for col in range(4):
            c.device("cmim", x0 + col * pitch, ytop - 58.0 - row * pitch, w="58u", l="58u")
    c.rect("Metal5", x0 - 0.6, ytop - 58.6 - pitch, x0 + 3 * pitch + 58.6, -8.9)
    for row in range(2):
        yc = ytop - 29.0 - row * pitch
        for col in range(3):
            c.rect("TopMetal1", x0 + col * pitch + 57.9, yc - 8.0, x0 + (col + 1) * pitch + 0.1, yc + 8.0)
    for col in range(4):
        xc = x0 + col * pitch + 29.0
        c.rect("TopMetal1", xc - 8.0, ytop - pitch - 0.1, xc + 8.0, ytop - 57.9)  # row to row
        c.rect("TopMetal1", xc - 9.0, ytop - 0.1, xc + 9.0, VDD_RAIL[1])  # top row up to the VDD rail
    xr0 = 110.0
    c.device("rppd", xr0, -9.0, w="48u", l="1u", b="0")
    for k in range(3):
        c.via("Metal1", "Metal5", xr0 + 8.0 + 16.0 * k, -9.215, columns=30, rows=1)
        c.via("Metal1", "Metal2", xr0 + 8.0 + 16.0 * k, -7.785, columns=30, rows=1)
        c.rect("Metal2", xr0 + 2.0 + 16.0 * k, -7.95, xr0 + 14.0 + 16.0 * k, VSS_RAIL[1])

    # ports
    for name, x in LEFT:
        if name.startswith("T"):
            c.label(name, "Metal3", x, BOTTOM + 0.3)
    c.label("VSS", "Metal2", 30.0, sum(VSS_RAIL) / 2)
    c.label("VDD", "TopMetal1", 30.0, sum(VDD_RAIL) / 2)
    c.label("SRC", "Metal2", XC + 26.0, YC + 2.0)
    c.label("RFIN", "Metal5", XB + 0.5, 25.0)
    c.label("IREF", "Metal3", XB + 1.0, 49.6)
    c.label("OUT", "TopMetal1", XB + 192.0, 122.5)
    return top


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    draw_bistune(ly)
    path = globals().get("out", "build/bistune.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    print(path, ly.top_cell().dbbox())

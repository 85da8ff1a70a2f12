"""Draws the amplifier of bistune_diff with the devices and wiring steps of layout/bistune.py.

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bistune_diff.py -rd out=build/bistune_diff.gds
(`make layout`), with the resonance detector of layout/resonance_detector.py in the slot. Units are um.
Coordinates are drawn from the axis between the halves (x = 0) and the bottom of the detector slot (y = 0);
the finished cell is then moved so that its lower left is the origin. One half (amp_half, P) is drawn left of
the axis and placed a second time mirrored for N, so that G, S and D of the two halves are mirror images.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(globals().get("__file__", "layout/bistune_diff.py"))))
import bistune  # noqa: E402
from detector_comparator import draw_detector_comparator  # noqa: E402
from resonance_detector import draw_resonance_detector  # noqa: E402
from bistune import (  # noqa: E402
    G_Y, GUARD_HI, GUARD_LO, HS, HX, LEFT, PY, RAIL_LO, S_Y, STRIP, Canvas, carry, draw_rows, rfnmos, tap, vias,
)

SLOT = 180.0
NG = 13  # fingers of one rfnmos: 4 x 13 = 52 for m1, as many for m2
CX, CY = -81.0, SLOT + 6.0  # the half core's origin: its source bus over SP, its gate band over GP
BX, BY = CX - 57.0, SLOT  # the trim bank's origin, as in bistune beside the core
EDGE = 153.0  # half width of the cell
VSS_RAIL, VDD_RAIL = (0.0, 3.0), (4.0, 7.0)  # meet the detector's rails at the slot's sides
VSS_TRUNK, VDD_TRUNK = (145.5, 147.5), (148.0, 153.0)  # Metal3 and TopMetal1 up the outer edges
ARM = (SLOT + 74.0, SLOT + 78.0)  # TopMetal1 VDD from the trunks to Rq and the VCAS branch
VCAS_Y = SLOT + 82.6  # bottom of the VCAS decap row
SHEET_TOP = SLOT + 144.0  # top of the VSS Metal5 sheet under the VCAS decaps; dmid starts 0.8 above
DECAP_SIDE, DECAP_PITCH = 70.0, 73.2  # the supply decap's 4 x 4 MIMs
DECAP_TOP = SHEET_TOP + 2.0 + 3 * DECAP_PITCH + DECAP_SIDE  # top of its last row
T_LINE = [SLOT + 0.5 + k * 1.0 for k in range(4)]  # Metal4 code lines under the cores, T0 lowest
CLUSTER = (31.35, SLOT + 24.0)  # origin of the VCAS branch and clamp (bistune's x 170 is its M4)
DETECTOR_PINS = [("LOIP", 55), ("LOQN", 65), ("EN", 80), ("CHOP", 85), ("DEC", 90), ("EQB", 95),
                 ("STROBE", 100), ("LOQP", 115), ("LOIN", 125)]


def place(parent, cell, x, y, mirror=False):
    """Places a cell without its own labels; mirror flips it about the axis (x = 0)."""
    for metal in bistune.METALS:
        cell.shapes(parent.layer(metal, bistune.TEXT_DATATYPE)).clear()
    turn = pya.DTrans(pya.DVector(-x, y)) * pya.DTrans.M90 if mirror else pya.DTrans(pya.DVector(x, y))
    parent.cell.insert(pya.DCellInstArray(cell.cell_index(), turn))


# M1 and M2 of one half

def draw_core(layout):
    cell = layout.create_cell("amp_core")
    c = Canvas(layout, cell)
    rows = draw_rows(c, NG)
    m1, y1, y2, right = rows["m1"], rows["y1"], rows["y2"], rows["right"]

    # VSS: rings joined, out past the inner end
    for x in (m1[0][0].left, m1[-1][0].right - 0.38):
        c.rect("Metal1", x + 0.03, y1 + GUARD_HI[0], x + 0.35, y2 + GUARD_LO[1])
    for y in (y1, y2):
        c.rect("Metal1", right - 0.35, y + 1.0, right + 1.0, y + 3.2)
        vias(c, "Via1", right + 0.1, y + 1.0, right + 1.0, y + 3.2)
    return cell, rows


# one half, P, left of the axis

def draw_half(layout, bank, core, edges):
    cell = layout.create_cell("amp_half")
    c = Canvas(layout, cell)
    place(c, bank, BX, BY)
    place(c, core, CX, CY)
    y1, y2, top, right = edges["y1"], edges["y2"], edges["top"], edges["right"]
    g_lo, g_hi = edges["g"]

    # G: the bank's collector down the gap to the gate band and on to Cdc
    c.rect("TopMetal1", BX + 53.4, SLOT + 0.4, BX + 56.9, BY + 4 * PY + G_Y[1])
    c.rect("Metal5", BX + 53.6, CY + 0.25, CX + 0.5, CY + 5.3)
    for y in (CY + 1.4, CY + 4.1):
        c.via("Metal5", "TopMetal1", BX + 55.15, y)
    # Cdc (3.3 pF) beside the slot, under the bank
    c.device("cmim", -138.4, SLOT - 52.4, w="47u", l="47u")
    c.rect("TopMetal1", -93.4, SLOT - 10.0, -91.4, SLOT + 2.4)
    c.rect("TopMetal1", -93.4, SLOT + 0.4, BX + 56.9, SLOT + 2.4)

    # S into the bank
    c.rect("Metal2", BX + 52.5, CY, CX + 0.5, CY + HS)
    c.rect("Metal2", BX + 52.5, CY, BX + 53.5, BY + PY + S_Y[1])

    # stubs to the detector's SP and GP
    c.rect("Metal2", -69.0, SLOT, -61.0, CY + 0.5)
    c.rect("Metal3", -46.0, SLOT, -44.0, CY + g_hi)

    # Rb (62 kohm) beside the source bus, both ends at the GP stub
    c.device("rppd", CX + 38.6, CY + 3.2, rotation=3, w="0.5u", l="30u", b="3")
    c.via("Metal1", "Metal3", CX + 38.32, CY + 2.95)
    c.rect("Metal3", -46.0, CY + 2.6, CX + 38.65, CY + 3.3)
    c.via("Metal1", "Metal3", CX + 38.32, CY + 0.91)
    c.rect("Metal3", CX + 38.0, CY + 0.55, 0, CY + 1.25)

    # VCAS strip out of m2's gates to the axis
    c.rect("Metal3", CX + edges["xa"] - 0.5, CY + y2 + 0.1, 0, CY + y2 + 1.05)

    # VSS strip up to the decaps' sheet
    vss = (CX + right + 0.1, CX + right + 1.0)
    c.rect("Metal2", vss[0], CY + y1 + 1.0, vss[1], VCAS_Y + 1.4)
    c.via("Metal2", "Metal5", sum(vss) / 2, VCAS_Y + 0.9)

    # Rq (4.7 x 1) on the drain bus
    c.device("rppd", CX + 2.0, CY + top, w="4.7u", l="1u", b="0")
    c.via("Metal1", "Metal2", CX + 4.35, CY + top - 0.28, columns=8, rows=1)
    c.via("Metal1", "TopMetal1", CX + 4.35, CY + top + 1.28, columns=8, rows=1)
    c.rect("TopMetal1", CX + 2.0, CY + top + 0.9, CX + 6.7, ARM[1])

    # supply rails and trunks
    spine = dict(LEFT)
    c.rect("Metal3", BX + spine["VSS"] - 0.3, 0.5, BX + spine["VSS"] + 0.3, BY)
    c.via("Metal2", "Metal3", BX + spine["VSS"], 1.5, 1, 3)
    c.rect("Metal3", BX + spine["VDD"] - 0.3, 4.5, BX + spine["VDD"] + 0.3, BY)
    c.via("Metal2", "Metal3", BX + spine["VDD"], 5.5, 1, 3)
    c.rect("Metal2", -EDGE, VSS_RAIL[0], -SLOT / 2, VSS_RAIL[1])
    c.rect("Metal2", -EDGE, VDD_RAIL[0], -SLOT / 2, VDD_RAIL[1])
    c.rect("Metal3", -VSS_TRUNK[1], 0.5, -VSS_TRUNK[0], VCAS_Y + 30.0)
    c.via("Metal2", "Metal3", -sum(VSS_TRUNK) / 2, 1.5, 2, 3)
    c.via("Metal3", "Metal5", -sum(VSS_TRUNK) / 2, VCAS_Y + 28.0, 2, 4)
    c.rect("TopMetal1", -VDD_TRUNK[1], VDD_RAIL[0], -VDD_TRUNK[0], DECAP_TOP - DECAP_SIDE / 2 + 8.0)
    c.via("Metal2", "TopMetal1", -sum(VDD_TRUNK) / 2, 5.5, 6, 3)
    c.rect("TopMetal1", -EDGE, ARM[0], CX + 6.7, ARM[1])
    return cell


# shared bias at the axis

def draw_replica(c, edges):
    """m3a/m3b in m1's row and m3c/m3d in m2's row, centred on the axis: a two-finger copy of one half."""
    y1, y2 = CY + edges["y1"], CY + edges["y2"]
    ab_box, ab = rfnmos(c, -1.92, y1, 2)
    cd_box, cd = rfnmos(c, -1.92, y2, 2)

    # sources on the ring, drains up to mid, gates on IREF
    for s in ab[0::2]:
        carry(c, s, y1 + STRIP[0], y1 + GUARD_LO[0])
        c.rect("Via1", s.center().x - 0.095, y1 + 0.095, s.center().x + 0.095, y1 + 0.285)
    carry(c, ab[1], y1 + STRIP[1], y2 - HX)
    tap(c, ab[1].center().x, (y1 + RAIL_LO[0], y1 + RAIL_LO[1]), down=True)
    # cascode: sources down to mid, drain up to IREF, gates on the VCAS strip
    for s in cd[0::2]:
        carry(c, s, y2 + STRIP[0], y2)
    carry(c, cd[1], y2 + STRIP[1], y2 + GUARD_HI[1] + 1.0)
    tap(c, cd[1].center().x, (y2 + RAIL_LO[0], y2 + RAIL_LO[1]), down=True)
    c.rect("Metal2", cd[0].left, y2 - HX, cd[-1].right, y2)
    c.rect("Metal2", -0.5, y2 + GUARD_HI[1] + 0.3, 0.5, y2 + GUARD_HI[1] + 1.2)
    for x in (ab_box.left + 0.03, ab_box.right - 0.35):
        c.rect("Metal1", x, y1 + GUARD_HI[0], x + 0.32, y2 + GUARD_LO[1])

    # IREF riser to the drain, Cb and the clamp
    c.rect("Metal3", -0.6, CY + 0.55, 0.6, y1 + 1.05)
    c.via("Metal3", "Metal4", 0, y1 + 0.6, 1, 1)
    c.via("Metal2", "Metal4", 0, y2 + GUARD_HI[1] + 0.75)
    c.rect("Metal4", -0.4, y1 + 0.3, 0.4, CLUSTER[1] + 10.4)
    c.via("Metal4", "TopMetal1", 0, SLOT + 23.2)
    c.rect("TopMetal1", -1.0, SLOT + 22.4, 1.0, SLOT + 28.0)
    c.via("Metal3", "Metal4", 0, CLUSTER[1] + 10.0, 1, 1)

    # VSS from both halves' strips
    for sign in (-1, 1):
        inner = ab[1].left - 0.3 if sign < 0 else ab[1].right + 0.3
        outer = sign * -(CX + edges["right"] + 0.55)
        c.rect("Metal2", min(inner, outer), y1 + 1.5, max(inner, outer), y1 + 2.5)


def draw_branch(c):
    """VCAS branch (R1, M4, R2) and the IREF clamp M3e, in bistune's arrangement (its x 170 at M4 here)."""
    ox, oy = CLUSTER

    def at(x, y):
        return ox + x - 170.0, oy + y

    def rect(layer, x1, y1, x2, y2):
        a, b = at(x1, y1), at(x2, y2)
        c.rect(layer, a[0], a[1], b[0], b[1])

    # VSS rail with its ties, repeated over the P half so that both drain buses see it alike
    for layer in ("Metal1", "Metal2"):
        rect(layer, 166.0, 0, 196.0, 2.4)
        c.rect(layer, -at(196.0, 0)[0], oy, -at(166.0, 0)[0], oy + 2.4)
    for x in (176.0, 190.0):
        c.via("Metal1", "Metal2", *at(x, 1.2), columns=4, rows=3)
    for x in (167.5, 186.5):
        c.device("ptap1", *at(x, 0.7), w="1u", l="1u")

    # M4, diode; R2 below it to VSS
    c.device("rfnmos", *at(170.0, 18.0), w="2u", l="0.13u", ng="1")
    rect("Metal2", 171.19, 19.82, 173.09, 53.8)
    rect("Via1", 172.045, 20.365, 172.235, 20.555)
    rect("Metal2", 171.19, 16.47, 173.09, 19.5)
    rect("Metal1", 170.03, 2.0, 170.5, 18.1)
    c.via("Metal2", "TopMetal1", *at(172.2, 53.5))
    rect("TopMetal1", 171.4, 52.68, 173.04, 54.32)
    c.device("rppd", *at(171.64, 4.0), w="1u", l="12.5u", b="0")
    c.via("Metal1", "Metal2", *at(172.14, 16.78))
    rect("Metal1", 171.66, 2.0, 172.62, 3.87)

    # R1, VDD to VCAS
    c.device("rppd", *at(192.0, 30.0), rotation=1, w="1u", l="5u", b="0")
    rect("Metal1", 172.0, 30.1, 186.87, 30.9)
    c.via("Metal1", "Metal2", *at(172.5, 30.5))
    rect("Metal1", 192.13, 30.1, 199.4, 30.9)
    c.via("Metal1", "TopMetal1", *at(199.0, 30.5))

    # M3e: drain and gate on IREF, source on VDD
    c.device("nmos", *at(186.0, 7.0), w="0.5u", l="1u", ng="1")
    rect("GatPoly", 186.34, 7.5, 187.34, 8.13)
    rect("Cont", 186.76, 7.87, 186.92, 8.03)
    rect("Metal1", 184.9, 7.82, 186.98, 8.08)
    rect("Metal1", 186.07, 7.5, 186.23, 8.08)
    c.via("Metal1", "Metal3", *at(185.25, 7.95))
    rect("Metal3", 184.9, 7.6, 185.6, 10.4)
    rect("Metal1", 187.45, 7.0, 199.4, 7.5)
    c.via("Metal1", "TopMetal1", *at(199.0, 7.25))

    # VDD, IREF and VCAS out of the cluster
    rect("TopMetal1", 197.0, 4.0, 201.0, ARM[1] - oy)
    c.rect("TopMetal1", at(197.0, 0)[0], ARM[0], EDGE, ARM[1])
    c.rect("Metal3", -0.4, oy + 9.6, at(185.6, 0)[0], oy + 10.4)
    c.rect("TopMetal1", 20.5, oy + 52.68, at(173.04, 0)[0], oy + 54.32)


def draw_bias(c, edges):
    draw_replica(c, edges)
    draw_branch(c)

    # Cb (1.95 pF) over the replica
    c.device("cmim", -18.0, SLOT + 25.6, w="36u", l="36u")
    c.rect("Metal5", -4.0, SLOT + 61.0, 4.0, VCAS_Y)

    # VCAS strap to the decaps
    c.via("Metal3", "TopMetal1", 22.0, CY + edges["y2"] + 0.575)
    c.rect("TopMetal1", 20.5, CY + edges["y2"] - 0.3, 23.5, VCAS_Y + 2.0)

    # VCAS decaps xcc1..3 (16.2 pF) on one VSS sheet
    for x in (-93.2, -30.0, 33.2):
        c.device("cmim", x, VCAS_Y, w="60u", l="60u")
    for x in (-33.8, 29.4):
        c.rect("TopMetal1", x, VCAS_Y + 20.0, x + 4.4, VCAS_Y + 36.0)
    c.rect("Metal5", -93.8, VCAS_Y - 0.6, 93.8, SHEET_TOP)
    for sign in (-1, 1):  # narrow, since bare Metal5 wider than 30 um needs slits
        c.rect("Metal5", sign * 93.0, VCAS_Y + 23.0, sign * VSS_TRUNK[1], VCAS_Y + 33.0)


def draw_supply_decap(c):
    """Damped supply decap: 16 cmim of 70 x 70 (118 pF) over one dmid sheet, and an 80 x 1 um rppd to the VSS sheet."""
    side, pitch, x0, y0 = DECAP_SIDE, DECAP_PITCH, -144.8, SHEET_TOP + 2.0
    inset = 0.45  # the PCell's top plate stops 0.35 um inside a 70 um MIM
    for row in range(4):
        for col in range(4):
            c.device("cmim", x0 + col * pitch, y0 + row * pitch, w=f"{side}u", l=f"{side}u")
    c.rect("Metal5", x0 - 0.6, SHEET_TOP + 0.8, x0 + 3 * pitch + side + 0.6, y0 + 3 * pitch + side + 0.6)
    for row in range(4):
        yc = y0 + side / 2 + row * pitch
        for col in range(3):
            c.rect("TopMetal1", x0 + col * pitch + side - inset, yc - 8.0, x0 + (col + 1) * pitch + inset, yc + 8.0)
        c.rect("TopMetal1", -EDGE, yc - 8.0, x0 + inset, yc + 8.0)
        c.rect("TopMetal1", x0 + 3 * pitch + side - inset, yc - 8.0, EDGE, yc + 8.0)
    for row in range(3):
        for col in range(4):
            xc = x0 + col * pitch + side / 2
            c.rect("TopMetal1", xc - 8.0, y0 + row * pitch + side - inset, xc + 8.0, y0 + (row + 1) * pitch + inset)
    c.device("rppd", -40.0, SHEET_TOP - 0.1, w="80u", l="1u", b="0")
    for k in range(5):
        c.via("Metal1", "Metal5", -32.0 + 16.0 * k, SHEET_TOP - 0.38, columns=30, rows=1)
        c.via("Metal1", "Metal5", -32.0 + 16.0 * k, SHEET_TOP + 1.18, columns=30, rows=1)


# the cell

def draw_bistune_diff(layout, detector=None):
    top = layout.create_cell("bistune_diff")
    c = Canvas(layout, top)
    unit = 2.2  # 7.6 fF, with a 2.9 um switch in the same 8.7 x 8.8 um cell
    bank = bistune.draw_trim_bank(layout, "trim_bank_diff", unit, 2.9)
    mim = bistune.mim_corner(unit)
    # The kit's 2.2 um MIM has a 1.26 um TopMetal1 plate, under TM1.a; the dummies' plates, which no G strip
    # covers, are widened here.
    patch = Canvas(layout, bank)
    for row in range(6):
        for col in range(6):
            if 1 <= row <= 4 and 1 <= col <= 4 and bistune.PATTERN[row - 1][col - 1] != "D":
                continue
            x, y = col * bistune.PX, row * PY
            patch.rect("TopMetal1", x + mim[0] + 0.11, y + 4.18, x + mim[0] + unit - 0.11, y + mim[1] + unit - 0.11)
    core, edges = draw_core(layout)
    half = draw_half(layout, bank, core, edges)
    place(c, half, 0, 0)
    place(c, half, 0, 0, mirror=True)
    draw_bias(c, edges)
    draw_supply_decap(c)

    # trim code lines under the cores
    spine = dict(LEFT)
    for k, y in enumerate(T_LINE):
        x = BX + spine[f"T{k}"]
        c.rect("Metal4", x - 0.3, y, -x + 0.3, y + 0.6)
        for sign in (1, -1):
            c.via("Metal3", "Metal4", sign * x, y + 0.3, 1, 1)
        c.label(f"T{k}", "Metal4", x + 1.0, y + 0.3)

    # ports
    y_top = CY + edges["top"]
    for name, sign in (("P", -1), ("N", 1)):
        c.label("RFIN" + name, "Metal5", sign * 138.8, SLOT - 28.0)
        c.label("SRC" + name, "Metal2", sign * 65.0, SLOT + 1.0)
        c.label("OUT" + name, "Metal2", sign * (-CX - 20.0), y_top - 0.3)
    c.label("VSS", "Metal2", -120.0, sum(VSS_RAIL) / 2)
    c.label("VDD", "Metal2", -120.0, sum(VDD_RAIL) / 2)
    c.label("IREF", "Metal3", 6.0, CY + 0.9)

    if detector is not None:
        place(c, detector, -SLOT / 2, 0)
        for name, x in DETECTOR_PINS:
            c.label(name, "Metal3", x - SLOT / 2, 0.5)

    top.transform(pya.DTrans(pya.DVector(EDGE, 0)))
    return top


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    detector = draw_resonance_detector(ly, draw_detector_comparator(ly))
    draw_bistune_diff(ly, detector)
    path = globals().get("out", "build/bistune_diff.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    print(path, ly.cell("bistune_diff").dbbox())

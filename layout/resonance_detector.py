"""Draws the resonance detector with its four lo drives from the kit's PCells (library SG13_dev).

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resonance_detector.py
-rd out=build/resonance_detector.gds [-rd comparator=GDS]. Units are um. Every device terminal is brought
to Metal2 on a 0.51 um grid and dropped on Metal3 to the track of its net; tracks run on Metal2 inside a
block and on Metal4 between blocks. The N half is the P half drawn mirrored about x = 90.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bistune import Canvas  # noqa: E402

WIDTH = 180.0
AXIS = 90.0
HALF = 0.145  # half a wire


def col(i):
    """Grid columns at the strip pitch of a 0.13 um device, symmetric about the axis (column 175)."""
    return round(0.75 + 0.51 * i, 3)


class Side:
    """Draws in the left half's coordinates; mirrored, every x becomes 2 * axis - x."""

    def __init__(self, canvas, mirrored=False, axis=AXIS):
        self.c, self.mirrored, self.axis = canvas, mirrored, axis

    def x(self, x):
        return 2 * self.axis - x if self.mirrored else x

    def rect(self, layer, x1, y1, x2, y2):
        a, b = sorted((self.x(x1), self.x(x2)))
        self.c.rect(layer, a, min(y1, y2), b, max(y1, y2))

    def device(self, pcell, x, y, **params):
        variant = self.c.layout.create_cell(pcell, "SG13_dev", params)
        if self.mirrored:
            transform = pya.DTrans(pya.DTrans.M90, pya.DVector(self.x(x), y))
        else:
            transform = pya.DTrans(pya.DVector(x, y))
        self.c.cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
        return variant

    def label(self, name, metal, x, y):
        self.c.label(name, metal, self.x(x), y)

    def cut(self, layer, x, y, size=0.19):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, y, x1, x2, width=0.29):
        self.rect(layer, min(x1, x2) - HALF, y - width / 2, max(x1, x2) + HALF, y + width / 2)

    def vline(self, layer, x, y1, y2, width=0.29):
        self.rect(layer, x - width / 2, min(y1, y2) - HALF, x + width / 2, max(y1, y2) + HALF)

    def via(self, lower, x, y):
        """One cut from metal lower to the metal above, with square landings on both."""
        names = ["Metal1", "Metal2", "Metal3", "Metal4"]
        k = names.index(lower)
        self.cut(["Via1", "Via2", "Via3"][k], x, y)
        for metal in names[k:k + 2]:
            self.rect(metal, x - HALF, y - HALF, x + HALF, y + HALF)

    def stack(self, x, y):
        """Metal2 to Metal4 at one point; the Metal3 between is drawn long enough for its minimum area."""
        self.via("Metal2", x, y)
        self.via("Metal3", x, y)
        self.vline("Metal3", x, y - 0.15, y + 0.15)

    def drop(self, x, y, track_y, track="Metal2"):
        """Metal3 from a terminal's Metal2 at (x, y) to the track of its net at track_y."""
        self.via("Metal2", x, y)
        self.vline("Metal3", x, y, track_y)
        self.via("Metal2" if track == "Metal2" else "Metal3", x, track_y)


def mos(s, kind, i, y, w, l, ng, drain, gate, source, flip=False, low=()):
    """One MOS PCell, its first strip on column i and its active from y. Every strip gets a Metal2 pad at
    the active's lower end (upper end when flip) and the gate a bar and pad beyond the other end. Returns
    the strips' pads as (x, y, net) and the gate's."""
    fw = w / ng
    x = col(i) - 0.15
    variant = s.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    layout = variant.layout()
    metal1 = pya.Region(variant.begin_shapes_rec(layout.layer(8, 0))).merged()
    poly = pya.Region(variant.begin_shapes_rec(layout.layer(5, 0))).merged()
    strips = sorted((b.bbox().to_dtype(layout.dbu) for b in metal1.each()), key=lambda b: b.left)
    fingers = sorted((b.bbox().to_dtype(layout.dbu) for b in poly.each()), key=lambda b: b.left)
    top, bottom = y + max(fw, strips[0].top), y + min(0, strips[0].bottom)
    pads = []
    for k, b in enumerate(strips):
        net = source if k % 2 == 0 else drain
        up = flip and net not in low
        sx = x + b.center().x
        if b.height() < 0.29:
            py = y + b.center().y
        else:
            py = (y + b.top - HALF) if up else (y + b.bottom + HALF)
        s.rect("Metal1", sx - HALF, py - HALF - 0.06 * (not up), sx + HALF, py + HALF + 0.06 * up)
        s.cut("Via1", sx, py)
        s.rect("Metal2", sx - HALF, py - HALF if up else py - 0.40, sx + HALF, py + 0.40 if up else py + HALF)
        pads.append((sx, py, net))
    gy = bottom - 0.40 if flip else top + 0.40
    for b in fingers:
        s.rect("GatPoly", x + b.left, bottom if flip else top, x + b.right, gy)
    contacts = [x + b.center().x for b in strips[::2]] if ng > 1 else [x + strips[0].center().x]
    s.rect("GatPoly", contacts[0] - 0.15, gy - 0.15, max(contacts[-1] + 0.15, x + fingers[-1].right), gy + 0.15)
    for cx in contacts:
        s.cut("Cont", cx, gy, 0.16)
    s.rect("Metal1", contacts[0] - HALF, gy - HALF - 0.06 * flip, contacts[-1] + HALF, gy + HALF + 0.06 * (not flip))
    s.cut("Via1", contacts[0], gy)
    s.rect("Metal2", contacts[0] - HALF, gy - (0.40 if flip else HALF), contacts[0] + HALF,
           gy + (HALF if flip else 0.40))
    return pads, (contacts[0], gy, gate)


def resistor(s, kind, x, y, w, l, b=0):
    """A poly resistor drawn upright from (x, y); returns its two ends' Metal2 pads, the lower first."""
    s.device(kind, x, y, w=f"{w}u", l=f"{l}u", b=str(b))
    if b == 0:
        ends = [(x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)]
    else:
        ends = [(x + w / 2, y - 0.28), (x + (b + 1) * (w + 0.18) - 0.18 - w / 2, y - 0.29)]
    for n, (ex, ey) in enumerate(ends):
        s.cut("Via1", ex, ey)
        out = 0.36 if (n == 1 and b == 0) else -0.36
        s.rect("Metal2", ex - HALF, min(ey - HALF, ey + out), ex + HALF, max(ey + HALF, ey + out))
    return ends


def mim(s, tx, y, side, tab="below"):
    """cmim of side x side from y, its top plate's TopMetal1 flush with a tab that leads it out of the edge
    named by tab at x = tx to a via stack down to Metal4. Returns that Metal4 landing and a spot for the
    bottom plate's (MINUS) Via4 on the far edge."""
    variant = s.c.layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    metal = pya.Region(variant.begin_shapes_rec(variant.layout().layer(126, 0)))
    x = tx - 0.82 - metal.bbox().left * variant.layout().dbu
    s.device("cmim", x, y, w=f"{side}u", l=f"{side}u")
    if tab == "below":
        ty = y - 1.3
        s.rect("TopMetal1", tx - 0.82, ty - 0.82, tx + 0.82, y + 1.0)
    else:
        ty = y + side + 1.3
        s.rect("TopMetal1", tx - 0.82, y + side - 1.0, tx + 0.82, ty + 0.82)
    s.cut("TopVia1", tx, ty, 0.42)
    s.rect("Metal5", tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31)
    s.cut("Via4", tx, ty)
    s.rect("Metal4", tx - HALF, ty - HALF, tx + HALF, ty + HALF)
    return (tx, ty), (x + side / 2, y - 0.3 if tab == "above" else y + side + 0.3)


def plate(s, x, y):
    """Via4 from a bottom plate's Metal5 margin down to a Metal4 landing."""
    s.cut("Via4", x, y)
    s.rect("Metal4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def sense(s, x, y):
    """The sense finger, one rfnmos finger of 2 um at (x, y). Returns the Metal2 spots of its source, drain, gate
    (with a Metal3 landing) and guard ring."""
    s.device("rfnmos", x, y, w="2u", l="0.13u", ng="1")
    s.rect("Metal2", x + 1.19, y + 1.30, x + 3.09, y + 1.50)
    s.rect("Metal2", x + 1.19, y + 1.82, x + 3.09, y + 2.02)
    s.rect("Metal1", x + 1.7, y + 2.275, x + 1.99, y + 2.565)
    s.cut("Via1", x + 1.845, y + 2.42)
    s.rect("Metal2", x + 1.7, y + 2.275, x + 1.99, y + 2.82)
    s.via("Metal2", x + 1.845, y + 2.7)
    s.rect("Metal1", x - 0.34, y + 1.255, x + 0.3, y + 1.545)
    s.cut("Via1", x - 0.195, y + 1.40)
    s.rect("Metal2", x - 0.34, y + 1.255, x - 0.05, y + 1.80)
    return (x + 2.9, y + 1.40), (x + 1.34, y + 1.92), (x + 1.845, y + 2.555), (x - 0.195, y + 1.40)


def tie(s, kind, x, y):
    """A 1 um substrate or well tie with its lower left at (x, y); returns its Metal2 pad."""
    s.device(kind, x, y, w="1u", l="1u")
    s.cut("Via1", x + 0.5, y + 0.5)
    s.rect("Metal2", x + 0.355, y + 0.2, x + 0.645, y + 0.8)
    return x + 0.5, y + 0.5


def to_tracks(s, pads, tracks, layer="Metal2"):
    """Drops every pad whose net has a track in tracks to it, and draws the tracks over their pads' span."""
    spans = {}
    for px, py, net in pads:
        if net not in tracks:
            continue
        ty = tracks[net]
        s.drop(px, py, ty, layer)
        lo, hi = spans.get(net, (px, px))
        spans[net] = (min(lo, px), max(hi, px))
    for net, (lo, hi) in spans.items():
        s.hline(layer, tracks[net], lo, hi)


# lo drive

DRIVE_WIDTH, DRIVE_HEIGHT = 22.0, 15.9
DRIVE_D = col(38)  # the output leaves upwards on Metal3 here
DRIVE_LO, DRIVE_EN = 8.62, 8.11  # Metal2 inputs at the left edge


def draw_lo_drive(layout):
    cell = layout.create_cell("lo_drive")
    s = Side(Canvas(layout, cell))
    s.rect("Metal2", 0, 0, DRIVE_WIDTH, 0.6)
    s.rect("Metal2", 0, 15.3, DRIVE_WIDTH, DRIVE_HEIGHT)

    # n row, gates above; the long keeper has its stack end on the left
    strips, gates = [], []
    for args in (("nmos", 0, 3.2, 3, 0.13, 1, "gated", "LO", "stack"), ("nmos", 3, 3.2, 3, 0.13, 1, "stack", "EN", "VSS"),
                 ("nmos", 6, 3.2, 3, 0.13, 1, "D", "gated", "VSS"), ("nmos", 11, 3.2, 0.5, 0.13, 1, "off", "EN", "VSS"),
                 ("nmos", 15, 3.2, 0.15, 10, 1, "VSS", "off", "stack")):
        pads, gate = mos(s, *args)
        strips += pads
        gates.append(gate)
    to_tracks(s, strips, {"VSS": 0.3, "stack": 1.2, "D": 1.71, "gated": 2.22, "off": 2.22})

    # p row, gates below, in one well
    strips = []
    for args in (("pmos", 0, 10.4, 2, 0.13, 1, "gated", "LO", "VDD"), ("pmos", 3, 10.4, 2, 0.13, 1, "gated", "EN", "VDD"),
                 ("pmos", 6, 10.4, 6, 0.13, 2, "D", "gated", "VDD"), ("pmos", 11, 10.4, 0.5, 0.13, 1, "off", "EN", "VDD")):
        pads, gate = mos(s, *args, flip=True)
        strips += pads
        gates.append(gate)
    to_tracks(s, strips, {"VDD": 15.6, "gated": 14.2, "D": 14.2, "off": 14.71})
    s.rect("NWell", 0, 9.75, DRIVE_WIDTH, DRIVE_HEIGHT)

    # gates joined across the middle
    for x, y, net in gates:
        s.via("Metal2", x, y)
        s.vline("Metal3", x, y, 7.6 if net == "off" else 10.0)
    for y, taps in ((7.6, (2, 6)), (7.6, (13, 15)), (DRIVE_EN, (3, 11)), (DRIVE_LO, (0,))):
        s.hline("Metal2", y, col(taps[0]), col(taps[-1]))
        for i in taps:
            s.via("Metal2", col(i), y)
    s.hline("Metal2", DRIVE_EN, 0.145, col(3))
    s.hline("Metal2", DRIVE_LO, 0.145, col(0))

    # gated, off and D from the n row's tracks to the p row's
    for i, low, high, first in ((2, 2.22, 14.2, 1), (13, 2.22, 14.71, 12), (38, 1.71, 14.2, 7)):
        s.vline("Metal3", col(i), low, high)
        for y in (low, high):
            s.via("Metal2", col(i), y)
            s.hline("Metal2", y, col(first), col(i))
    s.hline("Metal2", 14.2, col(1), col(4))
    s.vline("Metal3", DRIVE_D, 14.2, DRIVE_HEIGHT - HALF)

    # ties
    x, y = tie(s, "ptap1", 11.5, 5.0)
    s.drop(x, y, 0.3)
    x, y = tie(s, "ntap1", 20.6, 11.0)
    s.drop(x, y, 15.6)
    return cell


# the detector

COMPARATOR = (50.0, 16.0)
BOTTOM_PINS = {"LOIP": 55, "LOQN": 65, "EN": 80, "CHOP": 85, "DEC": 90, "EQB": 95, "STROBE": 100, "LOQP": 115,
               "LOIN": 125}
PAIRS = {"dip": "din", "dqn": "dqp", "platep": "platen", "MP": "MN", "YP": "YN", "SP": "SN", "GP": "GN",
         "MA": "MB", "FA": "FB", "GA": "GB", "LOIP": "LOIN", "LOQN": "LOQP"}
PAIRS.update({b: a for a, b in list(PAIRS.items())})

# source bus, switches and plates
SP_Y, VSS_TOP, Y_TRACK = 177.5, 176.0, 169.5
SWITCH_Y = 165.0
SWA_Y, SWB_Y, PLATEN_Y, PLATEP_Y, ENB_TOP = 163.6, 163.09, 162.58, 162.07, 161.56
PA, NB, CLAMP = 162, 168, 157  # first strip columns
FEED = col(172)  # halfway between the plate's two switches, so that its wires to SP and SN are equal
# mims: each drive's trunk rises beside its lower mim to a tee between the taps of its two loads
GAP_Y = 147.0
DIP_TAP, DQN_TAP = 79.0, 54.5
DRIVE_Y = 112.0
DRIVES = (DQN_TAP - 2.0 - DRIVE_D, DIP_TAP - 2.0 - DRIVE_D)
# quad: the upper pair's pads face the lower pair's across the MA, MB and crossing tracks
QUAD = 171
Q_LOW, Q_HIGH = 130.0, 135.35
CROSS_Y = (134.74, 133.72, 133.21)  # YP's left and YN's right half, YP's right half, YN's left half
MA_Y, MB_Y = 134.23, 132.7
# quad gate bias, drive inputs
BIAS_X, BIAS_Y, MP_RUN = 44.0, 130.0, GAP_Y - 14.7
ON_X, LOQN_X, LOIP_X, LOIP_GAP, ON_GAP = 31.2, 30.4, 40.0, 55.1, 55.9
VSS_BIAS = 128.9


def twin(name):
    return PAIRS.get(name, name)


def halves(c):
    return [(Side(c), lambda n: n), (Side(c, True), twin)]


def draw_front(c):
    for s, n in halves(c):
        # source bus and the switches under it
        s.rect("Metal2", 21, 177.0, 29, 180)
        s.hline("Metal2", SP_Y, 21, col(NB + 4), width=1.0)
        s.hline("Metal2", VSS_TOP, 1.5, AXIS)
        tracks = {n("SP"): SP_Y, n("SN"): SP_Y, "platep": PLATEP_Y, "platen": PLATEN_Y}
        for i, drain, gate, source in ((PA, "platep", "swa", "SP"), (NB, "platen", "swb", "SP")):
            pads, (gx, gy, _) = mos(s, "nmos", i, SWITCH_Y, 40, 0.13, 4, n(drain), gate, n(source), flip=True,
                                    low=(n(drain),))
            for px, py, net in pads:
                s.drop(px, py, tracks[net], "Metal2" if net == n(source) else "Metal4")
            s.drop(gx, gy, SWA_Y if gate == "swa" else SWB_Y)
        s.hline("Metal2", SWA_Y, col(PA), AXIS)
        s.hline("Metal2", SWB_Y, col(NB), AXIS)
        s.hline("Metal4", tracks[n("platep")], col(CLAMP + 1), AXIS)
        s.hline("Metal4", tracks[n("platen")], col(NB + 1), AXIS)

        # clamp
        pads, (gx, gy, _) = mos(s, "nmos", CLAMP, SWITCH_Y, 0.5, 0.13, 1, n("platep"), "enb", "VSS", flip=True,
                                low=(n("platep"),))
        s.drop(*pads[0][:2], VSS_TOP)
        s.drop(*pads[1][:2], tracks[n("platep")], "Metal4")
        s.drop(gx, gy, ENB_TOP)

        # sense finger under its gate pin, its drain on a Metal4 track to the quad
        (sx, sy), (dx, dy), (gx, gy), (bx, by) = sense(s, 43.155, 172.0)
        s.rect("Metal3", gx - 0.25, gy, gx + 0.25, 180)
        s.rect("Metal3", 44, 178.4, 46, 180)
        s.drop(sx, sy, SP_Y)
        s.drop(dx, dy, Y_TRACK, "Metal4")
        s.drop(bx, by, VSS_TOP)
        s.hline("Metal4", Y_TRACK, dx, col(174))
        s.via("Metal3", col(174), Y_TRACK)
        s.vline("Metal3", col(174), Y_TRACK, CROSS_Y[2 if s.mirrored else 1])
        s.via("Metal2", col(174), CROSS_Y[2 if s.mirrored else 1])

        # injection mims on one bottom plate, fed from FEED
        mim(s, DIP_TAP, GAP_Y + 3.0, 8.95, "below")
        mim(s, DQN_TAP, GAP_Y + 3.0, 4.8, "below")
        s.rect("Metal5", DQN_TAP + 2.4, GAP_Y + 3.0, DIP_TAP - 1.0, GAP_Y + 4.0)
        s.rect("Metal5", DIP_TAP + 7.0, GAP_Y + 11.0, FEED + 0.45, GAP_Y + 13.75)
        plate(s, FEED, GAP_Y + 13.4)
        for y in (GAP_Y + 13.4, tracks[n("platep")]):
            s.via("Metal3", FEED, y)
        s.vline("Metal3", FEED, GAP_Y + 13.4, tracks[n("platep")])

    # ties on the axis
    center = Side(c)
    x, y = tie(center, "ptap1", AXIS - 0.5, 168.0)
    center.drop(x, y, VSS_TOP)
    x, y = tie(center, "ptap1", AXIS - 0.5, 124.5)
    center.drop(x, y, DRIVE_Y + 0.3)


def draw_drives(c, drive):
    for s, n in halves(c):
        # each drive's second load: the quad's coupling for lo i, the 102 fF load for lo q
        (ctx, cty), (cmx, cmy) = mim(s, DIP_TAP, GAP_Y - 3.0 - 5.2, 5.2, "above")
        _, (lmx, lmy) = mim(s, DQN_TAP, GAP_Y - 3.0 - 8.25, 8.25, "above")
        for tap in (DIP_TAP, DQN_TAP):
            s.vline("Metal4", tap, GAP_Y - 1.8, GAP_Y + 1.8)
            s.hline("Metal4", GAP_Y, tap - 2.0, tap)
            s.via("Metal3", tap - 2.0, GAP_Y)
            s.vline("Metal3", tap - 2.0, DRIVE_Y + DRIVE_HEIGHT, GAP_Y)
        for x0 in DRIVES:
            mirror = pya.DTrans.M90 if s.mirrored else pya.DTrans.R0
            c.cell.insert(pya.DCellInstArray(drive.cell_index(), pya.DTrans(mirror, pya.DVector(s.x(x0), DRIVE_Y))))
        plate(s, lmx, lmy)
        s.drop(lmx, VSS_BIAS, lmy, "Metal4")

        # the shunt under the coupling mim, both on MP
        (stx, sty), (smx, smy) = mim(s, DIP_TAP, GAP_Y - 16.0 - 5.2, 5.2, "above")
        plate(s, cmx, cmy)
        s.hline("Metal4", cmy, stx, cmx)
        s.vline("Metal4", stx, sty, cmy)
        plate(s, smx, smy)
        s.drop(smx, DRIVE_Y + 0.3, smy, "Metal4")

        # quad gate bias, both resistors' MP ends at the bottom
        low, high = resistor(s, "rhigh", BIAS_X, BIAS_Y, 0.5, 37)
        mp, vss = resistor(s, "rhigh", BIAS_X + 2.5, BIAS_Y, 0.5, 36.43, 5)
        s.hline("Metal2", low[1], low[0], mp[0])
        s.drop(mp[0], mp[1], MP_RUN, "Metal4")
        s.hline("Metal4", MP_RUN, mp[0], DIP_TAP)
        s.rect("Metal2", vss[0] - HALF, VSS_BIAS, vss[0] + HALF, vss[1])
        s.hline("Metal2", VSS_BIAS, 1.5, lmx)
        s.via("Metal2", 1.5, VSS_BIAS)
        s.hline("Metal2", high[1], ON_X, high[0])
        s.via("Metal2", ON_X, high[1])

        # the lo q drive's two dummy gates, beside its trunk
        for i in (103, 106):
            pads, (gx, gy, _) = mos(s, "nmos", i, VSS_BIAS + 0.4, 2, 0.13, 1, "VSS", n("dqn"), "VSS")
            s.hline("Metal2", gy, DQN_TAP - 2.0, gx)
        s.via("Metal2", DQN_TAP - 2.0, gy)
        s.rect("Metal2", col(103) - HALF, VSS_BIAS, col(107) + HALF, VSS_BIAS + 0.4)

        # drive inputs: lo q from the left, lo i and on for the inner drive through the gap between them
        s.vline("Metal3", LOQN_X, ROWS[1], DRIVE_Y + DRIVE_LO)
        s.vline("Metal3", ON_X, ROWS[8], high[1])
        s.vline("Metal3", LOIP_X, ROWS[0], 110.0)
        s.hline("Metal4", 110.0, LOIP_X, LOIP_GAP)
        s.hline("Metal4", DRIVE_Y + 9.1, ON_X, ON_GAP)
        for x, y1, y2 in ((LOIP_GAP, 110.0, DRIVE_Y + DRIVE_LO), (ON_GAP, DRIVE_Y + 9.1, DRIVE_Y + DRIVE_EN)):
            s.vline("Metal3", x, y1, y2)
        for x in (LOIP_X, LOIP_GAP):
            s.via("Metal3", x, 110.0)
        for x in (ON_X, ON_GAP):
            s.via("Metal3", x, DRIVE_Y + 9.1)
        for x, y, x0 in ((LOQN_X, DRIVE_LO, DRIVES[0]), (ON_X, DRIVE_EN, DRIVES[0]), (LOIP_GAP, DRIVE_LO, DRIVES[1]),
                         (ON_GAP, DRIVE_EN, DRIVES[1])):
            s.via("Metal2", x, DRIVE_Y + y)
            s.hline("Metal2", DRIVE_Y + y, x, x0)

        # supplies: spines at the edges, the drives' rails out to them
        s.rect("Metal3", 1.0, 0, 2.0, 176.3)
        s.rect("Metal3", 2.6, 4.0, 3.6, 128.0)
        s.rect("Metal2", 1.0, DRIVE_Y, AXIS, DRIVE_Y + 0.6)
        s.rect("Metal2", 2.6, DRIVE_Y + 15.3, DRIVES[1] + DRIVE_WIDTH, DRIVE_Y + DRIVE_HEIGHT)
        for y in (1.5, DRIVE_Y + 0.3, VSS_TOP):
            s.via("Metal2", 1.5, y)
        for y in (5.5, DRIVE_Y + 15.6):
            s.via("Metal2", 3.1, y)

        # quad: YP and YN cross between the rows, on the sources' own columns
        high = mos(s, "nmos", QUAD, Q_HIGH, 2, 0.13, 1, "MA", n("MP"), n("YP"))
        low = mos(s, "nmos", QUAD, Q_LOW, 2, 0.13, 1, "MB", n("MP"), n("YN"), flip=True)
        s.drop(*high[0][0][:2], CROSS_Y[0])
        s.drop(*high[0][1][:2], MA_Y)
        s.drop(*low[0][0][:2], CROSS_Y[1] if s.mirrored else CROSS_Y[2])
        s.drop(*low[0][1][:2], MB_Y)
        for gx, gy, _ in (high[1], low[1]):
            s.hline("Metal2", gy, gx, col(QUAD - 2))
            s.via("Metal2", col(QUAD - 2), gy)
        s.vline("Metal3", col(QUAD - 2), low[1][1], cmy)
        s.via("Metal3", col(QUAD - 2), cmy)
        s.hline("Metal4", cmy, cmx, col(QUAD - 2))
        s.hline("Metal2", CROSS_Y[0], col(QUAD), col(174))
        s.via("Metal2", col(174), CROSS_Y[0])
        s.hline("Metal2", MA_Y, col(QUAD + 1), AXIS)
        s.hline("Metal2", MB_Y, col(QUAD + 1), AXIS)
    c.rect("Metal2", col(174) - HALF, CROSS_Y[1] - HALF, col(QUAD + 8) + HALF, CROSS_Y[1] + HALF)
    c.rect("Metal2", col(QUAD) - HALF, CROSS_Y[2] - HALF, col(176) + HALF, CROSS_Y[2] + HALF)


# gain stages: fingers A B B A on each side, the tails on the axis
ROW1, ROW2 = 100.0, 91.69
STAGE = (160, 163, 166, 169)
GATE_TRACKS = {"MA": 106.6, "MB": 107.11}
# each tail is drawn on both sides of its pair's tracks, so that A and B have the same neighbours
FIRST_TRACKS = {"ftail": 99.39, "FA": 98.88, "FB": 98.37}
SECOND_TRACKS = {"gtail": 91.05, "GA": 90.54, "GB": 90.03}
SHIELDS = {"ftail": 97.86, "gtail": 89.52}
FRES_Y, GRES_Y, TAIL_RUN = 107.75, 86.7, 111.4
MA_DOWN = 165  # column from the quad's MA track down to the first stage's gates
BANK_X, BANK_VDD = 50.0, 109.0  # the loads hang from here, between GA's column and the filter
FILTER_TAP = 57.0
GA_X = 48.0
LOGIC = 13  # first column of each logic block
LOGIC_Y = 14.0
def draw_gain(c):
    for s, n in halves(c):
        # first stage over the second, each row's drains on tracks shared with the next row's gates
        for k, i in enumerate(STAGE):
            a = n if k in (0, 3) else (lambda v, n=n: twin(n(v)))
            pads, gate = mos(s, "nmos", i, ROW1, 5, 0.2, 1, a("FA"), a("MA"), "ftail")
            for px, py, net in pads:
                s.drop(px, py, FIRST_TRACKS[net])
            s.drop(gate[0], gate[1], GATE_TRACKS[gate[2]])
            pads, gate = mos(s, "nmos", i, ROW2, 5, 0.2, 1, a("GA"), a("FA"), "gtail")
            for px, py, net in pads:
                s.drop(px, py, SECOND_TRACKS[net])
            s.drop(gate[0], gate[1], FIRST_TRACKS[gate[2]])
        for tracks in (GATE_TRACKS, FIRST_TRACKS, SECOND_TRACKS, SHIELDS):
            for net, y in tracks.items():
                s.hline("Metal2", y, col(STAGE[0]), AXIS)

        # the quad's output down to the first stage, and on to its load and filter
        s.vline("Metal3", col(MA_DOWN), MA_Y if not s.mirrored else MB_Y, GATE_TRACKS[n("MA")])
        s.via("Metal2", col(MA_DOWN), MA_Y if not s.mirrored else MB_Y)
        s.via("Metal2", col(MA_DOWN), GATE_TRACKS[n("MA")])
        s.hline("Metal2", MA_Y if not s.mirrored else MB_Y, col(MA_DOWN), col(QUAD + 1))
        (ftx, fty), (fmx, fmy) = mim(s, FILTER_TAP, 78.0, 18.3, "above")
        s.vline("Metal4", ftx, fty, GATE_TRACKS[n("MA")])
        s.stack(ftx, GATE_TRACKS[n("MA")])
        plate(s, fmx, fmy)
        s.hline("Metal4", fmy, 1.5, 79.5)
        s.via("Metal3", 1.5, fmy)

        # loads hanging from VDD
        ma = resistor(s, "rppd", BANK_X, BANK_VDD - 15.68, 1, 15.4)
        fa = resistor(s, "rppd", BANK_X + 2.0, BANK_VDD - 25.28, 0.5, 25)
        ga = resistor(s, "rppd", BANK_X + 3.5, BANK_VDD - 25.28, 0.5, 25)
        s.hline("Metal2", BANK_VDD, 3.1, ga[1][0])
        s.via("Metal2", 3.1, BANK_VDD)
        for (ex, ey), ty in ((ma[0], GATE_TRACKS[n("MA")]), (fa[0], FIRST_TRACKS[n("FA")]),
                             (ga[0], SECOND_TRACKS[n("GA")])):
            s.drop(ex, ey, ty)
            s.hline("Metal2", ty, min(ex, GA_X) if ty == SECOND_TRACKS[n("GA")] else ex, col(STAGE[0]))

        # GA to the comparator
        s.via("Metal2", GA_X, SECOND_TRACKS[n("GA")])
        s.vline("Metal3", GA_X, COMPARATOR[1] + 40.0, SECOND_TRACKS[n("GA")])
        s.rect("Metal3", GA_X - HALF, COMPARATOR[1] + 39.5, COMPARATOR[0], COMPARATOR[1] + 40.5)

        # ties beside the rows
        x, y = tie(s, "ptap1", 79.0, 95.5)
        s.drop(x, y, fmy, "Metal4")

    # tails on the axis
    center = Side(c)
    pads, gate = mos(center, "nmos", 174, 108.4, 4, 0.13, 2, "ftail", "on", "fres")
    for px, py, net in pads:
        center.drop(px, py, SHIELDS["ftail"] if net == "ftail" else FRES_Y)
    center.via("Metal2", col(175), FIRST_TRACKS["ftail"])
    center.hline("Metal2", FRES_Y, col(172), col(176))
    center.drop(col(172), FRES_Y, TAIL_RUN, "Metal4")
    center.hline("Metal4", TAIL_RUN, 15.0, col(172))
    center.hline("Metal2", gate[1], ON_X, gate[0])
    center.via("Metal2", ON_X, gate[1])
    pads, gate = mos(center, "nmos", 174, 84.0, 4, 0.13, 2, "gtail", "on", "gres", flip=True)
    for px, py, net in pads:
        center.drop(px, py, SECOND_TRACKS["gtail"] if net == "gtail" else GRES_Y)
    center.via("Metal2", col(175), SHIELDS["gtail"])
    center.hline("Metal2", GRES_Y, col(174), col(176))
    center.via("Metal3", col(176), GRES_Y)
    center.hline("Metal4", GRES_Y, col(176), 165.0)
    center.stack(gate[0], gate[1])
    center.hline("Metal4", gate[1], ON_X, gate[0])
    center.via("Metal3", ON_X, gate[1])
    fres = resistor(center, "rppd", 14.5, 83.0, 1, 22)
    center.drop(fres[1][0], fres[1][1], TAIL_RUN, "Metal4")
    gres = resistor(center, "rppd", 164.5, 84.0, 1, 26)
    center.drop(gres[0][0], gres[0][1], GRES_Y, "Metal4")
    for (ex, ey), spine in ((fres[0], 1.5), (gres[1], 178.5)):
        center.stack(ex, ey)
        center.hline("Metal4", ey, spine, ex)
        center.via("Metal3", spine, ey)


# control logic: EN, CHOP and switch a on the left, EQB, STROBE and switch b on the right, stage k on columns
# LOGIC + 3k with its n and p device on one gate column
LEFT_LOGIC = [("enb", "EN", 0.5, 1), ("on", "enb", 1, 2), ("chopb", "CHOP", 0.5, 1), ("chopd", "chopb", 0.5, 1),
              ("nora", "chopd", 1, 2), ("nora", "enb", 1, 2), ("swab", "nora", 1, 2), ("swa", "swab", 4, 8)]
RIGHT_LOGIC = [("eq", "EQB", 0.5, 1), ("eqbd", "eq", 0.5, 1), ("strobeb", "STROBE", 0.5, 1),
               ("fire", "strobeb", 1, 2), ("norb", "chopb", 1, 2), ("norb", "enb", 1, 2), ("swbb", "norb", 1, 2),
               ("swb", "swbb", 4, 8)]
SERIES = {("nora", "chopd"): ("nora1", "VDD"), ("nora", "enb"): ("nora", "nora1"),
          ("norb", "chopb"): ("norb1", "VDD"), ("norb", "enb"): ("norb", "norb1")}  # the nor's p drain, source
MIDDLE = [19.4, 19.91, 20.42, 20.93]
LEFT_MIDDLE = {"enb": 0, "EN": 1, "chopb": 1, "nora": 1, "swab": 1, "CHOP": 2, "chopd": 2}
RIGHT_MIDDLE = {"chopb": 0, "EQB": 1, "eq": 0, "strobeb": 1, "norb": 1, "swbb": 1, "STROBE": 2, "enb": 3}
N_ROW, P_ROW, LOW_TRACK, HIGH_TRACK = 16.0, 22.1, 15.2, 24.9
# one Metal4 row a net under the comparator, with a via wherever a column meets it
ROWS = [8.0 + 0.6 * k for k in range(9)]
JOGS = [("LOIP", 0, (LOIP_X, 55)), ("DEC", 0, (90, 110)), ("LOIN", 0, (125, WIDTH - LOIP_X)),
        ("LOQN", 1, (LOQN_X, 65)), ("LOQP", 1, (115, WIDTH - LOQN_X)),
        ("EN", 2, (col(LOGIC - 2), 80)), ("STROBE", 2, (100, WIDTH - col(LOGIC - 3))),
        ("CHOP", 3, (col(LOGIC - 3), 85)), ("EQB", 3, (95, WIDTH - col(LOGIC - 2))),
        ("eqbd", 4, (70, WIDTH - col(LOGIC + 5))), ("fire", 5, (80, WIDTH - col(LOGIC + 11))),
        ("enb", 6, (col(LOGIC + 2), col(LOGIC + 29), 90, WIDTH - col(LOGIC + 29))),
        ("chopb", 7, (col(LOGIC + 8), WIDTH - col(LOGIC + 28))), ("on", 8, (col(LOGIC + 5), ON_X, WIDTH - ON_X))]


def logic(s, stages, middle):
    strips, taps = [], {}
    for k, (out, gate, wn, wp) in enumerate(stages):
        i, ng = LOGIC + 3 * k, 2 if wn == 4 else 1
        p_drain, p_source = SERIES.get((out, gate), (out, "VDD"))
        pads, (gx, gn, _) = mos(s, "nmos", i, N_ROW, wn, 0.13, ng, out, gate, "VSS")
        strips += [(x, y, net, LOW_TRACK) for x, y, net in pads]
        pads, (_, gp, _) = mos(s, "pmos", i, P_ROW, wp, 0.13, 2 * ng if ng > 1 else 1, p_drain, gate, p_source,
                               flip=True)
        strips += [(x, y, net, HIGH_TRACK) for x, y, net in pads]
        s.via("Metal2", gx, gn)
        s.via("Metal2", gx, gp)
        s.vline("Metal3", gx, gn, gp)
        taps.setdefault(gate, []).append(gx)

        # the output from the n row's track to the p row's, on the free column after the stage
        if k + 1 < len(stages) and stages[k + 1][0] == out:
            continue
        link = col(i + (5 if ng > 1 else 2))
        strips += [(link, LOW_TRACK, out, LOW_TRACK), (link, HIGH_TRACK, out, HIGH_TRACK)]
        s.vline("Metal3", link, LOW_TRACK, HIGH_TRACK)
        taps.setdefault(out, []).append(link)

    spans = {}
    for x, y, net, track in strips:
        if net in ("VSS", "VDD"):
            s.drop(x, y, LOGIC_Y + 0.3 if net == "VSS" else HIGH_TRACK + 0.75)
        elif y == track:
            s.via("Metal2", x, y)
            spans.setdefault((net, track), []).append(x)
        else:
            s.drop(x, y, track)
            spans.setdefault((net, track), []).append(x)
    for (net, track), xs in spans.items():
        s.hline("Metal2", track, min(xs), max(xs))
    for net, xs in taps.items():
        if net in middle:
            s.hline("Metal2", MIDDLE[middle[net]], min(xs), max(xs))
            for x in xs:
                s.via("Metal2", x, MIDDLE[middle[net]])

    # rails and ties
    s.rect("Metal2", 1.0, LOGIC_Y, col(LOGIC + 32), LOGIC_Y + 0.6)
    s.rect("Metal2", 2.6, HIGH_TRACK + 0.6, col(LOGIC + 32), HIGH_TRACK + 1.2)
    s.via("Metal2", 1.5, LOGIC_Y + 0.3)
    s.via("Metal2", 3.1, HIGH_TRACK + 0.9)
    s.rect("NWell", col(LOGIC) - 1.0, P_ROW - 0.9, col(LOGIC + 32), HIGH_TRACK + 1.5)
    x, y = tie(s, "ptap1", col(LOGIC + 31) - 0.5, N_ROW)
    s.drop(x, y, LOGIC_Y + 0.3)
    x, y = tie(s, "ntap1", col(LOGIC + 31) - 0.5, P_ROW + 0.6)
    s.drop(x, y, HIGH_TRACK + 0.9)


def draw_bottom(c):
    left, right = Side(c), Side(c, True)
    logic(left, LEFT_LOGIC, LEFT_MIDDLE)
    logic(right, RIGHT_LOGIC, RIGHT_MIDDLE)

    # rows under the comparator; pins rise to theirs, the comparator's inputs leave theirs
    for net, k, xs in JOGS:
        c.rect("Metal4", min(xs) - 0.15, ROWS[k] - 0.15, max(xs) + 0.15, ROWS[k] + 0.15)
        for x in xs:
            c.rect("Via3", x - 0.095, ROWS[k] - 0.095, x + 0.095, ROWS[k] + 0.095)
            c.rect("Metal3", x - HALF, ROWS[k] - HALF, x + HALF, ROWS[k] + HALF)
    for net, x in BOTTOM_PINS.items():
        k = next(row for name, row, xs in JOGS if name == net)
        c.rect("Metal3", x - 0.5, 0, x + 0.5, 2.0)
        c.rect("Metal3", x - 0.15, 0, x + 0.15, ROWS[k])
    for x, k in ((70, 4), (80, 5), (90, 6), (110, 0)):
        c.rect("Metal3", x - 0.15, ROWS[k] - 0.15, x + 0.15, COMPARATOR[1] + 0.5)

    # columns from the rows into the logic: inputs to their gates' middle rows, outputs from their links
    for s, k, jog, middle, gate in ((left, -2, 2, 1, 0), (left, -3, 3, 2, 6), (right, -2, 3, 1, 0),
                                    (right, -3, 2, 2, 6), (right, 28, 7, 0, 12), (right, 29, 6, 3, 15)):
        x = col(LOGIC + k)
        s.vline("Metal3", x, ROWS[jog], MIDDLE[middle])
        s.via("Metal2", x, MIDDLE[middle])
        s.hline("Metal2", MIDDLE[middle], x, col(LOGIC + gate))
    for s, k, jog in ((left, 2, 6), (left, 5, 8), (left, 8, 7), (right, 5, 4), (right, 11, 5)):
        s.vline("Metal3", col(LOGIC + k), ROWS[jog], LOW_TRACK)

    # switch gates and the clamps' enb up the outer columns
    for s, y, first in ((left, SWA_Y, PA), (right, SWB_Y, NB)):
        x = col(LOGIC + 26)
        s.vline("Metal3", x, HIGH_TRACK, y)
        s.via("Metal2", x, y)
        s.hline("Metal2", y, x, col(first))
    for s in (left, right):
        x = col(LOGIC + 29)
        s.vline("Metal3", x, ROWS[6], ENB_TOP)
        s.via("Metal2", x, ENB_TOP)
        s.hline("Metal2", ENB_TOP, x, col(CLAMP))

    # comparator supplies
    x0, y0 = COMPARATOR
    for s in (left, right):
        s.rect("Metal2", x0 - 1.0, y0, x0, y0 + 2.0)
        s.vline("Metal3", x0 - 0.7, 1.5, y0 + 1.0)
        s.via("Metal2", x0 - 0.7, 1.5)
        s.via("Metal2", x0 - 0.7, y0 + 1.0)
        s.rect("Metal2", 2.6, y0 + 58.0, x0, y0 + 60.0)
        s.via("Metal2", 3.1, y0 + 59.0)


def draw_resonance_detector(layout, comparator):
    cell = layout.create_cell("resonance_detector")
    c = Canvas(layout, cell)
    c.rect("Metal2", 0, 0, WIDTH, 3)
    c.rect("Metal2", 0, 4, WIDTH, 7)
    drive = draw_lo_drive(layout)
    draw_front(c)
    draw_drives(c, drive)
    draw_gain(c)
    draw_bottom(c)
    x, y = COMPARATOR
    cell.insert(pya.DCellInstArray(comparator.cell_index(), pya.DTrans(pya.DVector(x, y))))

    # ports
    for name, x in BOTTOM_PINS.items():
        c.label(name, "Metal3", x, 0.5)
    c.label("VSS", "Metal2", 1.0, 1.5)
    c.label("VDD", "Metal2", 1.0, 5.5)
    for s, n in halves(c):
        s.label(n("SP"), "Metal2", 25, 179.4)
        s.label(n("GP"), "Metal3", 45, 179.4)
    return cell


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    ly.read(globals().get("comparator", "build/detector_comparator.gds"))
    held = ly.cell("detector_comparator")
    top = draw_resonance_detector(ly, held)
    ly.write(globals().get("out", "build/resonance_detector.gds"))
    print(top.dbbox())

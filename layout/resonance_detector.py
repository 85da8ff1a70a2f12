"""Draws the resonance detector with its four lo drives from the kit's PCells (library SG13_dev).

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resonance_detector.py
-rd out=build/resonance_detector.gds [-rd comparator=GDS]. Units are um; the outline is 180 x 180 and every
P/N pair is drawn mirrored about x = 90. Device terminals are brought to a 0.51 um grid on Metal2; the wiring
between them is found on that grid (Metal2 and Metal4 across, Metal3 up and down) by a small maze router,
which routes a P net together with its N twin, so that the twin's wires are the mirror image.
"""

import heapq
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bistune import LAYERS, METALS, TEXT_DATATYPE, Canvas  # noqa: E402

WIDTH = HEIGHT = 180.0
AXIS = 90.0
PITCH = 0.51
X0, Y0 = 0.75, 0.30  # first grid column and row; the columns are symmetric about the axis
HALF = 0.145  # half a grid wire
ROUTE = ["Metal2", "Metal3", "Metal4"]
ACROSS = [True, False, True]  # Metal2 and Metal4 run along x, Metal3 along y
CUTS = ["Via2", "Via3"]
FREE, BLOCKED = -1, -2


def col(i):
    return round(X0 + PITCH * i, 3)


def row(j):
    return round(Y0 + PITCH * j, 3)


def near_col(x):
    return round((x - X0) / PITCH)


def near_row(y):
    return round((y - Y0) / PITCH)


class Router:
    """Grid of wiring nodes over one cell: who owns each node, and which drawn piece of its net it is part of."""

    def __init__(self, canvas, columns, rows, mirror_about=None):
        self.c = canvas
        self.ni, self.nj = columns, rows
        size = 3 * columns * rows
        self.owner = [FREE] * size
        self.piece = [-1] * size
        self.parent = []
        self.nets = {}
        self.names = []
        self.mirror = mirror_about  # column index of the axis, or None
        self.lengths = {}

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = len(self.names)
            self.names.append(name)
        return self.nets[name]

    def index(self, k, i, j):
        return (k * self.ni + i) * self.nj + j

    def find(self, p):
        while self.parent[p] != p:
            self.parent[p] = self.parent[self.parent[p]]
            p = self.parent[p]
        return p

    def new_piece(self):
        self.parent.append(len(self.parent))
        return len(self.parent) - 1

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[b] = a

    def shape(self, name, layer, x1, y1, x2, y2, piece=None):
        """Draws a rectangle of net name and claims the nodes under it; returns its piece."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        self.c.rect(layer, x1, y1, x2, y2)
        if layer not in ROUTE:
            return piece
        n = self.net(name)
        if piece is None:
            piece = self.new_piece()
        k = ROUTE.index(layer)
        space = 0.24 if min(x2 - x1, y2 - y1) > 0.39 else 0.21
        for i in range(max(0, near_col(x1) - 2), min(self.ni, near_col(x2) + 3)):
            for j in range(max(0, near_row(y1) - 2), min(self.nj, near_row(y2) + 3)):
                cx, cy = col(i), row(j)
                gx = max(x1 - (cx + HALF), (cx - HALF) - x2, 0)
                gy = max(y1 - (cy + HALF), (cy - HALF) - y2, 0)
                p = self.index(k, i, j)
                if gx == 0 and gy == 0 and (x1 < cx + HALF and x2 > cx - HALF and y1 < cy + HALF and y2 > cy - HALF):
                    if self.owner[p] >= 0 and self.owner[p] != n:
                        raise RuntimeError(f"{name} on {layer} at {cx:.2f},{cy:.2f} meets {self.names[self.owner[p]]}")
                    if self.owner[p] == n:
                        self.join(self.piece[p], piece)
                    self.owner[p], self.piece[p] = n, piece
                elif (gx * gx + gy * gy) ** 0.5 < space - 1e-6 and self.owner[p] == FREE:
                    self.owner[p] = BLOCKED
        return piece

    def block(self, layer, x1, y1, x2, y2):
        k = ROUTE.index(layer)
        for i in range(max(0, near_col(x1) - 2), min(self.ni, near_col(x2) + 3)):
            for j in range(max(0, near_row(y1) - 2), min(self.nj, near_row(y2) + 3)):
                cx, cy = col(i), row(j)
                gx = max(x1 - (cx + HALF), (cx - HALF) - x2, 0)
                gy = max(y1 - (cy + HALF), (cy - HALF) - y2, 0)
                p = self.index(k, i, j)
                if (gx * gx + gy * gy) ** 0.5 < 0.25 and self.owner[p] == FREE:
                    self.owner[p] = BLOCKED

    def pieces(self, n):
        found = {}
        for p, o in enumerate(self.owner):
            if o == n:
                found.setdefault(self.find(self.piece[p]), []).append(p)
        return found

    def route(self, name, twin=None, layers=(0, 1, 2)):
        """Joins every piece of net name; with a twin, each step is drawn mirrored for the twin as well."""
        n = self.net(name)
        m = None if twin is None else self.net(twin)
        while True:
            found = self.pieces(n)
            if len(found) < 2:
                return
            roots = sorted(found, key=lambda r: -len(found[r]))
            tree = roots[0]
            path = self.search(n, m, tree, found, layers)
            if path is None:
                raise RuntimeError(f"no route for {name}")
            self.draw(n, path, tree)
            if m is not None and m != n:
                self.draw(m, [self.flip(p) for p in path], None)
            elif m == n:
                self.draw(n, [self.flip(p) for p in path], tree)

    def flip(self, p):
        k, rest = divmod(p, self.ni * self.nj)
        i, j = divmod(rest, self.nj)
        return self.index(k, 2 * self.mirror - i, j)

    def search(self, n, m, tree, found, layers):
        ni, nj = self.ni, self.nj
        plane = ni * nj
        targets = [p for r, ps in found.items() if r != tree for p in ps]
        tk = [(p % plane) // nj for p in targets]
        tj = [p % nj for p in targets]
        box = (min(tk), max(tk), min(tj), max(tj))

        def guess(i, j):
            di = box[0] - i if i < box[0] else (i - box[1] if i > box[1] else 0)
            dj = box[2] - j if j < box[2] else (j - box[3] if j > box[3] else 0)
            return di + dj

        def open_node(p):
            o = self.owner[p]
            if not (o == FREE or o == n):
                return False
            if m is None:
                return True
            k, rest = divmod(p, plane)
            i, j = divmod(rest, nj)
            q = self.index(k, 2 * self.mirror - i, j)
            if q == p:
                return m == n
            oq = self.owner[q]
            return oq == FREE or oq == m

        start = found[tree]
        best = {}
        heap = []
        for p in start:
            if not open_node(p):
                continue
            state = (p, 0)
            best[state] = 0
            k, rest = divmod(p, plane)
            i, j = divmod(rest, nj)
            heapq.heappush(heap, (guess(i, j), 0, p, 0, None))
        came = {}
        while heap:
            f, g, p, via, prev = heapq.heappop(heap)
            if best.get((p, via), 1e18) < g:
                continue
            if (p, via) in came:
                continue
            came[(p, via)] = prev
            if self.owner[p] == n and self.find(self.piece[p]) != tree:
                path = []
                state = (p, via)
                while state is not None:
                    path.append(state[0])
                    state = came[state]
                return path[::-1]
            k, rest = divmod(p, plane)
            i, j = divmod(rest, nj)
            steps = []
            if ACROSS[k]:
                if i > 0:
                    steps.append((p - nj, 0, 1.0))
                if i < ni - 1:
                    steps.append((p + nj, 0, 1.0))
            else:
                if j > 0:
                    steps.append((p - 1, 0, 1.0))
                if j < nj - 1:
                    steps.append((p + 1, 0, 1.0))
            mine = self.owner[p] == n
            if not via or mine:
                for dk in (-1, 1):
                    if 0 <= k + dk < 3 and (k + dk) in layers:
                        steps.append((p + dk * plane, 1, 3.0))
            for q, v, cost in steps:
                if not open_node(q):
                    continue
                if k == 2 and not v:
                    cost = 1.4
                g2 = g + cost
                if g2 < best.get((q, v), 1e18):
                    best[(q, v)] = g2
                    k2, rest2 = divmod(q, plane)
                    i2, j2 = divmod(rest2, nj)
                    heapq.heappush(heap, (g2 + guess(i2, j2), g2, q, v, (p, via)))
        return None

    def draw(self, n, path, tree):
        plane = self.ni * self.nj
        if tree is None:
            tree = self.new_piece()
        target = self.find(self.piece[path[-1]]) if self.owner[path[-1]] == n and self.piece[path[-1]] >= 0 else None
        length = 0.0
        for a, b in zip(path, path[1:]):
            ka, ra = divmod(a, plane)
            kb, rb = divmod(b, plane)
            ia, ja = divmod(ra, self.nj)
            ib, jb = divmod(rb, self.nj)
            if ka == kb:
                x1, x2 = sorted((col(ia), col(ib)))
                y1, y2 = sorted((row(ja), row(jb)))
                self.c.rect(ROUTE[ka], x1 - HALF, y1 - HALF, x2 + HALF, y2 + HALF)
                length += PITCH
            else:
                cut = CUTS[min(ka, kb)]
                x, y = col(ia), row(ja)
                self.c.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                for k in (ka, kb):
                    self.c.rect(ROUTE[k], x - HALF, y - HALF, x + HALF, y + HALF)
        for p in path:
            if self.owner[p] == n and self.piece[p] >= 0:
                self.join(tree, self.piece[p])
            else:
                self.owner[p], self.piece[p] = n, tree
        if target is not None:
            self.join(tree, target)
        name = self.names[n]
        self.lengths[name] = self.lengths.get(name, 0.0) + length


class Side:
    """Draws in the left half's coordinates; mirrored, every x becomes 180 - x (or 2 * axis - x)."""

    def __init__(self, canvas, router, mirrored=False, axis=AXIS):
        self.c, self.r, self.mirrored, self.axis = canvas, router, mirrored, axis

    def x(self, x):
        return 2 * self.axis - x if self.mirrored else x

    def rect(self, layer, x1, y1, x2, y2):
        a, b = sorted((self.x(x1), self.x(x2)))
        self.c.rect(layer, a, min(y1, y2), b, max(y1, y2))

    def shape(self, net, layer, x1, y1, x2, y2, piece=None):
        a, b = sorted((self.x(x1), self.x(x2)))
        return self.r.shape(net, layer, a, min(y1, y2), b, max(y1, y2), piece)

    def device(self, pcell, x, y, **params):
        variant = self.c.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        if self.mirrored:
            transform = pya.DTrans(pya.DTrans.M90, pya.DVector(self.x(x), y))
        else:
            transform = pya.DTrans(pya.DVector(x, y))
        self.c.cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
        return variant

    def label(self, name, metal, x, y):
        self.c.label(name, metal, self.x(x), y)

    def cut(self, layer, x, y, size=0.19):
        h = size / 2
        self.rect(layer, x - h, y - h, x + h, y + h)

    def pad(self, net, x, y, rows=1, piece=None):
        """Via1 at grid node (x, y) with its Metal1 landing and a Metal2 pad over it and the node rows higher
        (rows > 0) or lower (rows < 0)."""
        self.rect("Metal1", x - HALF, y - HALF, x + HALF, y + HALF)
        self.cut("Via1", x, y)
        top = y + PITCH * max(rows, 0)
        bottom = y + PITCH * min(rows, 0)
        return self.shape(net, "Metal2", x - HALF, bottom - HALF, x + HALF, top + HALF, piece)


def mos(s, kind, x, y, w, l, ng, drain, gate, source, gate_rows=1):
    """One MOS PCell with its lower left active corner at (x, y), fingers upright, gate strapped above.
    x + 0.15 must be a grid column. Returns the top of what was drawn."""
    fw = round(w / ng, 3)
    variant = s.device(kind, x, y, w=f"{w}u", l=f"{l}u", ng=str(ng))
    layout = variant.layout()
    metal1 = pya.Region(variant.begin_shapes_rec(layout.layer(8, 0))).merged()
    poly = pya.Region(variant.begin_shapes_rec(layout.layer(5, 0))).merged()
    strip_boxes = sorted((b.bbox().to_dtype(layout.dbu) for b in metal1.each()), key=lambda b: b.left)
    finger_boxes = sorted((b.bbox().to_dtype(layout.dbu) for b in poly.each()), key=lambda b: b.left)
    strips = [x + b.center().x for b in strip_boxes]
    m1_top = y + max(b.top for b in strip_boxes)
    nets = [source if k % 2 == 0 else drain for k in range(ng + 1)]
    if fw < 0.8:
        top_row = near_row(y + fw / 2)
    else:
        top_row = max(j for j in range(near_row(y), near_row(y + fw) + 1) if row(j) + HALF <= y + fw + 1e-6)
    if ng == 1:
        for sx, net in zip(strips, nets):
            cx = col(near_col(sx))
            s.rect("Metal1", min(sx - 0.08, cx - HALF), row(top_row) - HALF, max(sx + 0.08, cx + HALF), row(top_row) + HALF)
            s.pad(net, cx, row(top_row), rows=-1)
    else:
        j = top_row
        pieces = {}
        parity = 0
        while True:
            net = source if parity == 0 else drain
            xs = [col(near_col(sx)) for k, sx in enumerate(strips) if k % 2 == parity]
            height = 1 if len(xs) > 1 else 2
            if row(j - height + 1) - HALF < y - 1e-6:
                break
            for cx in xs:
                s.rect("Metal1", cx - HALF, row(j - height + 1) - HALF, cx + HALF, row(j) + HALF)
                s.cut("Via1", cx, row(j))
            pieces[net] = s.shape(net, "Metal2", xs[0] - HALF, row(j - height + 1) - HALF, xs[-1] + HALF, row(j) + HALF,
                                  pieces.get(net))
            j -= height
            parity = 1 - parity
    # gate strap: poly bar above the fingers, contacts along it
    jg = next(j for j in range(near_row(y + fw), near_row(y + fw) + 8) if row(j) - HALF >= max(y + fw, m1_top) + 0.18 - 1e-6)
    gy = row(jg)
    left = col(near_col(strips[0]))
    fingers = [(x + b.left, x + b.right) for b in finger_boxes]
    for fx1, fx2 in fingers:
        s.rect("GatPoly", fx1, y + fw, fx2, gy)
    contacts = [col(near_col(c)) for c in strips[::2]] if ng > 1 else [left]
    s.rect("GatPoly", min(contacts) - 0.15, gy - 0.15, max(max(contacts) + 0.15, fingers[-1][1]), gy + 0.15)
    for cx in contacts:
        s.rect("Cont", cx - 0.08, gy - 0.08, cx + 0.08, gy + 0.08)
    s.rect("Metal1", min(contacts) - HALF, gy - HALF, max(contacts) + HALF, gy + 0.175)
    s.pad(gate, contacts[0], gy, rows=gate_rows)
    return gy + PITCH * gate_rows + HALF


def resistor(s, kind, x, y, w, l, b, bottom, top, legs=1):
    """A poly resistor drawn upright from the PCell origin (x, y); its ends to grid pads below and above
    (b = 0) or both below (bent, odd b)."""
    s.device(kind, x, y, w=f"{w}u", l=f"{l}u", b=str(b))
    jb = near_row(y - 0.28)
    ends = [(x + w / 2, y - 0.28, bottom)]
    if b == 0:
        ends.append((x + w / 2, y + l + 0.28, top))
    else:
        ends.append((x + (b + 1) * (w + 0.18) - 0.18 - w / 2 + 0.0, y - 0.29, top))
    for n, (ex, ey, net) in enumerate(ends):
        cx = col(near_col(ex))
        j = near_row(ey) + (1 if (b == 0 and n == 1) else -1)
        cy = row(j)
        s.rect("Metal1", min(ex, cx) - HALF, min(ey, cy) - 0.13, max(ex, cx) + HALF, max(ey, cy) + 0.13)
        s.pad(net, cx, cy, rows=1 if (b == 0 and n == 1) else -1)


def mim(s, x, y, side, plus, minus, top_pin="above", bottom_pin=True, plate_piece=None):
    """cmim of side x side at (x, y); the bottom plate (minus) gets a Metal4 pin under its lower edge, the
    top plate (plus) a TopMetal1 tab to a via stack with a Metal4 pin. Returns the bottom plate's piece."""
    s.device("cmim", x, y, w=f"{side}u", l=f"{side}u")
    piece = plate_piece
    if bottom_pin:
        jb = near_row(y - 0.3)
        cx = col(near_col(x + side / 2))
        s.cut("Via4", cx, row(jb))
        piece = s.shape(minus, "Metal4", cx - HALF - PITCH, row(jb) - HALF, cx + HALF, row(jb) + HALF, piece)
    cx = col(near_col(x + side / 2))
    if top_pin == "above":
        jt = near_row(y + side + 0.6 + 1.5)
        while row(jt) - 0.31 < y + side + 1.2:
            jt += 1
        ty = row(jt)
        s.rect("TopMetal1", cx - 0.82, y + side - 1.7, cx + 0.82, ty + 0.82)
    else:
        jt = near_row(y - 0.6 - 1.5)
        while row(jt) + 0.31 > y - 1.2:
            jt -= 1
        ty = row(jt)
        cx = col(near_col(x + side / 2 + 1.5))
        s.rect("TopMetal1", cx - 0.82, ty - 0.82, cx + 0.82, y + 1.7)
    s.rect("TopVia1", cx - 0.21, ty - 0.21, cx + 0.21, ty + 0.21)
    s.rect("Metal5", cx - 0.31, ty - 0.31, cx + 0.31, ty + 0.31)
    s.cut("Via4", cx, ty)
    s.shape(plus, "Metal4", cx - HALF, ty - HALF, cx + HALF + PITCH, ty + HALF)
    return piece


def stamp(router, local, x, y, mirrored, nets):
    """Copies a placed cell's own wiring grid into the router of the cell it is placed in: the nets named in
    nets become pieces of those nets, every other claimed node is blocked."""
    shift_i = round((x - 2 * X0) / PITCH) if mirrored else round(x / PITCH)
    shift_j = round(y / PITCH)
    pieces = {}
    for k in range(3):
        for i in range(local.ni):
            for j in range(local.nj):
                o = local.owner[local.index(k, i, j)]
                if o == FREE:
                    continue
                gi = shift_i - i if mirrored else shift_i + i
                p = router.index(k, gi, j + shift_j)
                name = local.names[o] if o >= 0 else None
                if name in nets:
                    n = router.net(nets[name])
                    if router.owner[p] >= 0 and router.owner[p] != n:
                        raise RuntimeError(f"{nets[name]} meets {router.names[router.owner[p]]}")
                    root = local.find(local.piece[local.index(k, i, j)])
                    if root not in pieces:
                        pieces[root] = router.new_piece()
                    router.owner[p], router.piece[p] = n, pieces[root]
                elif router.owner[p] == FREE:
                    router.owner[p] = BLOCKED
                elif router.owner[p] >= 0:
                    raise RuntimeError(f"{router.names[router.owner[p]]} runs into a placed cell")


def ties(s, kind, x, y, net):
    """A 1 um substrate or well tie at (x, y) with its Metal1 taken to a grid pad beside it."""
    s.device(kind, x, y, w="1u", l="1u")
    cx, cy = col(near_col(x + 0.5)), row(near_row(y + 0.5))
    s.rect("Metal1", min(cx - HALF, x + 0.08), min(cy - HALF, y + 0.03), max(cx + HALF, x + 0.92), max(cy + HALF, y + 0.97))
    s.pad(net, cx, cy, rows=1)


# ---------------------------------------------------------------- lo drive

LO_COLUMNS, LO_ROWS = 40, 31  # 20.4 x 15.81


def draw_lo_drive(layout):
    cell = layout.create_cell("lo_drive")
    c = Canvas(layout, cell)
    r = Router(c, LO_COLUMNS, LO_ROWS)
    s = Side(c, r)

    # rails
    r.shape("VSS", "Metal2", 0, row(0) - HALF, col(LO_COLUMNS - 1) + HALF, row(1) + HALF)
    r.shape("VDD", "Metal2", 0, row(LO_ROWS - 2) - HALF, col(LO_COLUMNS - 1) + HALF, row(LO_ROWS - 1) + HALF)

    # nand and the weak inverter, n side
    base = 4
    mos(s, "nmos", col(2) - 0.15, row(base) - 0.15, 3, 0.13, 1, "gated", "LO", "stack")
    mos(s, "nmos", col(5) - 0.15, row(base) - 0.15, 3, 0.13, 1, "stack", "EN", "VSS")
    mos(s, "nmos", col(8) - 0.15, row(base) - 0.15, 3, 0.13, 1, "D", "gated", "VSS")
    mos(s, "nmos", col(11) - 0.15, row(base + 2) - 0.25, 0.5, 0.13, 1, "off", "EN", "VSS")
    mos(s, "nmos", col(14) - 0.15, row(base + 2) - 0.075, 0.15, 10, 1, "stack", "off", "VSS")
    ties(s, "ptap1", col(25) - 0.5, row(3) - 0.5, "VSS")

    # p side in one well
    pbase = 17
    mos(s, "pmos", col(2) - 0.15, row(pbase) - 0.15, 2, 0.13, 1, "gated", "LO", "VDD")
    mos(s, "pmos", col(5) - 0.15, row(pbase) - 0.15, 2, 0.13, 1, "gated", "EN", "VDD")
    mos(s, "pmos", col(8) - 0.15, row(pbase + 1) - 0.25, 0.5, 0.13, 1, "off", "EN", "VDD")
    mos(s, "pmos", col(11) - 0.15, row(pbase) - 0.15, 6, 0.13, 2, "D", "gated", "VDD")
    c.rect("NWell", 0.2, row(pbase) - 0.6, col(LO_COLUMNS - 1), row(pbase) + 4.0)
    ties(s, "ntap1", col(30) - 0.5, row(pbase + 2) - 0.5, "VDD")

    for name in ("gated", "stack", "off", "LO", "EN", "D", "VSS", "VDD"):
        r.route(name)
    return cell, r


# ---------------------------------------------------------------- the detector

COMPARATOR = (50.0, 16.0)  # lower left of detector_comparator; its axis is the detector's
BOTTOM_PINS = {"LOIP": 55, "LOQN": 65, "EN": 80, "CHOP": 85, "DEC": 90, "EQB": 95, "STROBE": 100, "LOQP": 115,
               "LOIN": 125}
COMPARATOR_PINS = {"EQB": ("EQB", 20), "FIRE": ("fire", 30), "ENB": ("enb", 40), "DEC": ("DEC", 60)}


def twin(name):
    """The N side's name of a P side net (and the other way round)."""
    pairs = {"dip": "din", "dqn": "dqp", "platep": "platen", "MP": "MN", "YP": "YN", "SP": "SN", "GP": "GN",
             "MA": "MB", "FA": "FB", "GA": "GB", "LOIP": "LOIN", "LOQN": "LOQP", "swa": "swa", "swb": "swb"}
    pairs.update({b: a for a, b in pairs.items()})
    return pairs.get(name, name)


def sides(c, r):
    return [(Side(c, r, False), lambda n: n), (Side(c, r, True), twin)]


def place_comparator(c, r, comparator):
    x, y = COMPARATOR
    c.cell.insert(pya.DCellInstArray(comparator.cell_index(), pya.DTrans(pya.DVector(x, y))))
    for layer in ROUTE:
        r.block(layer, x - 0.3, y - 0.3, x + 80.3, y + 60.3)
    r.shape("GA", "Metal3", x - 2.2, y + 39.5, x, y + 40.5)
    r.shape("GB", "Metal3", x + 80, y + 39.5, x + 82.2, y + 40.5)
    for pin, (net, px) in COMPARATOR_PINS.items():
        r.shape(net, "Metal3", x + px - 0.5, y - 2.2, x + px + 0.5, y)
    r.shape("VSS", "Metal2", x - 1.6, y, x, y + 2)
    r.shape("VSS", "Metal2", x + 80, y, x + 81.6, y + 2)
    r.shape("VDD", "Metal2", x - 1.6, y + 58, x, y + 60)
    r.shape("VDD", "Metal2", x + 80, y + 58, x + 81.6, y + 60)


def logic(s, devices, i0, jn, jp):
    """A row of nmos over a row of pmos; devices are (kind, w, ng, drain, gate, source), placed left to right."""
    i = {"nmos": i0, "pmos": i0}
    for kind, w, ng, d, g, src in devices:
        fw = w / ng
        base = jn if kind == "nmos" else jp
        y = row(base) - (fw / 2 if fw < 0.8 else 0.15)
        mos(s, kind, col(i[kind]) - 0.15, y, w, 0.13, ng, d, g, src)
        i[kind] += ng + 3
    return max(i.values())


def sense(s, i, j, gate, source, drain):
    """The sense finger: one rfnmos finger of 2 um, its source strip on row j from column i, drain on row j + 1."""
    x, y = col(i) - 1.335, row(j) - 1.40
    s.device("rfnmos", x, y, w="2u", l="0.13u", ng="1")
    s.shape(source, "Metal2", x + 1.19, y + 1.30, x + 3.09, y + 1.50)
    s.shape(drain, "Metal2", x + 1.19, y + 1.82, x + 3.09, y + 2.02)
    s.pad(gate, col(i + 1), row(j + 2), rows=1)
    s.rect("Metal1", col(i - 3) - HALF, row(j) - HALF, x + 0.3, row(j) + HALF)
    s.pad("VSS", col(i - 3), row(j), rows=-1)


def draw_resonance_detector(layout, comparator):
    cell = layout.create_cell("resonance_detector")
    c = Canvas(layout, cell)
    r = Router(c, 351, 352, mirror_about=175)

    # rails and edge pins
    r.shape("VSS", "Metal2", 0, 0, WIDTH, 3)
    r.shape("VDD", "Metal2", 0, 4, WIDTH, 7)
    for name, x in BOTTOM_PINS.items():
        r.shape(name, "Metal3", x - 0.5, 0, x + 0.5, 8.2)
    for s, name in sides(c, r):
        s.shape(name("SP"), "Metal2", 21, 176.6, 29, 180)
        s.shape(name("GP"), "Metal3", 44, 176.6, 46, 180)

    place_comparator(c, r, comparator)

    # control logic, one block on each side
    left = [("nmos", 0.5, 1, "enb", "EN", "VSS"), ("nmos", 1, 1, "on", "enb", "VSS"),
            ("nmos", 0.5, 1, "chopb", "CHOP", "VSS"), ("nmos", 0.5, 1, "CHOP", "chopb", "VSS"),
            ("nmos", 1, 1, "nora", "CHOP", "VSS"), ("nmos", 1, 1, "nora", "enb", "VSS"),
            ("nmos", 1, 1, "swab", "nora", "VSS"), ("nmos", 4, 2, "swa", "swab", "VSS"),
            ("pmos", 1, 1, "enb", "EN", "VDD"), ("pmos", 2, 1, "on", "enb", "VDD"),
            ("pmos", 1, 1, "chopb", "CHOP", "VDD"), ("pmos", 1, 1, "CHOP", "chopb", "VDD"),
            ("pmos", 2, 1, "nora1", "CHOP", "VDD"), ("pmos", 2, 1, "nora", "enb", "nora1"),
            ("pmos", 2, 1, "swab", "nora", "VDD"), ("pmos", 8, 4, "swa", "swab", "VDD")]
    right = [("nmos", 0.5, 1, "eq", "EQB", "VSS"), ("nmos", 0.5, 1, "EQB", "eq", "VSS"),
             ("nmos", 0.5, 1, "strobeb", "STROBE", "VSS"), ("nmos", 1, 1, "fire", "strobeb", "VSS"),
             ("nmos", 1, 1, "norb", "chopb", "VSS"), ("nmos", 1, 1, "norb", "enb", "VSS"),
             ("nmos", 1, 1, "swbb", "norb", "VSS"), ("nmos", 4, 2, "swb", "swbb", "VSS"),
             ("pmos", 1, 1, "eq", "EQB", "VDD"), ("pmos", 1, 1, "EQB", "eq", "VDD"),
             ("pmos", 1, 1, "strobeb", "STROBE", "VDD"), ("pmos", 2, 1, "fire", "strobeb", "VDD"),
             ("pmos", 2, 1, "norb1", "chopb", "VDD"), ("pmos", 2, 1, "norb", "enb", "norb1"),
             ("pmos", 2, 1, "swbb", "norb", "VDD"), ("pmos", 8, 4, "swb", "swbb", "VDD")]
    for (s, _), devices in zip(sides(c, r), (left, right)):
        end = logic(s, devices, 8, 21, 33)
        s.rect("NWell", col(4) - 1.6, row(33) - 0.6, col(end), row(33) + 3.0)
        ties(s, "ptap1", col(4) - 0.5, row(21) - 0.5, "VSS")
        ties(s, "ntap1", col(4) - 0.5, row(34) - 0.5, "VDD")

    # lo drives
    drive, local = draw_lo_drive(layout)
    spots = [("LOIP", "dip", 78 * PITCH, 294 * PITCH), ("LOQN", "dqn", 78 * PITCH, 250 * PITCH)]
    for lo, d, x, y in spots:
        for mirrored in (False, True):
            name = twin if mirrored else (lambda n: n)
            gx = WIDTH - x if mirrored else x
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(gx, y)) if mirrored else pya.DTrans(pya.DVector(gx, y))
            cell.insert(pya.DCellInstArray(drive.cell_index(), trans))
            stamp(r, local, gx, y, mirrored, {"LO": name(lo), "D": name(d), "EN": "on", "VDD": "VDD", "VSS": "VSS"})
            # the rails are wide lines: keep the rows just outside the cell clear of Metal2
            x1, x2 = sorted((gx, gx + (-1 if mirrored else 1) * LO_COLUMNS * PITCH))
            r.block("Metal2", x1, y, x2, y)
            r.block("Metal2", x1, y + LO_ROWS * PITCH, x2, y + LO_ROWS * PITCH)

    # sense fingers under GP and GN, SP and SN buses along the top edge
    for s, name in sides(c, r):
        sense(s, 80, 337, name("GP"), name("SP"), name("YP"))
        s.shape(name("SP"), "Metal2", 21, 176.6, 87.4, 178.6)

    # chop switches: platep to SP (a) beside platen to SP (b), and their mirrors to SN
    for s, name in sides(c, r):
        mos(s, "nmos", col(156) - 0.15, row(316) - 0.15, 40, 0.13, 4, name("platep"), name("swa"), name("SP"))
        mos(s, "nmos", col(165) - 0.15, row(316) - 0.15, 40, 0.13, 4, name("platen"), name("swb"), name("SP"))
        mos(s, "nmos", col(122) - 0.15, row(336) - 0.25, 0.5, 0.13, 1, name("platep"), "enb", "VSS")
        ties(s, "ptap1", col(162) - 0.5, row(310) - 0.5, "VSS")

    # injection: lo i and the inverted lo q share one bottom plate
    for s, name in sides(c, r):
        piece = mim(s, 63.5, row(315) + 0.3, 8.95, name("dip"), name("platep"))
        mim(s, 74.3, row(315) + 0.3, 3.435, name("dqn"), name("platep"), bottom_pin=False)
        s.rect("Metal5", 72.9, row(315) + 0.3, 73.9, row(315) + 3.0)

    # quad drive: coupling and shunt, bias resistors
    for s, name in sides(c, r):
        mim(s, 63.5, row(301) + 0.3, 5.2, name("dip"), name("MP"), top_pin="below")
        mim(s, 74.5, row(301) + 0.3, 5.2, name("MP"), "VSS", top_pin="below")
        resistor(s, "rhigh", col(60) - 0.25, row(206) + 0.28, 0.5, 37, 0, "on", name("MP"))
        resistor(s, "rhigh", col(64) - 0.25, row(206) + 0.29, 0.5, 36.43, 5, name("MP"), "VSS")
        ties(s, "ptap1", col(58) - 0.5, row(200) - 0.5, "VSS")

    # lo q's loads: the mim and two dummy gates
    for s, name in sides(c, r):
        mim(s, 63.5, row(262) + 0.3, 8.25, name("dqn"), "VSS")
        mos(s, "nmos", col(148) - 0.15, row(262) - 0.15, 2, 0.13, 1, "VSS", name("dqn"), "VSS")
        mos(s, "nmos", col(152) - 0.15, row(262) - 0.15, 2, 0.13, 1, "VSS", name("dqn"), "VSS")
        ties(s, "ptap1", col(156) - 0.5, row(262) - 0.5, "VSS")

    # quad: MA on the upper row, MB on the lower; MP's devices on the left, MN's on the right
    for s, name in sides(c, r):
        mos(s, "nmos", col(171) - 0.15, row(296) - 0.15, 2, 0.13, 1, "MA", name("MP"), name("YP"))
        mos(s, "nmos", col(171) - 0.15, row(288) - 0.15, 2, 0.13, 1, "MB", name("MP"), name("YN"))
        ties(s, "ptap1", col(165) - 0.5, row(290) - 0.5, "VSS")

    # loads, filters and the two gain stages, fingers A B B A | B A A B
    for s, name in sides(c, r):
        mim(s, 55.0, row(200) + 0.3, 18.3, name("MA"), "VSS")
        resistor(s, "rppd", col(153) - 0.5, row(204) + 0.28, 1, 15.4, 0, "VDD", name("MA"))
        resistor(s, "rppd", col(146) - 0.25, row(154) + 0.28, 0.5, 25, 0, "VDD", name("FA"))
        resistor(s, "rppd", col(149) - 0.25, row(154) + 0.28, 0.5, 25, 0, "VDD", name("GA"))
        for k, side in enumerate("ABBA"):
            n = name if side == "A" else (lambda v, name=name: twin(name(v)))
            mos(s, "nmos", col(162 + 3 * k) - 0.15, row(178) - 0.15, 5, 0.2, 1, n("FA"), n("MA"), "ftail")
            mos(s, "nmos", col(162 + 3 * k) - 0.15, row(160) - 0.15, 5, 0.2, 1, n("GA"), n("FA"), "gtail")
        ties(s, "ptap1", col(157) - 0.5, row(170) - 0.5, "VSS")
    center = Side(c, r)
    mos(center, "nmos", col(170) - 0.15, row(192) - 0.15, 4, 0.13, 2, "ftail", "on", "fres")
    mos(center, "nmos", col(177) - 0.15, row(192) - 0.15, 4, 0.13, 2, "gtail", "on", "gres")
    resistor(center, "rppd", col(142) - 0.5, row(153) + 0.28, 1, 22, 0, "VSS", "fres")
    resistor(center, "rppd", col(208) - 0.5, row(153) + 0.28, 1, 26, 0, "VSS", "gres")

    # wiring, the most sensitive nets first
    for name, paired in ORDER:
        try:
            r.route(name, twin(name) if paired else None)
        except RuntimeError:
            if not paired:
                raise
            r.route(name)
            r.route(twin(name))

    # ports
    for name, x in BOTTOM_PINS.items():
        c.label(name, "Metal3", x, 0.5)
    c.label("VSS", "Metal2", 1.0, 1.5)
    c.label("VDD", "Metal2", 1.0, 5.5)
    for s, name in sides(c, r):
        s.label(name("SP"), "Metal2", 25, 179.4)
        s.label(name("GP"), "Metal3", 45, 179.4)
    return cell, r


ORDER = [("platep", False), ("platen", False), ("YP", False), ("YN", False), ("SP", True), ("MP", True),
         ("dip", True), ("dqn", True), ("GP", True), ("MA", False), ("MB", False), ("FA", False), ("FB", False),
         ("GA", False), ("GB", False), ("ftail", False), ("gtail", False), ("fres", False), ("gres", False),
         ("swa", True), ("swb", True), ("on", False), ("enb", False), ("chopb", False),
         ("nora", False), ("norb", False), ("nora1", False), ("norb1", False), ("swab", False), ("swbb", False),
         ("eq", False), ("strobeb", False), ("fire", False), ("EN", False), ("CHOP", False),
         ("EQB", False), ("STROBE", False), ("LOIP", True), ("LOQN", True), ("DEC", False), ("VDD", False),
         ("VSS", False)]


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    source = globals().get("comparator", "build/detector_comparator.gds")
    ly.read(source)
    held = ly.cell("detector_comparator")
    for other in [ly.cell(i) for i in ly.each_top_cell()]:
        if other.name != "detector_comparator":
            other.delete()
    top, router = draw_resonance_detector(ly, held)
    path = globals().get("out", "build/resonance_detector.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    print(path, top.dbbox())

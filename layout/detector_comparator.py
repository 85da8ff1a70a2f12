"""Draws the resonance detector's comparator (detector_comparator) from the kit's PCells.

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/detector_comparator.py
-rd out=build/detector_comparator.gds. Units are um; the cell is 80 x 60 with its pair and latch mirrored
about x = 40. Devices sit in five rows, each with a source/drain channel below it and a gate channel above
it; nets run on Metal2 tracks in the channels and on Metal3 columns between channels. The CDS capacitors and
the rhigh loads sit in a band above the rows. In the mirrored rows a pair whose tracks meet swaps tracks at the
axis, and a shared net has a column on either side, so that a and b see the same capacitance.
"""

import os
import re
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bistune import Canvas, snap  # noqa: E402

WIDTH, HEIGHT = 80.0, 60.0
AXIS = WIDTH / 2
PITCH = 0.48       # Metal2 tracks and Metal3 columns
HALF = 0.12        # half a track or column
PAD = 0.145        # half the Metal1 landing pad of a via1
PORTS_BOTTOM = {"EQB": 20.0, "FIRE": 30.0, "ENB": 40.0, "DEC": 60.0}
GATE_Y = 39.5, 40.5
PAIRS = [("INA", "INB"), ("PA", "PB"), ("sidea", "sideb"), ("lata", "latb"), ("wona", "wonb")]
MIRROR = dict(PAIRS + [(b, a) for a, b in PAIRS])
SYMMETRIC = range(5, 12)   # channels of the mirrored rows and of the band below the loads
STEP = 0.7         # where a twisted pair leaves its tracks, either side of the axis
CAP_SIDE = 10.0
CAP_X = 3.0
LOAD_X, LOAD_Y = 27.0, 52.6
LOAD_L = 20.85     # two legs and one bend, as long as the straight 44 um (the model's leff)
PRERES_X, PRERES_Y = 30.0, 53.6


def read_schematic(path):
    devices = {}
    for line in open(path):
        line = line.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return devices


def um(value):
    return float(value.rstrip("u"))


class Drawing:
    def __init__(self, layout, cell, schematic):
        self.c = Canvas(layout, cell)
        self.layout = layout
        self.schematic = schematic
        self.terminals = []   # (net, channel, x, y_from, kind)
        self.rows = []
        self.fixed = []       # (net, channel, x1, x2)
        self.twists = []
        self.echoes = {}      # net -> its mirrored column, which joins only the mirrored rows
        self.over = {}        # (channel, net) of a twisted pair's net that crosses on Metal4

    # placement

    def mos(self, name, x, fingers=1, parts=None, flip=None):
        """Plans one schematic device, or one of parts pieces of it, with its left Activ edge at x."""
        entry = self.schematic[name]
        drain, gate, source, _ = entry["nodes"]
        width = um(entry["params"]["w"]) / (parts or 1)
        length = um(entry["params"]["l"])
        pcell = "pmos" if "pmos" in entry["model"] else "nmos"
        pitch = {0.13: 0.51, 0.26: 0.64, 0.5: 0.88}[length]
        extent = pitch * fingers - pitch + 0.81 - 0.13 + length
        if flip is None:
            flip = fingers % 2 == 1 and x + extent / 2 > AXIS
        strips = []
        for k in range(fingers + 1):
            net = source if k % 2 == 0 else drain
            if flip:
                net = drain if net == source else source
            strips.append((x + 0.15 + k * pitch, net))
        gates = [x + 0.34 + k * pitch + length / 2 for k in range(fingers)]
        return {"pcell": pcell, "x": x, "w": width, "l": length, "ng": fingers, "extent": extent,
                "strips": strips, "gates": gates, "gate": gate, "name": name}

    def tap(self, kind, x):
        return {"pcell": kind, "x": x, "w": 1.0, "extent": 1.0, "net": "VSS" if kind == "ptap1" else "VDD"}

    def row(self, items, well):
        self.rows.append({"items": items, "well": well})

    # drawing

    def place_rows(self, y_start, tracks):
        """Draws the rows from y_start up, with each channel as tall as its tracks need."""
        y = y_start
        positions = []
        for index, row in enumerate(self.rows):
            sd, gate = 2 * index + 1, 2 * index + 2
            channel_sd = (y, y + tracks[sd] * PITCH + 0.24)
            base = channel_sd[1] + 0.45
            height = max(item["w"] / item.get("ng", 1) if item["pcell"] in ("nmos", "pmos") else 1.0
                         for item in row["items"])
            pad_y = base + height + 0.55
            channel_gate = (pad_y + 0.4, pad_y + 0.4 + tracks[gate] * PITCH + 0.24)
            positions.append((channel_sd, base, pad_y, channel_gate))
            y = channel_gate[1] + 0.3
        return positions, y

    def collect(self):
        for index, row in enumerate(self.rows):
            sd, gate = 2 * index + 1, 2 * index + 2
            for item in row["items"]:
                if item["pcell"] in ("ptap1", "ntap1"):
                    self.terminals.append((item["net"], sd, item["x"] + 0.5, ("tap", index)))
                    continue
                for x, net in item["strips"]:
                    self.terminals.append((net, sd, x, ("strip", index)))
                self.terminals.append((item["gate"], gate, sum(item["gates"]) / len(item["gates"]),
                                       ("gate", index)))

    def draw_rows(self, positions):
        c = self.c
        for index, row in enumerate(self.rows):
            channel_sd, base, pad_y, _ = positions[index]
            xs = []
            for item in row["items"]:
                x = item["x"]
                if item["pcell"] in ("ptap1", "ntap1"):
                    c.device(item["pcell"], x, base, w="1u", l="1u")
                    xs += [x - 0.3, x + 1.3]
                    continue
                finger = item["w"] / item["ng"]
                c.device(item["pcell"], x, base, w=f"{item['w']:.2f}u", l=f"{item['l']:.2f}u", ng=str(item["ng"]))
                xs += [x - 0.31, x + item["extent"] + 0.31]
                top = base + finger + 0.18
                for gx in item["gates"]:
                    c.rect("GatPoly", gx - item["l"] / 2, top - 0.05, gx + item["l"] / 2, pad_y)
                left, right = item["gates"][0] - item["l"] / 2, item["gates"][-1] + item["l"] / 2
                centre = sum(item["gates"]) / len(item["gates"])
                c.rect("GatPoly", min(left, centre - 0.18), pad_y - 0.18, max(right, centre + 0.18), pad_y + 0.18)
                c.rect("Cont", centre - 0.08, pad_y - 0.08, centre + 0.08, pad_y + 0.08)
                c.rect("Metal1", centre - 0.13, pad_y - 0.13, centre + 0.13, pad_y + 0.13)
            if row["well"]:
                c.rect("NWell", min(xs), base - 0.31, max(xs), base + max(
                    i["w"] / i.get("ng", 1) for i in row["items"]) + 0.31)

    # routing

    def route(self, columns_fixed, channel_count):
        """Chooses a Metal3 column for every net that spans channels, then Metal2 tracks in each channel."""
        nets = {}
        for net, channel, x, _ in self.terminals:
            nets.setdefault(net, []).append((channel, x))
        for net, channel, x1, x2 in self.fixed:
            nets.setdefault(net, []).append((channel, (x1 + x2) / 2))
        columns = {}
        taken = []  # (x, low, high)
        for net, x in columns_fixed.items():
            channels = [channel for channel, _ in nets[net]]
            columns[net] = [x]
            taken.append((x, 0, max(channels), 0.8))
        def free(x, low, high, margin=0.0):
            if any(abs(x - tx) < PITCH + width - HALF + margin - 1e-6 and not (high < tl or low > th)
                   for tx, tl, th, width in taken):
                return False
            return not any(ox1 - 0.4 < x < ox2 + 0.4 and not (high < ol or low > oh)
                           for ox1, ox2, ol, oh in self.blocked)

        # the grid is symmetric about the axis, so that a pair's columns are mirror images
        grid = [AXIS + side * (PITCH / 2 + PITCH * k) for k in range(int((AXIS - 3.0) / PITCH)) for side in (-1, 1)]
        mirror = dict(PAIRS)
        order = [a for a, _ in PAIRS]
        order += sorted((n for n in nets if n not in order and n not in mirror.values()),
                        key=lambda n: -(max(c for c, _ in nets[n]) - min(c for c, _ in nets[n])))
        for net in order:
            if net in columns:
                continue
            channels = {channel for channel, _ in nets[net]}
            if net in mirror:
                channels |= {channel for channel, _ in nets[mirror[net]]}
            if len(channels) < 2:
                columns[net] = []
                continue
            low, high = min(channels), max(channels)
            want = sum(x for _, x in nets[net]) / len(nets[net])
            want = self.prefer.get(net, want)
            for x in sorted(grid, key=lambda x: abs(x - want)):
                if net in mirror:
                    if x > AXIS or not free(x, low, high) or not free(2 * AXIS - x, low, high):
                        continue
                    columns[mirror[net]] = [2 * AXIS - x]
                    taken.append((2 * AXIS - x, low, high, HALF))
                    break
                # a shared net that reaches the mirrored rows gets a column on either side, kept a track
                # clear of the pairs, so that it couples the same into a and b; the mirrored one joins the
                # net in the mirrored rows only, to keep the control rows' tracks short
                if high >= SYMMETRIC.start:
                    if x > AXIS or not free(x, low, high, PITCH) or not free(2 * AXIS - x, low, high, PITCH):
                        continue
                    taken.append((2 * AXIS - x, low, high, HALF))
                    columns[net] = [2 * AXIS - x]
                    if net not in ("VSS", "VDD"):
                        self.echoes[net] = [2 * AXIS - x]
                    break
                if free(x, low, high):
                    break
            else:
                raise RuntimeError(f"no column for {net}")
            columns[net] = [x] + columns.get(net, [])
            taken.append((x, low, high, HALF))
        self.columns = columns

        spans = {}  # channel -> net -> [x1, x2]
        for net, points in nets.items():
            for channel, x in points:
                span = spans.setdefault(channel, {}).setdefault(net, [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
            for x in columns[net]:
                for channel in {ch for ch, _ in points}:
                    if channel < SYMMETRIC.start and x in self.echoes.get(net, ()):
                        continue
                    span = spans[channel][net]
                    span[0], span[1] = min(span[0], x), max(span[1], x)
        self.tracks = {}
        counts = [0] * channel_count
        for channel, by_net in spans.items():
            if channel in self.rails:
                continue
            if channel in SYMMETRIC:
                counts[channel] = self.assign_symmetric(channel, by_net)
                continue
            rows = []
            for net, (x1, x2) in sorted(by_net.items(), key=lambda item: item[1][0]):
                if net in self.rails.get(channel, ()):
                    continue
                for k, end in enumerate(rows):
                    if x1 - 0.3 > end + 0.45:
                        rows[k] = x2 + 0.3
                        break
                else:
                    k = len(rows)
                    rows.append(x2 + 0.3)
                self.tracks[(channel, net)] = (k, x1 - 0.3, x2 + 0.3)
            counts[channel] = len(rows)
        return counts

    def assign_symmetric(self, channel, by_net):
        """Assigns a mirrored channel's tracks so that every a net sees what its b net sees, mirrored.

        A shared net's track is widened to its own mirror image. A pair whose spans stay apart shares one
        track. A pair whose spans meet takes two adjacent tracks and swaps them at the axis, a on the lower
        track left of it and b on the lower track right of it, so that each sees the same neighbours and
        stubs; no other twisted pair sits next to it, to keep the crossings apart. A gate channel's shared net
        with a gate on the axis takes the track nearest its row, so that its stub passes under no crossing.
        """
        units = []   # (order, segments over which tracks are taken, twisted pair or None, {net: span})
        done = set()
        for net, (x1, x2) in sorted(by_net.items()):
            if net in done or net in self.rails.get(channel, ()):
                continue
            done.add(net)
            if net in MIRROR and MIRROR[net] in by_net:
                a, b = (net, MIRROR[net]) if net in dict(PAIRS) else (MIRROR[net], net)
                done.add(MIRROR[net])
                (a1, a2), (b1, b2) = by_net[a], by_net[b]
                low, high = min(a1, 2 * AXIS - b2), max(a2, 2 * AXIS - b1)
                if high + 0.3 + 0.45 < 2 * AXIS - high - 0.3:
                    spans = {a: (low - 0.3, high + 0.3), b: (2 * AXIS - high - 0.3, 2 * AXIS - low + 0.3)}
                    units.append((2, list(spans.values()), None, spans))
                    continue
                low, high = min(low, AXIS - 0.8), max(high, AXIS + 0.8)
                spans = {a: (low - 0.3, high + 0.3), b: (2 * AXIS - high - 0.3, 2 * AXIS - low + 0.3)}
                outer = (min(low, 2 * AXIS - high) - 0.3, max(high, 2 * AXIS - low) + 0.3)
                units.append((1, [outer], (a, b), spans))
                continue
            if net not in MIRROR:
                x1, x2 = min(x1, 2 * AXIS - x2), max(x2, 2 * AXIS - x1)
            order = 0 if (channel, net) == (SYMMETRIC.start, "VSS") else 2
            if channel % 2 == 0 and any(n == net and ch == channel and abs(x - AXIS) < 1.0
                                        for n, ch, x, _ in self.terminals):
                order = -1
            units.append((order, [(x1 - 0.3, x2 + 0.3)], None, {net: (x1 - 0.3, x2 + 0.3)}))

        taken, twisted = [], set()

        def fits(k, segments):
            while len(taken) <= k:
                taken.append([])
            return all(s1 > o2 + 0.45 or s2 < o1 - 0.45 for s1, s2 in segments for o1, o2 in taken[k])

        units.sort(key=lambda unit: (unit[0], -(unit[1][0][1] - unit[1][0][0]) if unit[2] else unit[1][0][0]))
        for _, segments, pair, spans in units:
            k = 0
            if pair:
                while not (fits(k, segments) and fits(k + 1, segments) and not {k - 1, k + 2} & twisted):
                    k += 1
                taken[k] += segments
                taken[k + 1] += segments
                twisted |= {k, k + 1}
                a, b = pair
                self.tracks[(channel, a)] = ((k, k + 1),) + spans[a]
                self.tracks[(channel, b)] = ((k + 1, k),) + spans[b]
                # a pair that twists in two channels takes Metal4 once for each of its nets
                over = [b, a][self.twists.count(a) % 2]
                self.twists.append(a)
                self.over[(channel, over)] = True
                continue
            while not fits(k, segments):
                k += 1
            taken[k] += segments
            for net, span in spans.items():
                self.tracks[(channel, net)] = (k,) + span
        return max((k + 1 for k, track in enumerate(taken) if track), default=0)


def draw_detector_comparator(layout):
    cell = layout.create_cell("detector_comparator")
    here = os.path.dirname(os.path.abspath(__file__))
    schematic = read_schematic(os.path.join(here, "..", "spice", "detector_comparator.spice"))
    d = Drawing(layout, cell, schematic)
    c = d.c

    def pack(plans, centre, gap):
        """Places a row's items side by side, centred on centre."""
        total = sum(p[1] for p in plans) + gap * (len(plans) - 1)
        x = centre - total / 2
        items = []
        for make, extent in plans:
            items.append(make(snap(x)))
            x += extent + gap
        return items

    def mos(name, fingers=1, parts=None, flip=None):
        probe = d.mos(name, 0.0, fingers, parts)
        return (lambda x: d.mos(name, x, fingers, parts, flip)), probe["extent"]

    def tap(kind):
        return (lambda x: d.tap(kind, x)), 1.0

    # row 1 and 2: the control gates, nmos below their pmos
    pairs = [("xenn", "xenp", 7), ("xreln1", "xrelp1", 9.5), ("xreln2", "xrelp2", 12), ("xholdn", "xholdp", 14.5),
             ("xeqn", "xeqp", 18), ("xfiren", "xfirep", 27), ("xstrn1", "xstrp1", 32), ("xstrn2", "xstrp2", 35.5),
             ("xsrclear", None, 44), ("xsrn1", "xsrp1", 46.5), ("xsrn2", "xsrp2", 49), ("xsrn3", "xsrp3", 51.5),
             ("xsrn4", "xsrp4", 54), ("xdecn1", "xdecp1", 58.5), ("xdecn2", "xdecp2", 61.5)]
    lower, upper = [], []
    for nmos, pmos, x in pairs:
        lower.append(d.mos(nmos, x - 0.4, flip=False))
        if pmos:
            fingers = 2 if um(schematic[pmos]["params"]["w"]) > 2 else 1
            plan = d.mos(pmos, 0.0, fingers)
            upper.append(d.mos(pmos, snap(x - plan["extent"] / 2), fingers, flip=False))
    for x in (3.0, 23.0, 40.0, 66.0, 76.0):
        lower.append(d.tap("ptap1", x))
        upper.append(d.tap("ntap1", x))
    d.row(lower, False)
    d.row(upper, True)

    # row 3: the latch's input pair in a common centroid round its tail, so that the mirror swaps a and b
    west = [mos(name, 2, parts=4) for name in ("xinputa", "xinputb", "xinputb", "xinputa")]
    east = [mos(name, 2, parts=4) for name in ("xinputb", "xinputa", "xinputa", "xinputb")]
    d.row(pack([tap("ptap1"), mos("xwonan"), mos("xzeroan"), mos("xlatchna", 2)] + west + [tap("ptap1"), mos("xtail", 2), tap("ptap1")] + east
               + [mos("xlatchnb", 2), mos("xzerobn"), mos("xwonbn"), tap("ptap1")], centre=AXIS, gap=1.2), False)

    # row 4: the latch's pmos pair and resets, mirrored
    d.row(pack([tap("ntap1"), mos("xwona"), mos("xzeroap"), mos("xresetsa"), mos("xreseta"), mos("xlatchpa", 2),
                tap("ntap1"), mos("xlatchpb", 2), mos("xresetb"), mos("xresetsb"), mos("xzerobp"), mos("xwonb"),
                tap("ntap1")], centre=AXIS, gap=1.2), True)

    # row 5: the preamplifier pair in a common centroid round its tail switch
    west = [mos(name, 2, parts=4) for name in ("xpreampa", "xpreampb", "xpreampb", "xpreampa")]
    east = [mos(name, 2, parts=4) for name in ("xpreampb", "xpreampa", "xpreampa", "xpreampb")]
    d.row(pack([tap("ptap1"), tap("ptap1")] + west + [mos("xpreon")] + east + [tap("ptap1"), tap("ptap1")],
               centre=AXIS, gap=1.2), False)

    d.collect()

    # top band: the loads and the tail resistor; the cds capacitors sit at the sides of rows 3 to 5
    top = 11
    rails = {0: ("VSS",), 12: ("VDD",)}
    d.rails = rails
    d.fixed = [("VSS", 0, 0.0, WIDTH), ("VDD", 12, 0.0, WIDTH)]
    for net, x in PORTS_BOTTOM.items():
        d.fixed.append((net, 0, x, x))
    stacks = [("INA", CAP_X + CAP_SIDE - 0.7), ("INB", WIDTH - CAP_X - CAP_SIDE + 0.7)]
    for net, x in stacks:
        d.fixed.append((net, 10, x, x))
    band = [("PA", LOAD_X + 0.28, LOAD_Y + 0.02), ("PB", WIDTH - LOAD_X - 0.28, LOAD_Y + 0.02),
            ("pres", PRERES_X - 0.28, PRERES_Y - 0.98), ("VSS", PRERES_X + 20.28, PRERES_Y - 0.98)]
    for net, x, _ in band:
        d.terminals.append((net, top, x, ("band", 0)))
    d.blocked = [(0.0, CAP_X + CAP_SIDE + 1.2, 5, 12), (WIDTH - CAP_X - CAP_SIDE - 1.2, WIDTH, 5, 12),
                 (AXIS - 1.0, AXIS + 1.0, SYMMETRIC.start, top)]
    d.prefer = {"VSS": 40.0, "VDD": 23.0}
    counts = d.route({net: x for net, x in PORTS_BOTTOM.items()}, 13)
    positions, y_top = d.place_rows(2.4, counts)
    channel_top = (y_top, y_top + counts[top] * PITCH + 0.24)
    if channel_top[1] > LOAD_Y - 0.5:
        raise RuntimeError(f"rows reach {channel_top[1]:.2f}, into the load band")

    def track_y(channel, net, x=0.0):
        if channel == 0:
            return 1.0
        if channel == 12:
            return 59.0
        k = d.tracks[(channel, net)][0]
        if isinstance(k, tuple):
            k = k[0] if x < AXIS else k[1]
        if channel == top:
            return channel_top[0] + 0.24 + k * PITCH
        row = (channel - 1) // 2
        band_range = positions[row][0] if channel % 2 == 1 else positions[row][3]
        return band_range[0] + 0.24 + k * PITCH

    d.draw_rows(positions)

    # tracks
    def via1(x, y):
        c.rect("Metal1", x - PAD, y - PAD, x + PAD, y + PAD)
        c.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(x, y):
        c.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    for (channel, net), (k, x1, x2) in d.tracks.items():
        y = track_y(channel, net)
        if not isinstance(k, tuple):
            c.rect("Metal2", snap(x1), y - HALF, snap(x2), y + HALF)
            continue
        low, high = y, track_y(channel, net, WIDTH)
        west, east = AXIS - STEP, AXIS + STEP
        c.rect("Metal2", snap(x1), low - HALF, west + PAD, low + HALF)
        c.rect("Metal2", east - PAD, high - HALF, snap(x2), high + HALF)
        via2(west, low)
        via2(east, high)
        if not d.over.get((channel, net)):
            metal = "Metal3"
        else:
            # the other net crosses over on Metal4, its landings on Metal3 long enough for the area rule
            metal = "Metal4"
            for x, y in ((west, low), (east, high)):
                c.rect("Metal3", x - 0.4 if x < AXIS else x - 0.15, y - PAD, x + 0.15 if x < AXIS else x + 0.4, y + PAD)
                c.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        # the same staircase on either layer, so that a and b cross mirrored
        c.rect(metal, west - PAD, low - HALF, AXIS + HALF, low + HALF)
        c.rect(metal, AXIS - HALF, min(low, high) - HALF, AXIS + HALF, max(low, high) + HALF)
        c.rect(metal, AXIS - HALF, high - HALF, east + PAD, high + HALF)

    # stubs
    for net, channel, x, (kind, index) in d.terminals:
        y = track_y(channel, net, x)
        if kind == "strip":
            base = positions[index][1]
            c.rect("Metal1", x - 0.08, y, x + 0.08, base + 0.2)
        elif kind == "tap":
            base = positions[index][1]
            c.rect("Metal1", x - 0.15, y, x + 0.15, base + 0.2)
        elif kind == "gate":
            pad_y = positions[index][2]
            c.rect("Metal1", x - 0.1, pad_y, x + 0.1, y)
        via1(x, y)

    # columns
    for net, xs in d.columns.items():
        for x in xs:
            channels = sorted({ch for n, ch, _, _ in d.terminals if n == net} |
                              {ch for n, ch, _, _ in d.fixed if n == net})
            ys = [track_y(ch, net, x) for ch in channels]
            width = 0.5 if net in PORTS_BOTTOM else HALF
            low = 0.0 if net in PORTS_BOTTOM else min(ys) - 0.2
            if x in d.echoes.get(net, ()):
                # the mirrored column reaches as far down into the mirrored rows as its twin
                low = max(low, positions[2][0][0] - 0.2)
                channels, ys = zip(*[(ch, y) for ch, y in zip(channels, ys) if ch >= SYMMETRIC.start])
            c.rect("Metal3", x - width, low, x + width, max(ys) + 0.2)
            for ch, y in zip(channels, ys):
                if ch == 0 and net not in rails[0]:
                    continue
                via2(x, y)

    # rails
    c.rect("Metal2", 0, 0, WIDTH, 2.0)
    c.rect("Metal2", 0, HEIGHT - 2.0, WIDTH, HEIGHT)

    # band stubs down to the top channel
    for net, x, y_from in band:
        y = track_y(top, net, x)
        c.rect("Metal1", x - 0.13, y, x + 0.13, y_from + 0.3)
        via1(x, y)

    # cds capacitors: bottom plates reached from their Metal2 track, top plates from the edge stubs
    for net, x in stacks:
        y = track_y(10, net, x)
        c.device("via_stack", x, y, b_layer="Metal2", t_layer="Metal5")
        left = x - CAP_SIDE + 0.7 if x < AXIS else x - 0.7
        c.device("cmim", left, y - CAP_SIDE / 2, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
        x_via = 1.3 if x < AXIS else WIDTH - 1.3
        x_edge = 0.0 if x < AXIS else WIDTH
        plate = (left + 1.0, left + CAP_SIDE - 1.0)
        c.rect("Metal3", min(x_edge, x_via), GATE_Y[0], max(x_edge, x_via), GATE_Y[1])
        c.via("Metal3", "TopMetal1", x_via, sum(GATE_Y) / 2)
        y1, y2 = sorted((40.0, y - CAP_SIDE / 2 + 1.0))
        c.rect("TopMetal1", min(x_via - 0.82, plate[1]), y1 - 0.82, max(x_via + 0.82, plate[0]), y2 + 0.82)

    # loads: two legs each, the lower leg's contact on P, the upper one straight up to the VDD rail
    loads = [(pya.DTrans(pya.DVector(LOAD_X, LOAD_Y)) * pya.DTrans(1, False), LOAD_X + 0.28),
             (pya.DTrans(pya.DVector(WIDTH - LOAD_X, LOAD_Y + 4.18)) * pya.DTrans(3, False), WIDTH - LOAD_X - 0.28)]
    variant = layout.create_cell("rhigh", "SG13_dev", {"w": "2u", "l": f"{LOAD_L}u", "b": "1"})
    for trans, x in loads:
        cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        c.rect("Metal1", x - 0.13, LOAD_Y + 2.2, x + 0.13, HEIGHT - 1.0)
        via1(x, HEIGHT - 1.0)
    variant = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "20u", "b": "0"})
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(pya.DVector(PRERES_X, PRERES_Y)) * pya.DTrans(3, False)))

    # ports
    for name, x in PORTS_BOTTOM.items():
        c.label(name, "Metal3", x, 0.3)
    c.label("GA", "Metal3", 0.3, 40.0)
    c.label("GB", "Metal3", WIDTH - 0.3, 40.0)
    c.label("VSS", "Metal2", AXIS, 1.0)
    c.label("VDD", "Metal2", AXIS, HEIGHT - 1.0)
    return cell


if __name__ == "__main__":
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    draw_detector_comparator(ly)
    path = globals().get("out", "build/detector_comparator.gds")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    print(path, ly.top_cell().dbbox())

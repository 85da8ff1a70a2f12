"""Draws the resonance detector's comparator (detector_comparator) from the kit's PCells.

Run as KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/detector_comparator.py
-rd out=build/detector_comparator.gds. Units are um. The cell is 80 x 60 with its pairs and latch mirrored
about x = 40. Devices sit in five rows, each with a source/drain channel below it and a gate channel above
it. Channels are numbered from the bottom: 0 is the VSS rail, 2i + 1 and 2i + 2 belong to row i, 11 lies
under the band of CDS capacitors and loads, and 12 is the VDD rail. Nets run on the Metal2 tracks listed in
TRACKS and the Metal3 columns listed in COLUMNS. Every device terminal drops a Metal1 stub onto its net's
track in the channel beside it.

In the mirrored channels 5 to 11 the a and b nets see the same neighbours. A pair whose tracks meet takes two
adjacent tracks and swaps them at the axis on a Metal3 staircase, one net of each crossing on Metal4. A shared
net that reaches the mirrored rows has a second column mirrored about the axis, joined only in those rows.
"""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bistune import Canvas  # noqa: E402

WIDTH, HEIGHT = 80.0, 60.0
AXIS = WIDTH / 2
PITCH = 0.48       # Metal2 tracks and Metal3 columns
HALF = 0.12        # half a track or column
PAD = 0.145        # half the Metal1 landing pad of a via1
PORTS_BOTTOM = {"EQB": 20.0, "FIRE": 30.0, "ENB": 40.0, "DEC": 60.0}
GATE_Y = 39.5, 40.5
STEP = 0.7         # where a twisted pair leaves its tracks, either side of the axis
CAP_SIDE = 10.0
CAP_X = 3.0
LOAD_X, LOAD_Y = 27.0, 52.6
LOAD_L = 20.85     # two legs and one bend, as long as the straight 44 um (the model's leff)
PRERES_X, PRERES_Y = 30.0, 53.6
FINGER_PITCH = {0.13: 0.51, 0.26: 0.64, 0.5: 0.88}

# rows from the bottom: device y, gate pad y, NWell, tap x, and the devices as
# (instance, x, w, l, fingers, nets of the source/drain strips from the left, gate net)
ROWS = [
    # control gates' nmos
    (5.49, 7.04, False, (3.0, 23.0, 40.0, 66.0, 76.0), [
        ("xenn", 6.6, 0.5, 0.13, 1, "VSS on", "ENB"),
        ("xreln1", 9.1, 0.5, 0.13, 1, "VSS release", "eq"),
        ("xreln2", 11.6, 0.5, 0.13, 1, "VSS release", "ENB"),
        ("xholdn", 14.1, 0.5, 0.13, 1, "VSS hold", "release"),
        ("xeqn", 17.6, 0.5, 0.13, 1, "VSS eq", "EQB"),
        ("xfiren", 26.6, 0.5, 0.13, 1, "VSS fireb", "FIRE"),
        ("xstrn1", 31.6, 1.0, 0.13, 1, "VSS strobe", "fireb"),
        ("xstrn2", 35.1, 1.0, 0.13, 1, "VSS strobe", "ENB"),
        ("xsrclear", 43.6, 0.5, 0.13, 1, "VSS held", "ENB"),
        ("xsrn1", 46.1, 0.5, 0.13, 1, "VSS held", "wonb"),
        ("xsrn2", 48.6, 0.5, 0.13, 1, "VSS held", "heldb"),
        ("xsrn3", 51.1, 0.5, 0.13, 1, "VSS heldb", "wona"),
        ("xsrn4", 53.6, 0.5, 0.13, 1, "VSS heldb", "held"),
        ("xdecn1", 58.1, 0.5, 0.13, 1, "VSS decb", "held"),
        ("xdecn2", 61.1, 1.0, 0.13, 1, "VSS DEC", "decb"),
    ]),
    # control gates' pmos, each over its nmos
    (12.51, 15.06, True, (3.0, 23.0, 40.0, 66.0, 76.0), [
        ("xenp", 6.595, 1.0, 0.13, 1, "VDD on", "ENB"),
        ("xrelp1", 9.095, 2.0, 0.13, 1, "VDD rels1", "eq"),
        ("xrelp2", 11.595, 2.0, 0.13, 1, "rels1 release", "ENB"),
        ("xholdp", 14.095, 1.0, 0.13, 1, "VDD hold", "release"),
        ("xeqp", 17.595, 1.0, 0.13, 1, "VDD eq", "EQB"),
        ("xfirep", 26.595, 1.0, 0.13, 1, "VDD fireb", "FIRE"),
        ("xstrp1", 31.34, 4.0, 0.13, 2, "VDD strs1 VDD", "fireb"),
        ("xstrp2", 34.84, 4.0, 0.13, 2, "strs1 strobe strs1", "ENB"),
        ("xsrp1", 46.095, 2.0, 0.13, 1, "VDD srs1", "wonb"),
        ("xsrp2", 48.595, 2.0, 0.13, 1, "srs1 held", "heldb"),
        ("xsrp3", 51.095, 2.0, 0.13, 1, "VDD srs2", "wona"),
        ("xsrp4", 53.595, 2.0, 0.13, 1, "srs2 heldb", "held"),
        ("xdecp1", 58.095, 1.0, 0.13, 1, "VDD decb", "held"),
        ("xdecp2", 61.095, 2.0, 0.13, 1, "VDD DEC", "decb"),
    ]),
    # latch input pair as ABBA | BAAB round the tail, each a quarter of its device
    (21.97, 26.52, False, (14.62, 37.14, 41.86, 64.38), [
        ("xwonan", 16.82, 0.5, 0.13, 1, "VSS wona", "lata"),
        ("xzeroan", 18.83, 0.5, 0.13, 1, "PA INA", "hold"),
        ("xlatchna", 20.84, 4.0, 0.5, 2, "sidea lata sidea", "latb"),
        ("xinputa", 24.1, 4.0, 0.5, 2, "ctail sidea ctail", "PB"),
        ("xinputb", 27.36, 4.0, 0.5, 2, "ctail sideb ctail", "PA"),
        ("xinputb", 30.62, 4.0, 0.5, 2, "ctail sideb ctail", "PA"),
        ("xinputa", 33.88, 4.0, 0.5, 2, "ctail sidea ctail", "PB"),
        ("xtail", 39.34, 8.0, 0.13, 2, "VSS ctail VSS", "strobe"),
        ("xinputb", 44.06, 4.0, 0.5, 2, "ctail sideb ctail", "PA"),
        ("xinputa", 47.32, 4.0, 0.5, 2, "ctail sidea ctail", "PB"),
        ("xinputa", 50.58, 4.0, 0.5, 2, "ctail sidea ctail", "PB"),
        ("xinputb", 53.84, 4.0, 0.5, 2, "ctail sideb ctail", "PA"),
        ("xlatchnb", 57.1, 4.0, 0.5, 2, "sideb latb sideb", "lata"),
        ("xzerobn", 60.36, 0.5, 0.13, 1, "INB PB", "hold"),
        ("xwonbn", 62.37, 0.5, 0.13, 1, "wonb VSS", "latb"),
    ]),
    # latch pmos and resets
    (33.43, 35.98, True, (26.0, 39.5, 53.0), [
        ("xwona", 28.2, 1.0, 0.13, 1, "VDD wona", "lata"),
        ("xzeroap", 30.21, 1.0, 0.13, 1, "PA INA", "release"),
        ("xresetsa", 32.22, 1.0, 0.13, 1, "VDD sidea", "strobe"),
        ("xreseta", 34.23, 1.0, 0.13, 1, "VDD lata", "strobe"),
        ("xlatchpa", 36.24, 4.0, 0.5, 2, "VDD lata VDD", "latb"),
        ("xlatchpb", 41.7, 4.0, 0.5, 2, "VDD latb VDD", "lata"),
        ("xresetb", 44.96, 1.0, 0.13, 1, "latb VDD", "strobe"),
        ("xresetsb", 46.97, 1.0, 0.13, 1, "sideb VDD", "strobe"),
        ("xzerobp", 48.98, 1.0, 0.13, 1, "INB PB", "release"),
        ("xwonb", 50.99, 1.0, 0.13, 1, "wonb VDD", "latb"),
    ]),
    # preamplifier pair as ABBA | BAAB round its tail switch
    (41.93, 44.48, False, (24.075, 26.275, 52.725, 54.925), [
        ("xpreampa", 28.475, 4.0, 0.26, 2, "ptail PA ptail", "INA"),
        ("xpreampb", 31.255, 4.0, 0.26, 2, "ptail PB ptail", "INB"),
        ("xpreampb", 34.035, 4.0, 0.26, 2, "ptail PB ptail", "INB"),
        ("xpreampa", 36.815, 4.0, 0.26, 2, "ptail PA ptail", "INA"),
        ("xpreon", 39.595, 2.0, 0.13, 1, "pres ptail", "on"),
        ("xpreampb", 41.605, 4.0, 0.26, 2, "ptail PB ptail", "INB"),
        ("xpreampa", 44.385, 4.0, 0.26, 2, "ptail PA ptail", "INA"),
        ("xpreampa", 47.165, 4.0, 0.26, 2, "ptail PA ptail", "INA"),
        ("xpreampb", 49.945, 4.0, 0.26, 2, "ptail PB ptail", "INB"),
    ]),
]

# y of each channel's track 0
CHANNEL_Y = {0: 1.0, 1: 2.64, 2: 7.68, 3: 9.66, 4: 15.7, 5: 17.68, 6: 27.16, 7: 30.58, 8: 36.62, 9: 39.08,
             10: 45.12, 11: 47.1, 12: 59.0}

# Metal2 tracks of each channel as (track, net, x from, x to); a twisted pair's nets have tracks (left, right)
# and swap them at the axis. VSS on track 0 of channel 5 shields the pairs from the control rows. The gate
# nets strobe and on take the track next to their row, so that their stubs on the axis pass under no crossing.
TRACKS = {
    0: [(0, "VSS", 0.0, WIDTH)],
    1: [
        (0, "VSS", 3.2, 76.8),
        (1, "on", 6.96, 18.46), (1, "fireb", 26.96, 29.02), (1, "strobe", 31.96, 36.06), (1, "held", 43.96, 52.06),
        (1, "decb", 58.46, 61.66),
        (2, "release", 9.46, 22.3), (2, "heldb", 50.98, 54.56), (2, "DEC", 59.7, 62.06),
        (3, "eq", 13.54, 18.56),
        (4, "hold", 14.46, 27.58),
    ],
    2: [
        (0, "ENB", 6.705, 44.305), (0, "heldb", 48.705, 51.58), (0, "decb", 61.06, 61.805),
        (1, "eq", 9.205, 14.14), (1, "EQB", 17.705, 20.3), (1, "FIRE", 26.705, 30.3), (1, "wona", 37.06, 51.805),
        (2, "release", 14.205, 22.3), (2, "fireb", 28.42, 32.305), (2, "wonb", 42.34, 46.805),
        (2, "held", 51.46, 58.805),
    ],
    3: [
        (0, "VDD", 3.2, 76.8),
        (1, "on", 6.955, 18.46), (1, "fireb", 26.955, 29.02), (1, "strs1", 31.7, 36.31), (1, "srs1", 46.455, 49.045),
        (1, "heldb", 50.98, 54.555), (1, "decb", 58.455, 61.66),
        (2, "rels1", 9.455, 12.045), (2, "eq", 13.54, 18.555), (2, "strobe", 32.74, 35.8), (2, "held", 48.955, 52.06),
        (2, "DEC", 59.7, 62.055),
        (3, "release", 11.955, 22.3), (3, "srs2", 51.455, 54.045),
        (4, "hold", 14.455, 27.58),
    ],
    4: [
        (0, "ENB", 6.7, 40.3), (0, "wonb", 42.34, 46.8), (0, "heldb", 48.7, 51.58), (0, "decb", 61.06, 61.8),
        (1, "eq", 9.2, 14.14), (1, "EQB", 17.7, 20.3), (1, "FIRE", 26.7, 30.3), (1, "wona", 37.06, 51.8),
        (2, "release", 14.2, 22.3), (2, "fireb", 28.42, 32.3), (2, "held", 51.46, 58.8),
    ],
    5: [
        (0, "VSS", 14.82, 65.18),
        ((1, 2), "sidea", 20.69, 51.91), ((2, 1), "sideb", 28.09, 59.31),
        (3, "wona", 17.18, 37.66), (3, "wonb", 42.34, 62.82),
        (4, "PA", 18.68, 36.22), (4, "PB", 43.78, 61.32),
        (5, "INA", 19.19, 31.9), (5, "INB", 48.1, 60.81),
        (6, "lata", 21.57, 34.78), (6, "latb", 45.22, 58.43),
        (7, "ctail", 23.95, 56.05),
    ],
    6: [
        (0, "strobe", 32.74, 47.26),
        ((1, 2), "lata", 16.925, 58.43), ((2, 1), "latb", 21.57, 63.075),
        (3, "hold", 18.935, 61.065),
        ((4, 5), "PA", 28.09, 55.17), ((5, 4), "PB", 24.83, 51.91),
    ],
    7: [
        (0, "VDD", 22.66, 57.34),
        (1, "wona", 28.56, 37.66), (1, "wonb", 42.34, 51.44),
        (2, "PA", 30.06, 36.22), (2, "PB", 43.78, 49.94),
        (3, "INA", 30.57, 31.9), (3, "sidea", 32.58, 34.3), (3, "sideb", 45.7, 47.42), (3, "INB", 48.1, 49.43),
        (4, "lata", 34.18, 37.57), (4, "latb", 42.43, 45.82),
    ],
    8: [
        ((0, 1), "lata", 28.305, 43.03), ((1, 0), "latb", 36.97, 51.695),
        (2, "release", 21.7, 58.3),
        (3, "strobe", 32.325, 47.675),
    ],
    9: [
        ((0, 1), "PA", 28.965, 48.255), ((1, 0), "PB", 31.745, 51.035),
        (2, "VSS", 24.275, 55.725),
        (3, "ptail", 28.325, 51.675),
        (4, "pres", 34.66, 45.34),
    ],
    10: [
        (0, "on", 17.86, 62.14),
        ((1, 2), "INA", 12.0, 48.255), ((2, 1), "INB", 31.745, 68.0),
    ],
    11: [
        (0, "PA", 26.98, 36.22), (0, "PB", 43.78, 53.02),
        (1, "VSS", 29.42, 50.58),
        (2, "pres", 29.42, 50.58),
    ],
    12: [(0, "VDD", 0.0, WIDTH)],
}

# nets of a crossing that take Metal4, one of each pair alternating between its channels
OVER = {(5, "sideb"), (6, "lata"), (6, "PA"), (8, "latb"), (9, "PB"), (10, "INB")}

# Metal3 columns as (x, net, from channel, to channel), with a via2 on every track of the net between
COLUMNS = [
    (13.84, "eq", 1, 4),
    (18.16, "on", 1, 10),
    (20.0, "EQB", 0, 4),
    (22.0, "release", 1, 8),
    (22.96, "VDD", 3, 12),
    (27.28, "hold", 1, 6),
    (28.72, "fireb", 1, 4),
    (30.0, "FIRE", 0, 4),
    (31.6, "INA", 5, 10),
    (33.04, "strobe", 1, 8),
    (34.0, "sidea", 5, 7),
    (34.48, "lata", 5, 8),
    (34.96, "pres", 9, 11),
    (35.92, "PA", 5, 11),
    (37.36, "wona", 2, 7),
    (38.32, "VSS", 0, 11),
    (40.0, "ENB", 0, 4),
    (41.68, "VSS", 0, 11),
    (42.64, "wonb", 2, 7),
    (44.08, "PB", 5, 11),
    (45.04, "pres", 9, 11),
    (45.52, "latb", 5, 8),
    (46.0, "sideb", 5, 7),
    (46.96, "strobe", 5, 8),
    (48.4, "INB", 5, 10),
    (51.28, "heldb", 1, 4),
    (51.76, "held", 1, 4),
    (52.72, "hold", 5, 6),
    (57.04, "VDD", 3, 12),
    (58.0, "release", 5, 8),
    (60.0, "DEC", 0, 3),
    (61.36, "decb", 1, 4),
    (61.84, "on", 5, 10),
]

# band stubs down to channel 11: the loads' P ends, the tail resistor's ends
BAND = [("PA", 27.28), ("PB", 52.72), ("pres", 29.72), ("VSS", 50.28)]
BAND_Y = 52.92
STACKS = [("INA", CAP_X + CAP_SIDE - 0.7), ("INB", WIDTH - CAP_X - CAP_SIDE + 0.7)]


def draw_detector_comparator(layout):
    cell = layout.create_cell("detector_comparator")
    c = Canvas(layout, cell)
    tracks = {(channel, net): k for channel, entries in TRACKS.items() for k, net, _, _ in entries}

    def track_y(channel, net, x):
        k = tracks[(channel, net)]
        if isinstance(k, tuple):
            k = k[0] if x < AXIS else k[1]
        return CHANNEL_Y[channel] + k * PITCH

    def via1(x, y):
        c.rect("Metal1", x - PAD, y - PAD, x + PAD, y + PAD)
        c.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(x, y):
        c.rect("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # rows
    for index, (base, pad_y, well, taps, devices) in enumerate(ROWS):
        below, above = 2 * index + 1, 2 * index + 2
        edges, height = [], 1.0
        for x in taps:
            c.device("ntap1" if well else "ptap1", x, base, w="1u", l="1u")
            y = track_y(below, "VDD" if well else "VSS", x)
            c.rect("Metal1", x + 0.35, y, x + 0.65, base + 0.2)
            via1(x + 0.5, y)
            edges += [x - 0.3, x + 1.3]
        for _, x, w, l, fingers, strips, gate in devices:
            pitch = FINGER_PITCH[l]
            finger = w / fingers
            height = max(height, finger)
            c.device("pmos" if well else "nmos", x, base, w=f"{w:.2f}u", l=f"{l:.2f}u", ng=str(fingers))
            edges += [x - 0.31, x + pitch * (fingers - 1) + 0.68 + l + 0.31]

            # source and drain stubs
            for k, net in enumerate(strips.split()):
                strip = x + 0.15 + k * pitch
                y = track_y(below, net, strip)
                c.rect("Metal1", strip - 0.08, y, strip + 0.08, base + 0.2)
                via1(strip, y)

            # gates joined on one pad above the row
            gates = [x + 0.34 + k * pitch + l / 2 for k in range(fingers)]
            for gx in gates:
                c.rect("GatPoly", gx - l / 2, base + finger + 0.13, gx + l / 2, pad_y)
            centre = sum(gates) / fingers
            c.rect("GatPoly", min(gates[0] - l / 2, centre - 0.18), pad_y - 0.18,
                   max(gates[-1] + l / 2, centre + 0.18), pad_y + 0.18)
            c.rect("Cont", centre - 0.08, pad_y - 0.08, centre + 0.08, pad_y + 0.08)
            c.rect("Metal1", centre - 0.13, pad_y - 0.13, centre + 0.13, pad_y + 0.13)
            y = track_y(above, gate, centre)
            c.rect("Metal1", centre - 0.1, pad_y, centre + 0.1, y)
            via1(centre, y)
        if well:
            c.rect("NWell", min(edges), base - 0.31, max(edges), base + height + 0.31)

    # tracks; the rails are channel 0 and 12
    west, east = AXIS - STEP, AXIS + STEP
    for channel, entries in TRACKS.items():
        for k, net, x1, x2 in entries:
            half = 1.0 if channel in (0, 12) else HALF
            if not isinstance(k, tuple):
                y = track_y(channel, net, x1)
                c.rect("Metal2", x1, y - half, x2, y + half)
                continue
            low, high = track_y(channel, net, 0.0), track_y(channel, net, WIDTH)
            c.rect("Metal2", x1, low - HALF, west + PAD, low + HALF)
            c.rect("Metal2", east - PAD, high - HALF, x2, high + HALF)
            via2(west, low)
            via2(east, high)
            metal = "Metal3"
            if (channel, net) in OVER:
                # landings on Metal3 long enough for the area rule
                metal = "Metal4"
                for x, y in ((west, low), (east, high)):
                    c.rect("Metal3", x - 0.4 if x < AXIS else x - 0.15, y - PAD,
                           x + 0.15 if x < AXIS else x + 0.4, y + PAD)
                    c.rect("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            # the same staircase on either layer, so that a and b cross mirrored
            c.rect(metal, west - PAD, low - HALF, AXIS + HALF, low + HALF)
            c.rect(metal, AXIS - HALF, min(low, high) - HALF, AXIS + HALF, max(low, high) + HALF)
            c.rect(metal, AXIS - HALF, high - HALF, east + PAD, high + HALF)

    # columns
    for x, net, low, high in COLUMNS:
        ys = [track_y(channel, net, x) for channel in range(low, high + 1) if (channel, net) in tracks]
        if net in PORTS_BOTTOM:
            c.rect("Metal3", x - 0.5, 0.0, x + 0.5, ys[-1] + 0.2)
        elif (low, net) in tracks:
            c.rect("Metal3", x - HALF, ys[0] - 0.2, x + HALF, ys[-1] + 0.2)
        else:
            # a mirrored column starts just below channel 5, so that it passes the mirrored rows as its twin does
            c.rect("Metal3", x - HALF, CHANNEL_Y[low] - 0.44, x + HALF, ys[-1] + 0.2)
        for y in ys:
            via2(x, y)

    # band stubs
    for net, x in BAND:
        y = track_y(11, net, x)
        c.rect("Metal1", x - 0.13, y, x + 0.13, BAND_Y)
        via1(x, y)

    # cds capacitors: bottom plates from their Metal2 track, top plates from the edge stubs
    for net, x in STACKS:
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

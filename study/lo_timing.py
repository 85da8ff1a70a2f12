"""lo_timing bench: the timing error between the resonance detector's injection and its demodulation.

In the second form one drive node feeds both the injection MIM and the quad's coupling MIM, so the two paths
part only at the capacitors, and the lag lies in the currents. The detector alone (no core) is driven by the
radio's quadrature LO (CMOS levels, 30 ps edges, 50 ohm) with EN high and CHOP held low, then high. Its sense
gates sit at the amplifier's bias (a replica finger at 100 uA) and SP, SN are held at 0 V by sources. Two currents are compared at 2.44 GHz, each by its
fundamental over whole LO periods once the drives have settled:

- the injection, i(SP) - i(SN), less the quarter period by which an ideal capacitor's current leads its
  drive, and plus half a period with CHOP high, where the plates land on the other sources;
- the commutation, the difference of the quad's drain currents when equal and opposite dc currents are
  forced into its sources (the sense drains) on top of the sense devices' own. The quad's drains are held by
  sources near their dc, in a copy of the detector in the run folder, so that the quad's gate drive is
  untouched.

`timing_error_ps` is the injection's lag behind the commutation (positive: the injection later), the mean of
the two CHOP states. An ideal injection with no Q share reads zero; the Q share (7.2 fF of inverted Q on
80 fF of I) leads by about 5.9 ps, so the nominal figure is centred by it and only its spread over corners
and mismatch counts.

With --known-answer the four injection MIMs are driven from ideal copies of their drive nodes, each delayed
by a lossless line between matched terminations and buffers, once through 1 fs and once through 1 ps more;
`known_answer_ps` is the move of timing_error_ps between the two, which must read 1.00.

With --no-geometry the kit's per-device width and length draws (sg13g2_moslv_mismatch.lib: 4 nm and 2 nm,
whatever the device's size) are set to zero in a copy of the model folder made in the run's own folder, so
that only the threshold and mobility draws, which shrink with the device's area, remain.
"""

import argparse
import cmath
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import BenchError, guarded, value  # noqa: E402

LO_HZ = 2.44e9
PERIOD = 1 / LO_HZ
EDGE = 30e-12
START = 100e-12
# the centre of LOIP's first high pulse, where the fundamental of its trapezoid peaks
LO_CENTRE = START + EDGE + (PERIOD / 2 - EDGE) / 2
POINTS_PER_PERIOD = 400
SETTLE_PERIODS = 2
WINDOW_PERIODS = 5
# the sense devices' gates at the amplifier's own bias: a replica finger (2/0.13 um, as one of a half's 52)
# at its 100 uA, so that the sense current follows the corners as it does on the die
SENSE_CURRENT = 100e-6
FORCED_SHARE = 0.25
REFERENCE_DELAY = 1e-15
ADDED_DELAY = 1.000e-12

CELL = "resonance_detector"
TIMING_CELL = "resonance_detector_timing"
PORTS = ("GP", "GN", "SP", "SN", "LOIP", "LOIN", "LOQP", "LOQN", "EN", "CHOP", "EQB", "STROBE", "DEC", "VDD", "VSS")


def geometry_free_models(env):
    """A copy of the kit's model folder with the lv devices' width and length draws at zero; the new header."""
    header = Path(env["header"]).read_text()
    libs = re.findall(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", header, re.MULTILINE)
    if len(libs) != 1:
        raise BenchError("the header names no single cornerMOSlv.lib")
    source = Path(libs[0]).parent
    copy = env["dir"] / "models_no_geometry"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(source, copy)
    mismatch = copy / "sg13g2_moslv_mismatch.lib"
    text, count = re.subn(r"^(\.param\s+sg13g2_lv_[np]mos_d[wl]_mm\s*=\s*)\S+", r"\g<1>0", mismatch.read_text(), flags=re.MULTILINE)
    if count != 4:
        raise BenchError(f"{mismatch.name}: {count} width and length draws found, not 4")
    mismatch.write_text(text)
    header = header.replace(str(source), str(copy))
    path = env["dir"] / "header_no_geometry.spice"
    path.write_text(header)
    return str(path)


class Detector:
    """The detector's subcircuit as written in the bench's netlist, and the nodes that the bench needs."""

    def __init__(self, netlist):
        self.text = Path(netlist).read_text()
        match = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)^\.ends\b[^\n]*\n?", self.text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{netlist}: no subcircuit {CELL}")
        body = re.sub(r"\n\+", " ", match.group(1))
        lines = [line.split() for line in body.splitlines() if line.strip() and not line.lstrip().startswith("*")]
        self.ports = lines[0]
        self.lines = lines[1:]
        missing = [port for port in PORTS if port.lower() not in (p.lower() for p in self.ports)]
        if missing:
            raise BenchError(f"{CELL} has no port {', '.join(missing)}")
        self.devices = {line[0].lower(): line for line in self.lines}

        quad = self.named(r"xquad\d+", 4, "sg13_lv_nmos")
        self.quad = [name for name, _ in quad]
        self.drains = sorted({line[1] for _, line in quad})
        self.gates = sorted({line[2] for _, line in quad})
        self.sources = sorted({line[3] for _, line in quad})
        if not len(self.drains) == len(self.gates) == len(self.sources) == 2:
            raise BenchError(f"the quad {', '.join(self.quad)} has no two drains, gates and sources")
        pairs = {(line[1], line[2]) for _, line in quad}
        if len(pairs) != 4:
            raise BenchError("the quad is not double-balanced: two devices share a drain and a gate")
        # drain, source and gate names in the order the commutation is read: first drain with first gate
        gate, drain = quad[0][1][2], quad[0][1][1]
        self.gate_p, self.gate_n = gate, next(g for g in self.gates if g != gate)
        self.drain_a, self.drain_b = drain, next(d for d in self.drains if d != drain)
        self.source_p = quad[0][1][3]
        self.source_n = next(s for s in self.sources if s != self.source_p)

        self.injection = self.named(r"xcinject\w+", 4, "cap_cmim")
        self.switches = self.named(r"xswitch\w+", 4, "sg13_lv_nmos")
        self.coupling = {gate: self.coupling_drive(gate) for gate in self.gates}

    def named(self, pattern, count, model):
        found = [(line[0], line) for line in self.lines if re.fullmatch(pattern, line[0], re.IGNORECASE)]
        if len(found) != count or any(model not in line for _, line in found):
            names = ", ".join(name for name, _ in found) or "none"
            raise BenchError(f"{CELL}: expected {count} {model} instances named {pattern}, found {names}")
        return found

    def coupling_drive(self, gate):
        """The drive node of the one MIM that couples the LO onto a quad gate."""
        vss = self.ports[[p.lower() for p in self.ports].index("vss")]
        drives = [
            line[1 if line[2].lower() == gate.lower() else 2]
            for line in self.lines
            if "cap_cmim" in line and gate.lower() in (line[1].lower(), line[2].lower())
        ]
        drives = [node for node in drives if node.lower() != vss.lower()]
        if len(drives) != 1:
            raise BenchError(f"{CELL}: quad gate {gate} has {len(drives)} coupling MIMs from a drive node, not 1")
        return drives[0]

    def widths(self):
        return {name: next((t.split("=")[1] for t in line if t.lower().startswith("w=")), "?") for name, line in self.switches}

    def copy(self, name, late=False):
        """The detector with its quad's drains on ports QA, QB and forced currents into the quad's sources.

        With late, every injection MIM is driven from a delayed copy of its drive node (line delay {late})."""
        vss = self.ports[[p.lower() for p in self.ports].index("vss")]
        quad = {n.lower() for n in self.quad}
        injection = {n.lower() for n, _ in self.injection}
        renamed = {self.drain_a: "QA", self.drain_b: "QB"}
        body = [f".subckt {name} {' '.join(self.ports)} QA QB"]
        delayed = []
        for line in self.lines:
            line = list(line)
            if line[0].lower() in quad:
                line[1] = renamed[line[1]]
            if late and line[0].lower() in injection:
                if line[1] not in delayed:
                    delayed.append(line[1])
                line[1] = f"late_{line[1]}"
            body.append(" ".join(line))
        body += [
            f"iforcep {self.source_p} {vss} {{forced}}",
            f"iforcen {vss} {self.source_n} {{forced}}",
        ]
        # the lines' breakpoints are relaxed (rel, abs) because at the defaults the transient stops with
        # 'timestep too small' within its first 10 ps
        for node in delayed:
            body += [
                f"esend_{node} send_{node} {vss} {node} {vss} 1",
                f"rsend_{node} send_{node} near_{node} 50",
                f"tline_{node} near_{node} {vss} far_{node} {vss} z0=50 td={{late}} rel=10 abs=10",
                f"rfar_{node} far_{node} {vss} 50",
                f"ereceive_{node} late_{node} {vss} far_{node} {vss} 2",
            ]
        body.append(f".ends {name}")
        return "\n".join(body)


def lo_source(name, node, start, high_first, ac=None):
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    width = PERIOD / 2 - EDGE
    small = f" ac {ac}" if ac is not None else ""
    return [
        f"v{name} {node}_src 0 dc {low}{small} pulse({low} {high} {start:.6g} {EDGE:g} {EDGE:g} {width:.6g} {PERIOD:.6g})",
        f"r{name} {node}_src {node} 50",
    ]


def sources(chop, ac=False):
    return [
        "vsup vdd 0 {vdd}",
        f"isense vdd gbias {SENSE_CURRENT:g}",
        "xsensebias gbias gbias 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 rfmode=1",
        "egp gp 0 gbias 0 1",
        "egn gn 0 gbias 0 1",
        "vsp sp 0 0",
        "vsn sn 0 0",
        "ven en 0 {vdd}",
        f"vchop chop 0 {'{vdd}' if chop else '0'}",
        "veqb eqb 0 0",
        "vstrobe strobe 0 0",
        *lo_source("loip", "loip", START, False, 1 if ac else None),
        *lo_source("loin", "loin", START, True, -1 if ac else None),
        *lo_source("loqp", "loqp", START + PERIOD / 4, False),
        *lo_source("loqn", "loqn", START + PERIOD / 4, True),
    ]


def instance(detector, cell, extra=()):
    nodes = {port.lower(): port.lower() for port in PORTS}
    nodes["vss"] = "0"
    return f"xdetector {' '.join(nodes[p.lower()] for p in detector.ports)} {' '.join(extra)} {cell}"


def finish(env, lines):
    text = "\n".join(lines) + "\n"
    return text.replace("{vdd}", f"{env['vdd']:g}")


def bias_deck(env, header, detector):
    """The static detector: the quad's drains and gates at dc, the sense current and the gates' coupling ratio."""
    gate_p, gate_n = (detector.gate_p.lower(), detector.gate_n.lower())
    drive_p, drive_n = (detector.coupling[detector.gate_p].lower(), detector.coupling[detector.gate_n].lower())
    measures = {
        "drain_a": f"v(xdetector.{detector.drain_a.lower()})",
        "drain_b": f"v(xdetector.{detector.drain_b.lower()})",
        "gate_p": f"v(xdetector.{gate_p})",
        "gate_n": f"v(xdetector.{gate_n})",
        "drive_p": f"v(xdetector.{drive_p})",
        "drive_n": f"v(xdetector.{drive_n})",
        "sense_p": "i(vsp)",
        "sense_n": "i(vsn)",
    }
    return finish(
        env,
        [
            "resonance detector alone: bias of the quad",
            f".include {header}",
            f".include {env['netlist']}",
            *sources(0, ac=True),
            instance(detector, CELL),
            ".control",
            "op",
            *(f"let {name} = {vector}" for name, vector in measures.items()),
            *(f"print {name}" for name in measures),
            f"ac lin 1 {LO_HZ:g} {LO_HZ:g}",
            f"let ratio_p = real(v(xdetector.{gate_p}) / v(xdetector.{drive_p}))",
            f"let ratio_n = real(v(xdetector.{gate_n}) / v(xdetector.{drive_n}))",
            "print ratio_p ratio_n",
            ".endc",
            ".end",
        ],
    )


def timing_deck(env, header, detector, copy, bias, chop, data, initial, late=None, periods=None, probes=None):
    """The copy driven by the LO for periods after its start, probes written to data on an even grid."""
    step = PERIOD / POINTS_PER_PERIOD
    stop = START + (periods or SETTLE_PERIODS + WINDOW_PERIODS) * PERIOD
    probes = probes or ["i(vsp)", "i(vsn)", "i(vquada)", "i(vquadb)"]
    gates = (detector.gate_p.lower(), detector.gate_n.lower())
    return finish(
        env,
        [
            "resonance detector alone: timing of the injection against the demodulation",
            f".include {header}",
            f".include {env['netlist']}",
            f".include {copy}",
            f".param forced={FORCED_SHARE * (bias['sense_p'] + bias['sense_n']) / 2:.6g}",
            *([f".param late={late:g}"] if late is not None else []),
            *sources(chop),
            f"vquada qa 0 {bias['drain_a']:.6g}",
            f"vquadb qb 0 {bias['drain_b']:.6g}",
            instance(detector, TIMING_CELL, ("qa", "qb")),
            ".ic " + " ".join(f"v(xdetector.{gate})={level:.6g}" for gate, level in zip(gates, initial)),
            ".option method=gear",
            f".save {' '.join(probes)}",
            ".control",
            f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
            f"linearize {' '.join(probes)}",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {data} {' '.join(probes)}",
            ".endc",
            ".end",
        ],
    )


def fundamental(time, signal):
    """The complex amplitude at the LO of the last WINDOW_PERIODS whole periods."""
    count = WINDOW_PERIODS * POINTS_PER_PERIOD
    if len(time) < count + 1:
        raise BenchError(f"{len(time)} points, fewer than {WINDOW_PERIODS} LO periods")
    time, signal = time[-count:], signal[-count:]
    return 2 / count * np.sum(signal * np.exp(-2j * math.pi * LO_HZ * time))


def wrapped(t):
    return (t + PERIOD / 2) % PERIOD - PERIOD / 2


def delay(amplitude):
    """The delay of a fundamental as a cosine of this phase."""
    return -cmath.phase(amplitude) / (2 * math.pi * LO_HZ)


def chop_error(path, chop):
    data = np.loadtxt(path, skiprows=1)
    time, sp, sn, quad_a, quad_b = data.T
    injection = fundamental(time, sp - sn)
    # the quad's drain currents leave the drain sources, so the current into the quad is minus theirs
    commutation = fundamental(time, quad_b - quad_a)
    injection_delay = delay(injection) + PERIOD / 4 + (PERIOD / 2 if chop else 0.0)
    paths = [wrapped(path - LO_CENTRE) for path in (injection_delay, delay(commutation))]
    return wrapped(injection_delay - delay(commutation)), paths, abs(injection), abs(commutation)


def run(env, name, deck):
    return common.run(env, name, deck, retries=(lambda text: text.replace(".option method=gear", ".option method=gear rshunt=1e10"),))


def settled_gates(env, header, detector, copy, bias, late):
    """Initial levels of the quad's gates from which their mean over the LO's first periods is their dc.

    The gates' bias resistors and coupling MIMs settle over about 8 ns, so the gates start where the LO's
    average will leave them: first from the small-signal coupling ratio, then corrected by the mean that a
    short run finds over its second and third periods."""
    initial = [
        bias[f"gate_{side}"] + bias[f"ratio_{side}"] * (bias[f"drive_{side}"] - env["vdd"] / 2) for side in ("p", "n")
    ]
    name = copy.stem + "_gates"
    probes = [f"v(xdetector.{gate.lower()})" for gate in (detector.gate_p, detector.gate_n)]
    deck = timing_deck(env, header, detector, copy, bias, 0, f"{name}.txt", initial, late, periods=3, probes=probes)
    _, cpu = run(env, name, deck)
    time, gate_p, gate_n = np.loadtxt(env["dir"] / f"{name}.txt", skiprows=1).T
    window = time >= time[-1] - 2 * PERIOD + PERIOD / POINTS_PER_PERIOD / 2
    means = (gate_p[window].mean(), gate_n[window].mean())
    return [level + bias[f"gate_{side}"] - mean for level, side, mean in zip(initial, ("p", "n"), means)], cpu


def measure(env, header, detector, bias, tag, late=None):
    """Both CHOP states of one arrangement: the error of each, each path's delay after LOIP, and CPU seconds."""
    copy = env["dir"] / f"{CELL}_{tag}.spice"
    copy.write_text(detector.copy(TIMING_CELL, late=late is not None) + "\n")
    initial, cpu = settled_gates(env, header, detector, copy, bias, late)
    errors, delays = [], []
    for chop in (0, 1):
        name = f"lo_timing_{tag}_chop{chop}"
        _, seconds = run(env, name, timing_deck(env, header, detector, copy, bias, chop, f"{name}.txt", initial, late))
        cpu += seconds
        error, paths, injection, commutation = chop_error(env["dir"] / f"{name}.txt", chop)
        if injection == 0 or commutation == 0:
            raise BenchError(f"{name}: no current at the LO")
        errors.append(error)
        delays.append(paths)
    return errors, delays, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-geometry", action="store_true")
    parser.add_argument("--known-answer", action="store_true")
    arguments = parser.parse_args()
    env = common.environment()
    header = geometry_free_models(env) if arguments.no_geometry else env["header"]
    detector = Detector(env["netlist"])

    log, cpu = common.run(env, "lo_timing_bias", bias_deck(env, header, detector))
    names = ("drain_a", "drain_b", "gate_p", "gate_n", "drive_p", "drive_n", "sense_p", "sense_n", "ratio_p", "ratio_n")
    bias = {name: value(log, name) for name in names}
    if min(bias["sense_p"], bias["sense_n"]) <= 0:
        raise BenchError("the sense devices carry no current")
    print("switch widths: " + ", ".join(f"{name} {w}" for name, w in detector.widths().items()))

    if arguments.known_answer:
        reference, _, seconds = measure(env, header, detector, bias, "reference", REFERENCE_DELAY)
        cpu += seconds
        late, _, seconds = measure(env, header, detector, bias, "late", REFERENCE_DELAY + ADDED_DELAY)
        cpu += seconds
        for chop in (0, 1):
            print(f"reference_error_chop{chop}_ps = {reference[chop] * 1e12:.3f}")
            print(f"late_error_chop{chop}_ps = {late[chop] * 1e12:.3f}")
        move = (sum(late) - sum(reference)) / 2
        print(f"reference_error_ps = {sum(reference) / 2 * 1e12:.3f}")
        print(f"known_answer_ps = {move * 1e12:.3f}")
    else:
        errors, delays, seconds = measure(env, header, detector, bias, "nominal")
        cpu += seconds
        for chop, error in enumerate(errors):
            print(f"error_chop{chop}_ps = {error * 1e12:.3f}")
        for path, index in (("injection", 0), ("commutation", 1)):
            print(f"{path}_delay_ps = {sum(d[index] for d in delays) / 2 * 1e12:.3f}")
        print(f"timing_error_ps = {sum(errors) / 2 * 1e12:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    guarded(main, "lo_timing bench")

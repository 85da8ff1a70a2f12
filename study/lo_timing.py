"""lo_timing bench: the timing error between the resonance detector's injection and its demodulation.

The detector alone (no core), its sense gates at 0.55 V and its injection capacitors into ideal grounds, is
driven by the radio's quadrature LO (CMOS levels, 30 ps edges, 50 ohm) with EN high and CHOP held low, then
high. For each half of a decision the injection's phase is taken against the demodulation's on each side: the
centre of a pulse of injectip (injectin) against the centre of the high pulse of demodp (demodn), the low
pulse where CHOP inverts the injection. A decision sees the mean of the two halves, and the two sides add, so
`timing_error_ps` is the mean of the four. It is the error that shifts the detector's balance (about 1.7 ps a
code at tt, where each code adds 1.5 degrees of loop lag at 2.44 GHz: doc/search_method.md, "The present
loop"). The nominal part of it is centred by the Q share; what mismatch adds is the spread over the samples.

With --no-geometry the kit's per-device width and length draws (sg13g2_moslv_mismatch.lib: 4 nm and 2 nm,
whatever the device's size) are set to zero in a copy of the model folder made in the run's own folder, so
that only the threshold and mobility draws, which shrink with the device's area, remain.
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import BenchError, guarded, value  # noqa: E402
import rfbench  # noqa: E402

LO_HZ = 2.44e9
PERIOD = 1 / LO_HZ
EDGE = 30e-12
# the sixth edge of each node, after the chains have settled from the start
EDGE_COUNT = 6
NODES = ("injectip", "injectin", "demodp", "demodn")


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


def lo_source(name, node, start, high_first):
    low, high = ("{vdd}", "0") if high_first else ("0", "{vdd}")
    width = PERIOD / 2 - EDGE
    return [
        f"v{name} {node}_src 0 pulse({low} {high} {start:.6g} {EDGE:g} {EDGE:g} {width:.6g} {PERIOD:.6g})",
        f"r{name} {node}_src {node} 50",
    ]


def timing_deck(env, header, chop):
    lines = [
        "resonance detector alone: timing of the injection against the demodulation",
        f".include {header}",
        f".include {env['netlist']}",
        "vsup vdd 0 {vdd}",
        "vgp gp 0 0.55",
        "vgn gn 0 0.55",
        "vsp sp 0 0",
        "vsn sn 0 0",
        "ven en 0 {vdd}",
        f"vchop chop 0 {'{vdd}' if chop else '0'}",
        "veqb eqb 0 0",
        "vstrobe strobe 0 0",
        *lo_source("loip", "loip", 100e-12, False),
        *lo_source("loin", "loin", 100e-12, True),
        *lo_source("loqp", "loqp", 100e-12 + PERIOD / 4, False),
        *lo_source("loqn", "loqn", 100e-12 + PERIOD / 4, True),
        "xdetector gp gn sp sn loip loin loqp loqn en chop eqb strobe dec vdd 0 resonance_detector",
        ".control",
        "tran 1p 4n 0 1p",
    ]
    for node in NODES:
        lines += [
            f"meas tran {node}_rise when v(xdetector.{node})={{vdd/2}} rise={EDGE_COUNT}",
            f"meas tran {node}_fall when v(xdetector.{node})={{vdd/2}} fall={EDGE_COUNT}",
        ]
    lines += ["print " + " ".join(f"{n}_rise {n}_fall" for n in NODES), ".endc", ".end", ""]
    return "\n".join(lines).replace("{vdd/2}", f"{env['vdd'] / 2:g}").replace("{vdd}", f"{env['vdd']:g}")


def centre_of_high(rise, fall):
    """The centre of the high pulse that starts at rise, modulo one LO period."""
    if fall < rise:
        fall += PERIOD
    return ((rise + fall) / 2) % PERIOD


def wrapped(t):
    return (t + PERIOD / 2) % PERIOD - PERIOD / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-geometry", action="store_true")
    arguments = parser.parse_args()
    env = rfbench.environment()
    header = geometry_free_models(env) if arguments.no_geometry else env["header"]
    errors = {}
    cpu = 0.0
    for chop in (0, 1):
        log, seconds = rfbench.run_once(env, f"lo_timing_chop{chop}", timing_deck(env, header, chop))
        cpu += seconds
        t = {f"{n}_{edge}": value(log, f"{n}_{edge}") for n in NODES for edge in ("rise", "fall")}
        # with CHOP high the injection is inverted: its low pulse lines up with the demodulation's high one
        shift = PERIOD / 2 if chop else 0.0
        for side in ("p", "n"):
            demod = centre_of_high(t[f"demod{side}_rise"], t[f"demod{side}_fall"])
            inject = centre_of_high(t[f"injecti{side}_rise"], t[f"injecti{side}_fall"]) + shift
            errors[(chop, side)] = wrapped(inject - demod)
    for (chop, side), error in sorted(errors.items()):
        print(f"error_chop{chop}_{side}_ps = {error * 1e12:.3f}")
    print(f"timing_error_ps = {sum(errors.values()) / len(errors) * 1e12:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    guarded(main, "lo_timing bench")

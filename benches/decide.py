"""decide bench: the sample's own production pick p, then one transient with a decision at p - 2 and one at p + 2.

Options: --quadrature DEG delays the radio's lo q by DEG beyond its quarter period; --codes LOW,HIGH takes the
two decisions at those codes instead and skips the production sweep; --duty D runs CLK at duty D (0.45 unless
given), which moves the strobe, as CLK's falling edge fires it; --code C takes one decision at code C and
prints the comparator's input there (input_mv, positive where the zero lies above C), which is the zero's
offset from C in mV. --steady GROUPS (commas) runs a copy of the netlist in which the kit's mismatch is off
(mm_ok=0) for the detector's devices of those groups (STEADY_GROUPS), to find which part carries the spread."""

import argparse
import os
import re
import shutil
import time
from pathlib import Path

from rfbench import BenchError, balanced_source, deck, environment, guarded, inside, pick_differential, run_retried, value

LO = 2.44e9
LO_EDGE = 30e-12
LO_START = 100e-12
CLK = 32e6
DUTY = 0.45
CLK_EDGE = 100e-12
FIRST_EDGE = 0.5e-9
# the logic's flip-flops switch this long after CLK rises, with these edges
CLOCK_TO_OUTPUT = 150e-12
LOGIC_EDGE = 50e-12
READ_AFTER = 3e-9
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
# the comparator's input pins; its cds capacitors store their level at the end of the hold, so a margin is
# the change between the hold's end and the strobe
COMPARATOR = ("xdetector.ga", "xdetector.gb")
MIXER = ("xdetector.ma", "xdetector.mb")

# transients of this core that stop at their first steps run again without klu, then with shorter steps
RETRIES = (
    lambda text: text.replace(" klu ", " "),
    lambda text: text.replace(" klu ", " ").replace("tran 5p ", "tran 4p ").replace(" 0 10p\n", " 0 8p\n"),
)

# the detector's devices by group, for --steady: instance names in resonance_detector (first form); lo_path's own
# devices take their mm_ok from the instance of lo_path
STEADY_GROUPS = {
    "lo_inputs": ("xlip1", "xlin1", "xlip2", "xlin2", "xlqp1", "xlqn1", "xlqp2", "xlqn2"),
    "injection_paths": ("xinjectip", "xinjectqp", "xinjectin", "xinjectqn"),
    "demodulation_paths": ("xdemodp", "xdemodn", "xloadqp", "xloadqn"),
    "quad": ("xquad1", "xquad2", "xquad3", "xquad4"),
    "sense": ("xsensep", "xsensen"),
    "gain": ("xfirsta", "xfirstb", "xfirston", "xseconda", "xsecondb", "xsecondon"),
    "comparator": ("xtail", "xinputa", "xinputb", "xlatchna", "xlatchnb", "xlatchpa", "xlatchpb", "xreseta", "xresetb",
                   "xresetsa", "xresetsb", "xholda", "xholdb", "xequal"),
}

# DEC is high while the loop's resonance lies above 2.44 GHz, so the code is below the balance
ABOVE = 1


def rising(cycle):
    return FIRST_EDGE + cycle / CLK


def falling(cycle):
    return rising(cycle) + DUTY / CLK


def logic_output(name, node, levels, initial=None):
    """A flip-flop's output, levels[n] after the rising edge of cycle n and initial before the first one,
    into a kit buffer that drives node."""
    levels = [levels[0] if initial is None else initial] + list(levels)
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = rising(cycle - 1) + CLOCK_TO_OUTPUT
            points += [(start, levels[cycle - 1]), (start + LOGIC_EDGE, levels[cycle])]
    pwl = " ".join(f"{t:.7g} {'{vdd}' if level else 0}" for t, level in points)
    return [f"v{name} {name}_q vss_die pwl({pwl})", f"x{name} {node} {name}_q vdd_die vss_die sg13g2_buf_2"]


def trim_pins(codes):
    """T3..T0 from the logic through the kit's buffers and the die's 1 kohm, one code a cycle."""
    lines = []
    for bit in range(4):
        levels = [(code >> bit) & 1 for code in codes]
        lines += logic_output(f"t{bit}", f"t{bit}drv", levels)
        lines.append(f"rt{bit} t{bit}drv t{bit} 1k")
    return lines


def picoseconds(seconds):
    """A time to a femtosecond: the lo's edges must keep their quarter period microseconds into a run."""
    return f"{seconds * 1e12:.3f}p"


def lo_sources(start, quadrature_deg=0.0):
    """The radio's quadrature lo from start on: cmos levels with LO_EDGE edges behind 50 ohm each, lo q a
    quarter period and quadrature_deg after lo i."""
    period = 1 / LO
    half = period / 2 - LO_EDGE
    delay_q = start + period / 4 + quadrature_deg / 360 * period
    lines = []
    for name, delay, inverted in (("loip", start, False), ("loin", start, True), ("loqp", delay_q, False), ("loqn", delay_q, True)):
        first, second = ("{vdd}", "0") if inverted else ("0", "{vdd}")
        lines += [
            f"v{name} {name}_src vss_die pulse({first} {second} {picoseconds(delay)} {LO_EDGE:g} {LO_EDGE:g} {picoseconds(half)} {picoseconds(period)})",
            f"r{name} {name}_src {name} 50",
        ]
    return lines


def clock_source():
    """The radio's 32 MHz clock at DUTY behind 50 ohm, rising first at FIRST_EDGE."""
    high_time = DUTY / CLK - CLK_EDGE
    return [
        f"vclk clk_src vss_die pulse(0 {{vdd}} {FIRST_EDGE:g} {CLK_EDGE:g} {CLK_EDGE:g} {high_time:.6g} {1 / CLK:.6g})",
        "rclk clk_src clk 50",
    ]


def drawn_in_place_models(env):
    """A copy of the kit's model folder in the run's folder in which an lv device with mm_ok=0 still takes its
    draws, scaled by 1e-9, and the header that names it; the header's path.

    ngspice's agauss takes no random number when its sigma or its variation is 0, so with the kit's own
    models mm_ok=0 on one device moves the draws of every device after it, and a sample with some devices
    steady is a new sample of the others (checked on a two-resistor deck: the second resistor's value changed
    with the first one's mm_ok). Here every device keeps the draws of the sample as drawn."""
    header = Path(env["header"]).read_text()
    libs = re.findall(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", header, re.MULTILINE)
    if len(libs) != 1:
        raise BenchError("the header names no single cornerMOSlv.lib")
    source = Path(libs[0]).parent
    copy = env["dir"] / "models_drawn_in_place"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(source, copy)
    models = copy / "sg13g2_moslv_mod_mismatch.lib"
    text, count = re.subn(
        r"agauss\(([^,()]+),\s*([^,]+?),\s*\(mm_ok != 1 \? 0 : 1\)\)",
        r"agauss(\1, (\2)*(mm_ok != 1 ? 1e-9 : 1), 1)",
        models.read_text(),
    )
    if count != 48:
        raise BenchError(f"{models.name}: {count} mismatch draws found, not 48")
    models.write_text(text)
    path = env["dir"] / "header_drawn_in_place.spice"
    path.write_text(header.replace(str(source), str(copy)))
    return str(path)


def steady_netlist(env, groups):
    """A copy of the run's netlist with mm_ok=0 on the detector's devices of groups; its path."""
    names = set()
    for group in groups:
        if group not in STEADY_GROUPS:
            raise BenchError(f"--steady: no group {group!r}; the groups are {', '.join(STEADY_GROUPS)}")
        names.update(STEADY_GROUPS[group])
    found = set()
    lines = []
    subckt = None
    for line in Path(env["netlist"]).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
            if subckt == "lo_path":
                line += " mm=1"
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0].startswith("x") and subckt in ("lo_path", "resonance_detector"):
            code = line.split(";")[0].split()
            mos = any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in code)
            if subckt == "lo_path" and mos:
                line = " ".join(code) + " mm_ok={mm}"
            elif words[0] in names:
                found.add(words[0])
                line = " ".join(code) + (" mm_ok=0" if mos else " mm=0")
        lines.append(line)
    missing = names - found
    if missing:
        raise BenchError(f"--steady: {', '.join(sorted(missing))} not in resonance_detector")
    path = env["dir"] / "netlist_steady.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def body(env, low, high, quadrature_deg, cycles=6):

    # cycle 0 is the discarded start cycle; each decision is one cycle with EQB low and one with it high,
    # the injection's polarity swapped between them, and the strobe at the second cycle's falling edge
    codes = [low, low, low, high, high, high]
    enable = [1, 1, 1, 1, 1, 1]
    chop = [0, 0, 1, 0, 1, 1]
    release = [0, 0, 1, 0, 1, 1]
    strobe_blocked = [1, 1, 0, 1, 0, 1]
    # a single decision (--code) stops after the first: its three cycles
    codes, enable, chop, release, strobe_blocked = (levels[:cycles] for levels in (codes, enable, chop, release, strobe_blocked))
    return "\n".join(
        [
            f".include {STANDARD_CELLS}",
            balanced_source(env, "dc 0"),
            "* the radio's quadrature lo, cmos levels with 30 ps edges, 50 ohm each",
            *lo_sources(LO_START, quadrature_deg),
            "* the radio's 32 MHz clock at 45 % duty",
            *clock_source(),
            *logic_output("en", "en", enable, initial=0),
            *logic_output("chop", "chop", chop),
            *logic_output("eqb", "eqb", release),
            *logic_output("blocked", "blocked", strobe_blocked),
            "* STROBE rises at CLK's falling edge in a strobe cycle and falls at the next rising edge",
            "xstrobe strobe clk blocked vdd_die vss_die sg13g2_nor2_1",
            *trim_pins(codes),
            "cdec dec vss_die 5f",
            "* klu halves the cpu time of this transient (it is never used for .noise); with klu the first step",
            "* at tt stopped with 'timestep too small' until itl4 and gmin were set",
            ".option method=gear rshunt=1e10 klu itl4=100 gmin=1e-15",
        ]
    )


def control(env, low, high, single=False):
    decisions = (("low", 2),) if single else (("low", 2), ("high", 4))
    stop = falling(decisions[-1][1]) + READ_AFTER
    ga, gb, ma, mb = (f"v({inside(env, node)})" for node in COMPARATOR + MIXER)
    # only the vectors read below are kept, which saves memory and some CPU over the run's 20 000 steps
    saved = [ga, gb, ma, mb, "v(dec)", "i(vsup)"]
    lines = ["save " + " ".join(saved), f"tran 5p {stop:.6g} 0 10p", f"let difference = {ga} - {gb}"]
    for name, cycle in decisions:
        lines += [
            f"meas tran held_{name} find difference at={rising(cycle):.6g}",
            f"meas tran strobed_{name} find difference at={falling(cycle):.6g}",
            f"let input_{name} = strobed_{name} - held_{name}",
            f"meas tran dec_{name} find v(dec) at={falling(cycle) + READ_AFTER:.6g}",
        ]
    lines += [
        f"meas tran idd_off find i(vsup) at={LO_START / 2:g}",
        f"meas tran idd_avg avg i(vsup) from={rising(1):.6g} to={rising(2):.6g}",
        "let input_low_mv = input_low * 1e3",
        *([] if single else ["let input_high_mv = input_high * 1e3"]),
        "let idd_ma = (idd_off - idd_avg) * 1e3",
        "print input_low_mv dec_low idd_ma" if single else "print input_low_mv input_high_mv dec_low dec_high idd_ma",
        f"let mixer = {ma} - {mb}",
        f"let gain = {ga} - {gb}",
        "linearize difference mixer gain",
        "wrdata decide_wave difference mixer gain",
    ]
    return "\n".join(lines)


def decide(env, low, high, quadrature_deg=0.0, single=False):
    """DEC and the comparator's input at each strobe; the margins are signed so that positive is right. With
    single, one decision at low: its input in mV, positive where the comparator's zero lies above low."""
    text = deck(
        "resonance detector: " + ("one decision" if single else "decisions at two codes"),
        env,
        low,
        body(env, low, high, quadrature_deg, cycles=3 if single else 6),
        control(env, low, high, single),
        board="board_diff.spice",
        static_pins=False,
    )
    log, _ = run_retried(env, f"decide_{low:02d}_{high:02d}", text, RETRIES)
    sign = 1 if ABOVE else -1
    if single:
        return {"input_mv": sign * value(log, "input_low_mv"), "idd_ma": value(log, "idd_ma")}
    threshold = env["vdd"] / 2
    above = {name: (value(log, f"dec_{name}") > threshold) == bool(ABOVE) for name in ("low", "high")}
    # the comparator reads ga rising above gb as DEC high
    return {
        "right": int(above["low"]) + int(not above["high"]),
        "margin_low_mv": sign * value(log, "input_low_mv"),
        "margin_high_mv": -sign * value(log, "input_high_mv"),
        "idd_ma": value(log, "idd_ma"),
    }


def main():
    global DUTY
    parser = argparse.ArgumentParser()
    parser.add_argument("--quadrature", type=float, default=0.0)
    parser.add_argument("--codes")
    parser.add_argument("--code", type=int)
    parser.add_argument("--steady")
    parser.add_argument("--duty", type=float, default=0.45)
    arguments = parser.parse_args()
    if not 0.4 <= arguments.duty <= 0.6:
        raise BenchError(f"--duty {arguments.duty} lies outside 0.4 to 0.6")
    DUTY = arguments.duty
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: the kit's standard cells are needed")
    env = environment()
    if arguments.steady:
        env["netlist"] = steady_netlist(env, arguments.steady.split(","))
        env["header"] = drawn_in_place_models(env)
    before = os.times()
    started = time.time()
    if arguments.code is not None:
        if not 0 <= arguments.code <= 15:
            raise BenchError(f"code {arguments.code} lies outside the bank")
        result = decide(env, arguments.code, arguments.code, arguments.quadrature, single=True)
        after = os.times()
        cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        print(f"input_mv = {result['input_mv']:.4f}")
        print(f"idd_search_ma = {result['idd_ma']:.3f}")
        print(f"cpu_s = {cpu:.0f}")
        print(f"wall_s = {time.time() - started:.0f}")
        return
    if arguments.codes:
        low, high = (int(code) for code in arguments.codes.split(","))
        code = -1
    else:
        code, _, _ = pick_differential(env)
        low, high = code - 2, code + 2
    if not (0 <= low and high <= 15):
        raise BenchError(f"codes {low} and {high} lie outside the bank")
    result = decide(env, low, high, arguments.quadrature)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"code_sweep = {code}")
    print(f"decisions_right = {result['right']}")
    print(f"margin_low_mv = {result['margin_low_mv']:.4f}")
    print(f"margin_high_mv = {result['margin_high_mv']:.4f}")
    print(f"idd_search_ma = {result['idd_ma']:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    guarded(main, "decide bench")

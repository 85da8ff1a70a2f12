"""search bench: power-up from 0 V, the whole start-up search with trim_search in d_cosim, then a tone at the searched code."""

import os
import subprocess
import sys
import time

import numpy as np
from decide import CLK, CLK_EDGE, DUTY, FIRST_EDGE, READ_AFTER, STANDARD_CELLS, clock_source, falling, lo_sources, rising
from func_post import tone_gain
from rfbench import ROOT, BenchError, balanced_source, deck, environment, guarded, inside, pick_differential, run_retried, value

from model import trim

RAMP = 100e-9
# reset is released in the low phase before this CLK edge, well after the supply has settled
RELEASE_EDGE = 16
# the logic's schedule, counted in CLK edges from the first one after reset's release: two synchroniser
# cycles and the wait of 64 turn EN on at the 66th, the discarded start cycle and four decisions of two
# cycles set DONE at the 75th
EN_EDGE = 66
DONE_EDGE = 75
# The radio's LO runs from LO_LEAD before EN rises, since the wait would cost several times the search's CPU
# with it; the bench refuses a run whose EN rose before the LO had started. The tone starts TONE_DELAY after
# the CLK edge that sets DONE and is read TONE_SETTLE later over TONE_PERIODS periods: at tt its gain moved by
# less than 0.001 dB between 5 and 30 ns of settling and 25 to 100 periods.
LO_LEAD = 5e-9
TONE_DELAY = 2e-9
TONE_SETTLE = 10e-9
TONE_PERIODS = 50
# -40 dBm available from the 100 ohm balanced source
EMF = 8.9443e-3
INPUTS = ("clk", "rst_n", "mode", "tpin3", "tpin2", "tpin1", "tpin0", "dec")
OUTPUTS = ("t3", "t2", "t1", "t0", "done", "en", "chop", "eqb", "strobe")
BRIDGE_IN_DELAY = 10e-12
# the logic's clock-to-output, and the edges it drives the kit's buffers with
LOGIC_DELAY = 150e-12
LOGIC_EDGE = 50e-12
# the comparator's input pins, read as the change from the hold's end to the strobe
COMPARATOR = ("xdetector.ga", "xdetector.gb")
SAVED = ("v(outp)", "v(outn)", "v(emf)", "v(rst_n)", "v(en)", "v(done)", "v(dec)", "v(t0)", "v(t1)", "v(t2)", "v(t3)", "i(vsup)")
LOGIC = "trim_search_cosim"
END_READ = 1e-9
SOURCES = (ROOT / "benches" / "trim_search_cosim.sv", ROOT / "rtl" / "trim_search.sv")

# Before the LO starts the largest step is COARSE_STEP; from then on benches/ngshared.py holds every step to
# FINE_STEP, the decide bench's, which agreed with 5 ps within 3.4 mV at the comparator where 20 ps moved it by
# about 23 mV. One largest step for the whole run would spend most of the CPU on the wait.
COARSE_STEP = 200e-12
FINE_STEP = 10e-12
TRAN = "tran 5p {stop:.6g} 0 " + f"{COARSE_STEP * 1e12:g}p"
RETRIES = (lambda text: text.replace(" klu ", " "),)


def edge(count):
    """The time of the CLK rising edge count edges after reset's release."""
    return rising(RELEASE_EDGE + count - 1)


def times():
    release = rising(RELEASE_EDGE - 1) + (1 - 0.25) / CLK
    lo_start = edge(EN_EDGE) - LO_LEAD
    tone_start = edge(DONE_EDGE) + TONE_DELAY
    stop = tone_start + TONE_SETTLE + TONE_PERIODS / 2.44e9 + 2 * END_READ
    # the strobe of each bit in its half B, from T3 down
    strobes = [falling(RELEASE_EDGE - 1 + EN_EDGE + 2 * (bit + 1)) for bit in range(4)]
    return {"release": release, "lo_start": lo_start, "tone_start": tone_start, "stop": stop, "strobes": strobes}


def compile_logic(env):
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", LOGIC, *map(str, SOURCES)], cwd=env["dir"], capture_output=True, text=True
    )
    (env["dir"] / "iverilog.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (env["dir"] / LOGIC).is_file():
        raise BenchError(f"iverilog exit {result.returncode}: {result.stderr.strip()[:300]}")


def pins(tpin):
    """The board's reset driver and the static pins: MODE strapped high, TPIN to tpin, each through 1 kohm."""
    lines = ["rmode vdd_die mode 1k"]
    for bit in range(4):
        rail = "vdd_die" if (tpin >> bit) & 1 else "vss_die"
        lines.append(f"rtpin{bit} {rail} tpin{bit} 1k")
    return lines


def logic(env):
    """trim_search in d_cosim, every crossing through a cell of the kit's standard library."""
    threshold = env["vdd"] / 2
    lines = ["* crossings into the logic"]
    lines += [f"xin_{name} {name}_cell {name} vdd_die vss_die sg13g2_buf_1" for name in INPUTS]
    lines += [
        f"abridge_in [{' '.join(f'{name}_cell' for name in INPUTS)}] [{' '.join(f'{name}_d' for name in INPUTS)}] logic_in",
        f".model logic_in adc_bridge(in_low={threshold:g} in_high={threshold:g} rise_delay={BRIDGE_IN_DELAY:g} fall_delay={BRIDGE_IN_DELAY:g})",
        f"asearch [{' '.join(f'{name}_d' for name in INPUTS)}] [{' '.join(f'{name}_q' for name in OUTPUTS)}] trim_search",
        f'.model trim_search d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay={LOGIC_DELAY:g}',
        f"abridge_out [{' '.join(f'{name}_q' for name in OUTPUTS)}] [{' '.join(f'{name}_drive' for name in OUTPUTS)}] logic_out",
        f".model logic_out dac_bridge(out_low=0 out_high={env['vdd']:g} out_undef={threshold:g} t_rise={LOGIC_EDGE:g} t_fall={LOGIC_EDGE:g})",
        "* crossings out of the logic; the trim pins through the die's 1 kohm",
    ]
    for name in OUTPUTS:
        node = f"{name}_buffered" if name.startswith("t") else name
        lines.append(f"xout_{name} {node} {name}_drive vdd_die vss_die sg13g2_buf_2")
        if name.startswith("t"):
            lines.append(f"r{name} {node} {name} 1k")
    lines.append("cdone done vss_die 5f")
    return lines


def body(env, tpin, schedule):
    return "\n".join(
        [
            f".include {STANDARD_CELLS}",
            balanced_source(env, f"dc 0 sin(0 {EMF:g} 2.44e9 {schedule['tone_start']:.6g})"),
            "* the radio's quadrature lo, cmos levels with 30 ps edges, 50 ohm each",
            *lo_sources(schedule["lo_start"]),
            "* the radio's 32 MHz clock at 45 % duty",
            *clock_source(),
            "* reset from the board, released after the supply has settled",
            f"vreset rst_src vss_die pwl(0 0 {schedule['release']:.6g} 0 {schedule['release'] + CLK_EDGE:.6g} {{vdd}})",
            "rreset rst_src rst_n 50",
            *pins(tpin),
            *logic(env),
            f".save {' '.join(SAVED + comparator(env))}",
            "* ngspice lowers trtol from 7 to 1 once a deck holds XSPICE devices; 7 keeps the truncation control",
            "* of the decide bench, whose decisions it moved by at most 3.5 mV at tt at 1.5 times less CPU",
            ".option xtrtol=7",
            ".option method=gear rshunt=1e10 klu itl4=100 gmin=1e-15",
        ]
    )


def comparator(env):
    return tuple(f"v({inside(env, node)})" for node in COMPARATOR)


def control(env, schedule):
    threshold = env["vdd"] / 2
    stop = schedule["stop"]
    ga, gb = comparator(env)
    lines = [TRAN.format(stop=stop), f"let difference = {ga} - {gb}"]
    lines += [
        f"meas tran release_s when v(rst_n)={threshold:g} rise=1",
        # DONE follows the supply while MODE's buffer still reads low in the ramp, so only rises after the
        # release count
        f"meas tran en_s when v(en)={threshold:g} rise=1 td={schedule['release']:.6g}",
        f"meas tran done_s when v(done)={threshold:g} rise=1 td={schedule['release']:.6g}",
    ]
    # the run's last point may fall a hair short of its stop time
    for name in ("t0", "t1", "t2", "t3", "en"):
        lines.append(f"meas tran {name}_end find v({name}) at={stop - END_READ:.6g}")
    for bit, strobe in zip((3, 2, 1, 0), schedule["strobes"]):
        lines += [
            f"meas tran held_bit{bit} find difference at={strobe - DUTY / CLK:.6g}",
            f"meas tran strobed_bit{bit} find difference at={strobe:.6g}",
            f"let input_bit{bit} = strobed_bit{bit} - held_bit{bit}",
            f"meas tran dec_bit{bit} find v(dec) at={strobe + READ_AFTER:.6g}",
            f"let input_bit{bit}_mv = input_bit{bit} * 1e3",
        ]
    lines += [
        f"meas tran idd_avg avg i(vsup) from={schedule['tone_start'] + TONE_SETTLE:.6g} to={stop - END_READ:.6g}",
        "let idd_ma = -idd_avg * 1e3",
        "print idd_ma input_bit3_mv input_bit2_mv input_bit1_mv input_bit0_mv",
        "let out = v(outp) - v(outn)",
        "wrdata search_wave out v(emf)",
    ]
    return "\n".join(lines)


def cycles_between(start, end):
    """CLK rising edges (taken at mid-edge) after start and up to end."""
    count = 0
    cycle = 0
    while rising(cycle) + CLK_EDGE / 2 <= end:
        if rising(cycle) + CLK_EDGE / 2 > start:
            count += 1
        cycle += 1
    return count


def measure(env, log, schedule):
    threshold = env["vdd"] / 2
    release, en, done = (value(log, f"{name}_s") for name in ("release", "en", "done"))
    if en <= schedule["lo_start"]:
        raise BenchError(f"EN rose at {en:.4g} s, before the radio's LO started at {schedule['lo_start']:.4g} s")
    if done >= schedule["tone_start"]:
        raise BenchError(f"DONE rose at {done:.4g} s, after the tone started at {schedule['tone_start']:.4g} s")
    if value(log, "en_end") > threshold:
        raise BenchError("EN is still high after DONE")
    code = sum(1 << bit for bit in range(4) if value(log, f"t{bit}_end") > threshold)
    data = np.loadtxt(env["dir"] / "search_wave")
    if data.ndim != 2 or data.shape[1] != 4:
        raise BenchError("search_wave: expected time, out, time, v(emf) columns")
    gain, _ = tone_gain(data[:, 0], data[:, 1], data[:, 3], schedule["tone_start"], TONE_SETTLE, TONE_PERIODS)
    return {
        "code": code,
        "cycles": cycles_between(release, done),
        "gain_db": gain,
        "idd_ma": value(log, "idd_ma"),
        "inputs_mv": {bit: value(log, f"input_bit{bit}_mv") for bit in range(4)},
        "decisions": {bit: int(value(log, f"dec_bit{bit}") > threshold) for bit in range(4)},
    }


def main():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set: the kit's standard cells are needed")
    env = environment()
    before = os.times()
    started = time.time()
    code_sweep, _, sweeps = pick_differential(env)
    compile_logic(env)
    # TPIN far from the answer, so that a code passed through from the pins cannot pass
    tpin = 0 if code_sweep >= 8 else 15
    schedule = times()
    text = deck("bistune_diff: whole start-up search", env, 8, body(env, tpin, schedule), control(env, schedule), ramp=RAMP, board="board_diff.spice", static_pins=False)
    runner = (sys.executable, str(ROOT / "benches" / "ngshared.py"), repr(schedule["lo_start"]), repr(FINE_STEP))
    log, _ = run_retried(env, "search", text, RETRIES, command=runner)
    result = measure(env, log, schedule)
    code = result["code"]
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"code_search = {code}")
    print(f"code_sweep = {code_sweep}")
    print(f"code_error = {code - code_sweep}")
    print(f"cycles = {result['cycles']}")
    print(f"sdd11_search_db = {trim.band_worst_db(trim.as_network(sweeps[code])):.3f}")
    print(f"gain_db = {result['gain_db']:.3f}")
    print(f"idd_ma = {result['idd_ma']:.3f}")
    for bit in (3, 2, 1, 0):
        print(f"input_bit{bit}_mv = {result['inputs_mv'][bit]:.4f}")
        print(f"dec_bit{bit} = {result['decisions'][bit]}")
    print(f"tpin = {tpin}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"wall_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    guarded(main, "search bench")

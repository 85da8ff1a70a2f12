"""LO detector: one short transient a code, the decision's sign, and the successive approximation on those signs.

With the argument "all" every code is run, with a list (10,11) those codes alone; otherwise only the four
codes that the search visits."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

PERIOD = 1 / 2.44e9
EDGE = 30e-12
# An LO edge at the very first step stopped ff_cold and two crossings with 'timestep too small'.
LO_START = 100e-12
EQUALIZE_END = 1e-9
WINDOW = 15.625e-9  # half a CLK period after the equalizer lets go
STROBE = EQUALIZE_END + WINDOW
STOP = STROBE + 1.2e-9

# OUTA - OUTB rises with the code and is negative while the resonance is above 2.44 GHz (tt run of every code)
ABOVE_WHEN_HIGH = False


def body(env):
    half = PERIOD / 2 - EDGE
    return "\n".join(
        [
            common.quiet_source(env),
            "xdet xdut.gp xdut.gn srcp srcn lop lon en eqb strobe dec vdd_die vss_die detector_lo",
            "* the radio's lo, cmos levels with 30 ps edges, 50 ohm a side",
            f"vlop losourcep vss_die pulse(0 {{vdd}} {LO_START:g} {EDGE:g} {EDGE:g} {half:g} {PERIOD:g})",
            f"vlon losourcen vss_die pulse({{vdd}} 0 {LO_START:g} {EDGE:g} {EDGE:g} {half:g} {PERIOD:g})",
            "rlop losourcep lop 50",
            "rlon losourcen lon 50",
            "ven en vss_die {vdd}",
            f"veqb eqb vss_die pwl(0 0 {EQUALIZE_END:g} 0 {EQUALIZE_END + 50e-12:g} {{vdd}})",
            f"vstrobe strobe vss_die pwl(0 0 {STROBE:g} 0 {STROBE + 50e-12:g} {{vdd}})",
        ]
    )


def decide(env, code):
    control = "\n".join(
        [
            f"tran 5p {STOP:g} 0 10p",
            "let difference = v(xdet.outa) - v(xdet.outb)",
            f"meas tran difference_mv avg difference from={STROBE - 1e-9:g} to={STROBE:g}",
            f"meas tran dec_v find v(dec) at={STOP - 20e-12:g}",
            "meas tran idd_avg avg i(vsup) from=5n to=15n",
            "let difference_mv = difference_mv * 1e3",
            "let idd_ma = -idd_avg * 1e3",
            "print difference_mv dec_v idd_ma",
            "linearize difference",
            f"wrdata wave{code:02d}.dat difference",
        ]
    )
    log, cpu = common.run(
        env,
        f"lo_code{code:02d}",
        common.deck("lo detector at one code", env, code, body(env), control, ".option method=gear"),
        retries=(
            lambda text: text.replace(".option method=gear", ".option method=gear rshunt=1e10"),
            lambda text: text.replace("tran 5p", "tran 4p").replace(" 0 10p", " 0 8p").replace(f" {LO_START:g} ", f" {2 * LO_START:g} "),
        ),
    )
    difference = common.value(log, "difference_mv")
    dec = common.value(log, "dec_v") > env["vdd"] / 2
    wave = np.loadtxt(env["dir"] / f"wave{code:02d}.dat")
    settled = settle_time(wave[:, 0], wave[:, 1], np.sign(difference))
    return {
        "difference_mv": difference,
        "dec": int(dec),
        "above": int(dec == ABOVE_WHEN_HIGH),
        "settle_ns": settled * 1e9,
        "idd_ma": common.value(log, "idd_ma"),
        "cpu_s": cpu,
        "rf_ns": STOP * 1e9,
        "retried": int(common.value(log, "retried")),
    }


def settle_time(t, difference, final_sign):
    """From the equalizer's release, the time after which the 1 ns average of OUTA - OUTB keeps its final sign."""
    step = t[1] - t[0]
    width = max(1, int(round(1e-9 / step)))
    average = np.convolve(difference, np.ones(width) / width, mode="valid")
    times = t[width - 1 :]
    window = (times >= EQUALIZE_END) & (times <= STROBE)
    wrong = np.nonzero(np.sign(average[window]) != final_sign)[0]
    if len(wrong) == 0:
        return 0.0
    return float(times[window][wrong[-1]] - EQUALIZE_END)


def search(decisions_of):
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if decisions_of(trial)["above"]:
            code = trial
    return code


def main():
    env = common.environment()
    argument = sys.argv[1] if len(sys.argv) > 1 else ""
    listed = range(16) if argument == "all" else [int(code) for code in argument.split(",") if code]
    decisions = {}

    def decisions_of(code):
        if code not in decisions:
            decisions[code] = decide(env, code)
        return decisions[code]

    for code in listed:
        decisions_of(code)
    chosen = search(decisions_of) if argument in ("", "all") else -1
    (env["dir"] / "lo.json").write_text(json.dumps({"code": chosen, "decisions": decisions}, indent=1))
    for code, row in sorted(decisions.items()):
        for name in ("difference_mv", "dec", "settle_ns", "cpu_s"):
            print(f"code{code:02d}_{name} = {row[name]:.4g}")
    print(f"code_lo = {chosen}")
    print(f"idd_search_ma = {max(row['idd_ma'] for row in decisions.values()):.3f}")


if __name__ == "__main__":
    common.guarded(main, "lo detector")

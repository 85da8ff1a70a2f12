"""Oscillation detector: one short transient a code, the frequency of the loop's oscillation against a target,
and the successive approximation on those signs.

With the argument "all" every code is run, with a list (10,11) those codes alone; otherwise only the four
codes that the search visits."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

STOP = 16e-9
KICK = 2e-9
NOISE_STEP = 10e-12
COUNT_FROM = 8e-9
BOLTZMANN = 1.380649e-23

# oscillation frequency at tt where the loop's series resonance without the detector is 2.44 GHz,
# interpolated from the tt run of every code against the tt sweep (make search-study prints it)
TARGET_HZ = None


def noise_pwl(seed, temp_k=290.0):
    """Seeded white noise of one 50 ohm half over the kick, then zero."""
    sigma = np.sqrt(4 * BOLTZMANN * temp_k * 50 / (2 * NOISE_STEP))
    values = np.random.default_rng(seed).normal(0, sigma, int(KICK / NOISE_STEP))
    points = [f"{k * NOISE_STEP:.4g} {v:.4g}" for k, v in enumerate(values)]
    points += [f"{KICK:.4g} 0", f"{STOP:.4g} 0"]
    return "pwl(" + " ".join(points) + ")"


def body(env):
    return "\n".join(
        [
            common.quiet_source(env, (noise_pwl(1), noise_pwl(2))),
            "xdet srcp srcn en vss_die detector_osc",
            "ven en vss_die {vdd}",
        ]
    )


def frequency(t, v):
    """Mean frequency from the interpolated rising zero crossings after COUNT_FROM."""
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    crossings = t[rising] - v[rising] * (t[rising + 1] - t[rising]) / (v[rising + 1] - v[rising])
    crossings = crossings[crossings >= COUNT_FROM]
    if len(crossings) < 5:
        return float("nan"), len(crossings)
    return float((len(crossings) - 1) / (crossings[-1] - crossings[0])), len(crossings)


def start_time(t, v):
    """When the differential gate voltage first reaches half its final peak."""
    final = np.max(np.abs(v[t >= STOP - 2e-9]))
    reached = np.nonzero(np.abs(v) >= final / 2)[0]
    return float(t[reached[0]]) if len(reached) else float("nan"), float(final)


def measure(env, code):
    control = "\n".join(
        [
            f"tran 5p {STOP:g} 0 10p",
            "meas tran idd_avg avg i(vsup) from=10n to=16n",
            "let idd_ma = -idd_avg * 1e3",
            "print idd_ma",
            "let gates = v(xdut.gp) - v(xdut.gn)",
            "linearize gates",
            f"wrdata gates{code:02d}.dat gates",
        ]
    )
    log, cpu = common.run(
        env,
        f"osc_code{code:02d}",
        common.deck("oscillation detector at one code", env, code, body(env), control, ".option method=gear"),
        retries=(lambda text: text.replace(".option method=gear", ".option method=gear rshunt=1e10"),),
    )
    wave = np.loadtxt(env["dir"] / f"gates{code:02d}.dat")
    hz, cycles = frequency(wave[:, 0], wave[:, 1])
    started, peak = start_time(wave[:, 0], wave[:, 1])
    return {
        "frequency_ghz": hz / 1e9,
        "cycles": cycles,
        "start_ns": started * 1e9,
        "peak_v": peak,
        "above": int(TARGET_HZ is not None and hz > TARGET_HZ),
        "idd_ma": common.value(log, "idd_ma"),
        "cpu_s": cpu,
        "rf_ns": STOP * 1e9,
    }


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
            decisions[code] = measure(env, code)
        return decisions[code]

    for code in listed:
        decisions_of(code)
    chosen = search(decisions_of) if TARGET_HZ is not None and argument in ("", "all") else -1
    (env["dir"] / "osc.json").write_text(json.dumps({"code": chosen, "target_hz": TARGET_HZ, "decisions": decisions}, indent=1))
    for code, row in sorted(decisions.items()):
        for name in ("frequency_ghz", "start_ns", "peak_v", "cpu_s"):
            print(f"code{code:02d}_{name} = {row[name]:.5g}")
    print(f"code_osc = {chosen}")
    print(f"idd_search_ma = {max(row['idd_ma'] for row in decisions.values()):.3f}")


if __name__ == "__main__":
    common.guarded(main, "oscillation detector")

"""curves bench: the datasheet's curves at one corner, on the dut on its board.

Writes into $SIGNOFF_DIR:
  code00.s2p .. code15.s2p   the production trim sweep, 2.30 to 2.60 GHz (rfbench.trim_sweep)
  wide00.s2p .. wide15.s2p   the 16 codes over 2.00 to 2.80 GHz, which holds every code's S11 minimum
  gain_nf_codeNN.txt         gain and NF against frequency, 2.30 to 2.60 GHz, at the picked code and code 8
  stab00.s2p, stab08.s2p, stab15.s2p   2-port sweeps over 0.1 to 10 GHz for mu
  figures.txt                the figures printed below, as "name = number"
"""

import numpy as np
from rfbench import BenchError, deck, environment, guarded, noise_source, pick, run, value

from model import rf, trim

CURVE = (2.30e9, 2.60e9, 61)  # 5 MHz steps, the production sweep's grid
SPOT = 2.44e9
MU_CODES = (0, 8, 15)
MU_SWEEP = (0.1e9, 10e9, 100)  # points a decade, 201 in all: the minimum at 0.5 to 0.6 GHz is a broad one
MID_CODE = 8
WIDE = (2.00e9, 2.80e9, 161)  # 5 MHz steps; at tt the minima run from 2.52 (code 0) to about 2.25 GHz (code 15)


def ports():
    """Port 1 at the source side of Lg, port 2 (50 ohm) at OUT behind a DC block with the mixer in place."""
    return "\n".join(
        [
            ".csparam Rbase=50",
            "vport1 lgin 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 port2 vss_die dc 0 ac 1 portnum 2 z0 50",
            "cblock2 port2 out 1u",
        ]
    )


def wide_sweep(env):
    """The 16 codes over WIDE into wide00.s2p .. wide15.s2p; the code-8 S11 minimum (Hz)."""
    start, stop, points = WIDE
    steps = []
    for code in trim.CODES:
        steps += [f"alterparam code={code}", "reset", f"sp lin {points} {start:g} {stop:g}", f"wrs2p wide{code:02d}.s2p", "destroy all"]
    run(env, "wide", deck("wide sweep, all codes", env, MID_CODE, ports(), "\n".join(steps)))
    minima = {}
    for code in trim.CODES:
        network = trim.load(env["dir"] / f"wide{code:02d}.s2p")
        network.name = f"wide{code:02d}.s2p"
        minima[code] = trim.s11_minimum_hz(network)
    return minima


def gain_and_noise(env, code):
    """Gain (dB) and NF (dB) against frequency over CURVE at one code, written to gain_nf_codeNN.txt."""
    start, stop, points = CURVE
    control = "\n".join(
        [
            "set wr_singlescale",
            "set wr_vecnames",
            f"ac lin {points} {start:g} {stop:g}",
            "let vout_mag = mag(v(out, vss_die))",
            f"wrdata ac_code{code:02d}.txt vout_mag",
            f"noise v(out, vss_die) vsource lin {points} {start:g} {stop:g}",
            "setplot noise1",
            "let input_noise = inoise_spectrum",
            f"wrdata noise_code{code:02d}.txt input_noise",
            "echo curves_done = 1",
        ]
    )
    log = run(env, f"gain_noise_code{code:02d}", deck(f"gain and noise against frequency, code {code}", env, code, noise_source(env), control))
    value(log, "curves_done")
    f_ac, vout = column_pair(env["dir"] / f"ac_code{code:02d}.txt", points)
    f_noise, density = column_pair(env["dir"] / f"noise_code{code:02d}.txt", points)
    if np.max(np.abs(f_ac - f_noise)) > 1.0:
        raise BenchError(f"code {code}: the .ac and .noise sweeps have different frequencies")
    gain = np.array([rf.gain_db(v, 1.0) for v in vout])
    nf = np.array([rf.noise_figure_db(d) for d in density])
    path = env["dir"] / f"gain_nf_code{code:02d}.txt"
    table = np.column_stack([f_ac, gain, nf])
    np.savetxt(path, table, fmt="%.6e", header=f"extracted core, code {code}: freq_hz gain_db nf_db")
    return table


def column_pair(path, points):
    """The scale and the one vector of an ngspice wrdata file (single scale, names in the first line)."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (points, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {points} finite rows of 2 columns, got {data.shape}")
    return data[:, 0], data[:, 1]


def at_spot(table):
    """Gain and NF at SPOT, which lies on the CURVE grid."""
    k = int(np.argmin(np.abs(table[:, 0] - SPOT)))
    if abs(table[k, 0] - SPOT) > 1.0:
        raise BenchError(f"{SPOT:g} Hz is not on the sweep grid")
    return table[k, 1], table[k, 2]


def stability(env):
    """2-port sweeps over MU_SWEEP for MU_CODES; (mu_min, its code, its frequency)."""
    start, stop, per_decade = MU_SWEEP
    steps = []
    for code in MU_CODES:
        steps += [f"alterparam code={code}", "reset", f"sp dec {per_decade} {start:g} {stop:g}", f"wrs2p stab{code:02d}.s2p", "destroy all"]
    run(env, "stab", deck("mu sweeps, codes 0, 8 and 15", env, MU_CODES[0], ports(), "\n".join(steps)))
    worst = {}
    for code in MU_CODES:
        network = trim.load(env["dir"] / f"stab{code:02d}.s2p", start, stop)
        worst[code] = rf.mu_min_at(network, f_low=start, f_high=stop)
    code = min(worst, key=lambda key: worst[key][0])
    return worst[code][0], code, worst[code][1]


def main():
    env = environment()
    code, worst_db, sweeps = pick(env)
    mid_db = trim.band_worst_db(trim.load(sweeps[MID_CODE]))
    picked = gain_and_noise(env, code)
    if code != MID_CODE:
        gain_and_noise(env, MID_CODE)
    gain_db, nf_db = at_spot(picked)
    mu_min, mu_code, mu_hz = stability(env)
    minima = wide_sweep(env)
    figures = [
        f"code = {code}",
        f"s11_band_max_db = {worst_db:.3f}",
        f"s11_mid_band_max_db = {mid_db:.3f}",
        f"gain_db = {gain_db:.3f}",
        f"nf_db = {nf_db:.3f}",
        f"mu_min = {mu_min:.4f}",
        f"mu_min_code = {mu_code}",
        f"mu_min_ghz = {mu_hz / 1e9:.4f}",
        f"code8_minimum_mhz = {minima[MID_CODE] / 1e6:.3f}",
    ]
    (env["dir"] / "figures.txt").write_text("\n".join(figures) + "\n")
    print("\n".join(figures))


if __name__ == "__main__":
    guarded(main, "curves bench")

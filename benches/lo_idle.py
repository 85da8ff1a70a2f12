"""lo_idle bench: the radio's quadrature lo starts while EN is low (MODE low, code 7); the supply current's rise and
the lo's 2.44 GHz component at RFINP, RFINN, OUTP and OUTN as power into 50 ohm."""

import os

import numpy as np
from decide import LO, RETRIES, lo_sources
from rfbench import ROOT, BenchError, balanced_source, deck, environment, guarded, run_retried

CODE = 7
LO_START = 1e-9
PERIODS = 12
# the die's supply rings with its bond wire after the lo starts, so the average leaves out the first periods
SETTLE_PERIODS = 4
# the transient opens with a small common-mode step at the inputs that rings out within 0.2 ns
IDLE_FROM = 0.2e-9
NODES = ("rfinp", "rfinn", "outp", "outn")
LO_RESISTORS = ("rloip", "rloin", "rloqp", "rloqn")


def static_pins():
    """pins_diff.spice without its resistors that hold the lo pins low."""
    lines = (ROOT / "benches" / "pins_diff.spice").read_text().splitlines()
    kept = [line for line in lines if not (line.split() and line.split()[0].lower() in LO_RESISTORS)]
    if len(lines) - len(kept) != len(LO_RESISTORS):
        raise BenchError("pins_diff.spice no longer holds each lo pin by one resistor")
    return kept


def stop_time():
    return LO_START + PERIODS / LO


def control():
    return "\n".join(
        [
            f"tran 5p {stop_time():.6g} 0 10p",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata lo_idle_wave.data i(vsup) " + " ".join(f"v({node})" for node in NODES),
        ]
    )


def window(time, values, start, stop):
    """values resampled evenly over whole lo periods from start to stop, 200 points a period."""
    points = int(round((stop - start) * LO)) * 200
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, values)


def lo_dbm(time, volts, start, stop):
    """The lo's component of a node voltage as power into 50 ohm, by a Fourier sum over start to stop."""
    grid, samples = window(time, volts, start, stop)
    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * LO * grid))
    power = abs(phasor) ** 2 / 2 / 50
    return 10 * np.log10(power / 1e-3) if power > 0 else -np.inf


def figures(path):
    data = np.genfromtxt(path, names=True)
    if data.size < 100:
        raise BenchError(f"{path.name}: {data.size} points")
    time = data["time"]
    if time[-1] < stop_time() * 0.999:
        raise BenchError(f"{path.name} ends at {time[-1]:.4g} s")
    supply = -data["ivsup"]
    _, before = window(time, supply, IDLE_FROM, LO_START)
    _, after = window(time, supply, LO_START + SETTLE_PERIODS / LO, stop_time())
    result = {"idd_rise_ua": (after.mean() - before.mean()) * 1e6}
    for node in NODES:
        result[f"lo_{node}_dbm"] = lo_dbm(time, data[f"v{node}"], LO_START + SETTLE_PERIODS / LO, stop_time())
    return result


def main():
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    env = environment()
    body = "\n".join(
        [
            balanced_source(env, "dc 0"),
            *static_pins(),
            "* the radio's quadrature lo, cmos levels with 30 ps edges, 50 ohm each",
            *lo_sources(LO_START),
            ".option method=gear rshunt=1e10 klu itl4=100 gmin=1e-15",
        ]
    )
    text = deck("lo started while EN is low", env, CODE, body, control(), board="board_diff.spice", static_pins=False)
    _, cpu = run_retried(env, "lo_idle", text, RETRIES)
    result = figures(env["dir"] / "lo_idle_wave.data")
    print(f"idd_rise_ua = {result['idd_rise_ua']:.2f}")
    for node in NODES:
        print(f"lo_{node}_dbm = {result[f'lo_{node}_dbm']:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    guarded(main, "lo_idle bench")

"""After func.sp or func_diff.sp: the tone's gain to the mixer input over 100 whole periods, once the tone has settled."""

import os
from pathlib import Path

import numpy as np
from rfbench import guarded

from model import rf

FREQUENCY = 2.44e9
TONE_START = 3.0e-6
SETTLE = 20e-9
PERIODS = 100
SAMPLES_PER_PERIOD = 64


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "func_wave"
    if not path.is_file():
        raise rf.MeasurementError(f"{path}: no such file")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 4:
        raise rf.MeasurementError(f"{path}: expected time, v(out), time, v(emf) columns")
    gain, out = tone_gain(data[:, 0], data[:, 1], data[:, 3], TONE_START)
    print(f"gain_db = {gain:.3f}")
    print(f"out_amplitude_mv = {out * 1e3:.4f}")


def tone_gain(time, vout, vemf, tone_start, settle=SETTLE, periods=PERIODS):
    """Gain in dB and output amplitude of the tone over periods whole periods, settle after it starts."""
    start = tone_start + settle
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (FREQUENCY * SAMPLES_PER_PERIOD)
    if time[-1] < grid[-1]:
        raise rf.MeasurementError(f"the run ends at {time[-1]:g} s, before the {periods} periods are in")
    out = rf.tone_amplitude(grid, np.interp(grid, time, vout), FREQUENCY)
    emf = rf.tone_amplitude(grid, np.interp(grid, time, vemf), FREQUENCY)
    return rf.gain_db(out, emf), out


if __name__ == "__main__":
    guarded(main, "func post")

"""After trim.sp: the move of the S11 minimum between adjacent codes, positive when a higher code lowers it."""

import os
from pathlib import Path

import numpy as np
import skrf
from rfbench import guarded

from model import trim

GRID_HZ = 0.5e6


def fine_sweep(path):
    if not path.is_file():
        raise trim.SweepError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise trim.SweepError(f"{path}: not a readable Touchstone file ({error})") from None
    if np.max(np.diff(network.f)) > GRID_HZ * 1.001:
        raise trim.SweepError(f"{path}: grid coarser than {GRID_HZ / 1e6} MHz")
    network.name = path.name
    return network


def report(minima):
    """The steps between adjacent codes' minima (Hz), positive when a higher code lowers the minimum."""
    minima = np.asarray(minima, dtype=float)
    steps_mhz = -np.diff(minima) / 1e6
    print(f"step_min_mhz = {np.min(steps_mhz):.3f}")
    print(f"step_max_mhz = {np.max(steps_mhz):.3f}")
    print(f"code8_minimum_mhz = {minima[8] / 1e6:.3f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    report([trim.s11_minimum_hz(fine_sweep(folder / f"trim{code:02d}.s2p")) for code in trim.CODES])


if __name__ == "__main__":
    guarded(main, "trim post")

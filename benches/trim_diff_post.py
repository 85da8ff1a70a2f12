"""After trim_diff.sp: the move of the Sdd11 minimum between adjacent codes, positive when a higher code lowers it."""

import os
from pathlib import Path

import numpy as np
from rfbench import guarded
from trim_post import report

from model import diff, trim

GRID_HZ = 0.5e6


def fine_sweep(path):
    network = diff.differential(diff.read_sweep(path))
    if np.max(np.diff(network.f)) > GRID_HZ * 1.001:
        raise trim.SweepError(f"{path}: grid coarser than {GRID_HZ / 1e6} MHz")
    network.name = path.name
    return network


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    report([trim.s11_minimum_hz(fine_sweep(folder / f"trim{code:02d}")) for code in trim.CODES])


if __name__ == "__main__":
    guarded(main, "trim_diff post")

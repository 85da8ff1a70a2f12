"""trim_diff bench: the Sdd11 minimum of every code on a 0.5 MHz grid, and the steps between adjacent codes,
positive when a higher code lowers the minimum."""

import numpy as np
from decks import CODES, DIFF_PORTS, WRDATA, code_steps, trim_diff
from rfbench import deck, environment, guarded, run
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
    env = environment()
    steps = [WRDATA, "* a coarse sweep finds the dip of |Sdd11|, then 25 points at 0.5 MHz span it", *code_steps(trim_diff)]
    run(env, "trim", deck("bistune_diff trim steps at every code", env, 0, DIFF_PORTS, "\n".join(steps), board="board_diff.spice"))
    report([trim.s11_minimum_hz(fine_sweep(env["dir"] / f"trim{code:02d}")) for code in CODES])


if __name__ == "__main__":
    guarded(main, "trim_diff bench")

"""After stab.sp: the least mu over 0.1 to 10 GHz and all 16 codes, from its Touchstone files."""

import os
from pathlib import Path

import skrf
from rfbench import guarded

from model import rf

CODES = range(16)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = {}
    for code in CODES:
        path = folder / f"stab{code:02d}.s2p"
        if not path.is_file():
            raise rf.MeasurementError(f"{path}: no such file")
        network = skrf.Network(str(path))
        if network.f[0] > 0.1e9 * 1.001 or network.f[-1] < 10e9 * 0.999:
            raise rf.MeasurementError(f"{path}: sweep does not cover 0.1 to 10 GHz")
        worst[code] = rf.mu_min(network, 0.1e9, 10e9)
    code = min(worst, key=worst.get)
    print(f"mu_min = {worst[code]:.4f}")
    print(f"mu_min_code = {code}")


if __name__ == "__main__":
    guarded(main, "stab post")

"""After stab.sp: the least mu over 0.1 to 10 GHz and all 16 codes, from its Touchstone files."""

import os
from pathlib import Path

from rfbench import guarded

from model import rf, trim

CODES = range(16)
F_LOW = 0.1e9
F_HIGH = 10e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = {}
    for code in CODES:
        network = trim.load(folder / f"stab{code:02d}.s2p", F_LOW, F_HIGH)
        worst[code] = rf.mu_min_at(network, f_low=F_LOW, f_high=F_HIGH)
    code = min(worst, key=lambda key: worst[key][0])
    value, frequency = worst[code]
    print(f"mu_min = {value:.4f}")
    print(f"mu_min_code = {code}")
    print(f"mu_min_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    guarded(main, "stab post")

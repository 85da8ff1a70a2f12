"""After stab_diff.sp: the least mu of the differential and of the common mode over 0.1 to 10 GHz and all codes."""

import os
from pathlib import Path

from rfbench import guarded

from model import diff, rf

CODES = range(16)
F_LOW = 0.1e9
F_HIGH = 10e9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    differential, common = {}, {}
    for code in CODES:
        network = diff.read_sweep(folder / f"stab{code:02d}")
        mu_dd, mu_cc = diff.mu_modes(network)
        differential[code] = rf.mu_min_at(mu_dd, network.f, F_LOW, F_HIGH)
        common[code] = rf.mu_min_at(mu_cc, network.f, F_LOW, F_HIGH)
    for name, results in (("mu_dd", differential), ("mu_cc", common)):
        code, value, frequency = diff.worst_of(results)
        print(f"{name}_min = {value:.4f}")
        print(f"{name}_min_code = {code}")
        print(f"{name}_min_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    guarded(main, "stab_diff post")

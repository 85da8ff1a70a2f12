"""Oscillation detector switched in: the loop's reactance zero and the differential loop resistance there."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

CODES = (8, 12)


def loop(env, code):
    body = "\n".join(
        [
            "iinp 0 lgp dc 0 ac 1",
            "iinn 0 lgn dc 0 ac 1 180",
            "xdet srcp srcn en vss_die detector_osc",
            "ven en vss_die {vdd}",
        ]
    )
    control = "\n".join(
        [
            "ac lin 161 2.0e9 3.6e9",
            "let z = v(lgp) - v(lgn)",
            "let resistance = real(z) + 100",
            "let reactance = imag(z)",
            f"wrdata loop{code:02d}.dat resistance reactance",
        ]
    )
    common.run(env, f"osc_loop{code:02d}", common.deck("loop with the oscillation detector on", env, code, body, control))
    data = np.loadtxt(env["dir"] / f"loop{code:02d}.dat")
    f, resistance, reactance = data[:, 0], data[:, 1], data[:, 3]
    rising = np.nonzero((reactance[:-1] < 0) & (reactance[1:] >= 0))[0]
    if not len(rising):
        return float("nan"), float("nan")
    k = rising[0]
    share = -reactance[k] / (reactance[k + 1] - reactance[k])
    return f[k] + share * (f[k + 1] - f[k]), resistance[k] + share * (resistance[k + 1] - resistance[k])


def main():
    env = common.environment()
    for code in CODES:
        zero_hz, resistance = loop(env, code)
        print(f"code{code:02d}_zero_ghz = {zero_hz / 1e9:.4f}")
        print(f"code{code:02d}_loop_ohm = {resistance:.2f}")


if __name__ == "__main__":
    common.guarded(main, "oscillation loop")

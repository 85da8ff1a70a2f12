"""iip3 bench: trim search, then tones at 2.40 and 2.44 GHz at two levels, IM3 at 2.36 and 2.48 GHz."""

import numpy as np
from rfbench import BenchError, balanced_source, deck, environment, guarded, pick, run

from model import rf

TONES = (2.40e9, 2.44e9)
LEVELS_DBM = (-30.0, -25.0)
RAMP = 100e-9
POWER_UP = 2e-6
SETTLE = 10e-9
RECORD = 25e-9
STEP = 2.5e-12
LARGEST_STEP = 2e-9


def spectrum(env, code, differential=False):
    """Output amplitudes of both tones and both IM3 products at each level.

    differential: the balanced source of board_diff.spice, whose emf is set from the power of both halves
    together, and the output taken between OUTP and OUTN."""
    tone1 = f"vtone1 emf1 0 dc 0 sin(0 {{emf}} {TONES[0]:g} {POWER_UP:g})"
    tone2 = f"sin(0 {{emf}} {TONES[1]:g} {POWER_UP:g})"
    if differential:
        source = [tone1, balanced_source(env, f"dc 0 {tone2}", reference="emf1")]
        board, positive, negative, rs = "board_diff.spice", "v(outp)", "v(outn)", 100.0
    else:
        source = [tone1, f"vtone2 emf emf1 dc 0 {tone2}", "rsource emf lgin 50"]
        board, positive, negative, rs = "board.spice", "v(out)", "v(vss_die)", 50.0
    body = "\n".join([".param emf=10m", *source, ".option method=trap reltol=1e-5"])
    steps = []
    for index, level in enumerate(LEVELS_DBM):
        steps += [
            f"alterparam emf={rf.emf_from_dbm(level, rs):.6e}",
            "reset",
            f"tran {STEP:g} {POWER_UP + SETTLE + RECORD:g} {POWER_UP + SETTLE:g} {LARGEST_STEP:g}",
            f"linearize {positive} {negative}",
            f"wrdata level{index} {positive}-{negative}",
            "destroy all",
        ]
    # power-up from 0 V, as the func bench does: started from the operating point, the extracted core's
    # transient stopped at its first step (timestep too small) under reltol 1e-5; the tones start once the
    # gate bias has settled, and trapezoidal steps under 2 ns keep the tones undamped
    text = deck("two tones at the picked code", env, code, body, "\n".join(steps), ramp=RAMP, board=board)
    run(env, "two_tone", text)
    frequencies = TONES + rf.im3_frequencies(*TONES)
    amplitudes = []
    for index in range(len(LEVELS_DBM)):
        path = env["dir"] / f"level{index}"
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
        data = np.loadtxt(path)
        time, vout = data[:, 0], data[:, 1]
        amplitudes.append([rf.tone_amplitude(time, vout, frequency) for frequency in frequencies])
    return np.array(amplitudes)


def report(env, code, differential=False):
    """IIP3 at the code from the two levels' spectra, printed with both slopes."""
    amplitudes = spectrum(env, code, differential)
    result = rf.iip3_dbm(LEVELS_DBM, amplitudes[:, :2], amplitudes[:, 2:])
    print(f"code = {code}")
    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"im3_slope = {result.im3_slope:.3f}")
    print(f"fundamental_slope = {result.fundamental_slope:.3f}")


def main():
    env = environment()
    code, _, _ = pick(env)
    report(env, code)


if __name__ == "__main__":
    guarded(main, "iip3 bench")

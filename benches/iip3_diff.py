"""iip3_diff bench: trim search on Sdd11, then differential tones at 2.40 and 2.44 GHz at two levels."""

from iip3 import LEVELS_DBM, spectrum
from rfbench import environment, guarded, pick_differential

from model import rf


def main():
    env = environment()
    code, _, _ = pick_differential(env)
    amplitudes = spectrum(env, code, differential=True)
    result = rf.iip3_dbm(LEVELS_DBM, amplitudes[:, :2], amplitudes[:, 2:])
    print(f"code = {code}")
    print(f"iip3_dbm = {result.iip3_dbm:.3f}")
    print(f"im3_slope = {result.im3_slope:.3f}")
    print(f"fundamental_slope = {result.fundamental_slope:.3f}")


if __name__ == "__main__":
    guarded(main, "iip3_diff bench")

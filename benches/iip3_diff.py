"""iip3_diff bench: trim search on Sdd11, then differential tones at 2.40 and 2.44 GHz at two levels."""

from iip3 import report
from rfbench import environment, guarded, pick_differential


def main():
    env = environment()
    code, _, _ = pick_differential(env)
    report(env, code, differential=True)


if __name__ == "__main__":
    guarded(main, "iip3_diff bench")

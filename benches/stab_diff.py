"""stab_diff bench: the 4-port over 0.1 to 10 GHz at every trim code, then the least mu of the differential
and of the common mode over all codes."""

from decks import CODES, DIFF_PORTS, WRDATA, code_steps, stab_diff
from rfbench import deck, environment, guarded, run

from model import diff, rf

F_LOW = 0.1e9
F_HIGH = 10e9


def main():
    env = environment()
    steps = [WRDATA, *code_steps(stab_diff)]
    run(env, "stab", deck("bistune_diff stability at every trim code", env, 0, DIFF_PORTS, "\n".join(steps), board="board_diff.spice"))

    differential, common = {}, {}
    for code in CODES:
        network = diff.read_sweep(env["dir"] / f"stab{code:02d}")
        mu_dd, mu_cc = diff.mu_modes(network)
        differential[code] = rf.mu_min_at(mu_dd, network.f, F_LOW, F_HIGH)
        common[code] = rf.mu_min_at(mu_cc, network.f, F_LOW, F_HIGH)
    for name, results in (("mu_dd", differential), ("mu_cc", common)):
        code, value, frequency = diff.worst_of(results)
        print(f"{name}_min = {value:.4f}")
        print(f"{name}_min_code = {code}")
        print(f"{name}_min_ghz = {frequency / 1e9:.4f}")


if __name__ == "__main__":
    guarded(main, "stab_diff bench")

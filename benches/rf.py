"""rf bench: trim search, then S11, gain and NF at the picked code."""

from rfbench import deck, environment, guarded, pick, run, value

from model import rf, trim


def gain_and_noise(env, code):
    body = "\n".join(
        [
            "vsource emf 0 dc 0 ac 1",
            "* source resistor at 290 K for the noise figure",
            "rsource emf lgin 50 temp=16.85",
        ]
    )
    control = "\n".join(
        [
            "ac lin 1 2.44e9 2.44e9",
            "let vout_mag = mag(v(out, vss_die))",
            "print vout_mag",
            "noise v(out, vss_die) vsource lin 1 2.44e9 2.44e9",
            "setplot noise1",
            "let input_noise = inoise_spectrum",
            "print input_noise",
        ]
    )
    log = run(env, "gain_noise", deck("gain and noise at the picked code", env, code, body, control))
    return rf.gain_db(value(log, "vout_mag"), 1.0), rf.noise_figure_db(value(log, "input_noise"))


def main():
    env = environment()
    code, worst_db, sweeps = pick(env)
    mid_db = trim.band_worst_db(trim.load(sweeps[8]))
    gain_db, nf_db = gain_and_noise(env, code)
    _, nf_code0_db = gain_and_noise(env, 0)
    print(f"code = {code}")
    print(f"s11_band_max_db = {worst_db:.3f}")
    print(f"s11_mid_band_max_db = {mid_db:.3f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"nf_db = {nf_db:.3f}")
    print(f"nf_code0_db = {nf_code0_db:.3f}")


if __name__ == "__main__":
    guarded(main, "rf bench")

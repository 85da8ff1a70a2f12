"""rf bench: trim search, then S11, gain and NF at the picked code."""

from rfbench import deck, environment, guarded, noise_source, pick, run, value

from model import rf, trim


def gain_and_noise(env, code):
    control = "\n".join(
        [
            "ac lin 1 2.44e9 2.44e9",
            "let vout_mag = mag(v(out, vss_die))",
            "print vout_mag",
            "* a summary point, so that noise1 holds the source resistor's own share",
            "noise v(out, vss_die) vsource lin 1 2.44e9 2.44e9 1",
            "setplot noise1",
            "let input_noise = inoise_spectrum",
            "let gain_noise = onoise_spectrum / inoise_spectrum",
            "let source_noise = onoise_rsource",
            "print input_noise gain_noise source_noise",
        ]
    )
    log = run(env, f"gain_noise_code{code:02d}", deck("gain and noise at one code", env, code, noise_source(env), control))
    rf.check_source_at_t0(value(log, "source_noise"), value(log, "gain_noise"))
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

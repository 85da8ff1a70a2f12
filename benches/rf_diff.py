"""rf_diff bench: trim search on Sdd11, then the differential gain and NF at the picked code."""

from rfbench import balanced_source, deck, environment, guarded, pick_differential, run, value

from model import diff, rf, trim


def gain_and_noise(env, code):
    control = "\n".join(
        [
            "ac lin 1 2.44e9 2.44e9",
            "let vout_mag = mag(v(outp, outn))",
            "print vout_mag",
            "* a summary point, so that noise1 holds each source half's own share",
            "noise v(outp, outn) vsource lin 1 2.44e9 2.44e9 1",
            "setplot noise1",
            "let input_noise = inoise_spectrum",
            "let gain_noise = onoise_spectrum / inoise_spectrum",
            "let source_noise_p = onoise_rsourcep",
            "let source_noise_n = onoise_rsourcen",
            "print input_noise gain_noise source_noise_p source_noise_n",
        ]
    )
    text = deck("differential gain and noise at one code", env, code, balanced_source(env), control, board="board_diff.spice")
    log = run(env, f"gain_noise_code{code:02d}", text)
    diff.check_sources_at_t0([value(log, "source_noise_p"), value(log, "source_noise_n")], value(log, "gain_noise"))

    # the noise of both 50 ohm halves in series is that of 100 ohm referred to the differential emf
    return rf.gain_db(value(log, "vout_mag"), 1.0), rf.noise_figure_db(value(log, "input_noise"), rs=2 * diff.Z0)


def main():
    env = environment()
    code, worst_db, sweeps = pick_differential(env)
    mid_db = trim.band_worst_db(sweeps[8])
    gain_db, nf_db = gain_and_noise(env, code)
    print(f"code = {code}")
    print(f"sdd11_band_max_db = {worst_db:.3f}")
    print(f"sdd11_mid_band_max_db = {mid_db:.3f}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"nf_db = {nf_db:.3f}")


if __name__ == "__main__":
    guarded(main, "rf_diff bench")

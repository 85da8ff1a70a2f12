"""A small build/decide tree for study/decide_record.py, with figures chosen by hand so that every residual,
change and verdict can be worked out on paper."""

CONFIG = """kind = "models"
kit = "ihp-sg13g2"

[[bench]]
name = "decide"
command = "python3 benches/decide.py"

[[bench]]
name = "decide_plus2"
command = "python3 benches/decide.py --quadrature 2"

[[bench]]
name = "decide_minus2"
command = "python3 benches/decide.py --quadrature -2"

[[bench]]
name = "decide_duty55"
command = "python3 benches/decide.py --duty 0.55"
"""

SAMPLES = "tt:2\nss_hot:2\n"

RUNS = [
    "decide:tt",
    "decide:ss_hot",
    "decide:ff_cold",
    "decide:x_ff_hot_lv",
    "decide_plus2:tt",
    "decide_minus2:tt",
    "decide_duty55:tt",
    "decide_duty55:ss_hot",
    "decide_duty55:ff_cold",
]

# (p, decisions right, margin at p - 2, margin at p + 2, cpu_s)
SAMPLE_FIGURES = {
    ("tt", 1): (7, 2, 60.0, 40.0, 600),
    ("tt", 2): (7, 1, -10.0, 110.0, 610),
    ("ss_hot", 1): (8, 2, 30.0, 20.0, 620),
}
NOMINAL_FIGURES = {
    ("decide", "tt"): (7, 2, 60.0, 40.0, 500),
    ("decide", "ss_hot"): (8, 2, 30.0, 20.0, 510),
    ("decide", "ff_cold"): (4, 2, 200.0, 40.0, 520),
    ("decide", "x_ff_hot_lv"): (6, 2, 80.0, 10.0, 530),
    ("decide_plus2", "tt"): (7, 2, 90.0, 30.0, 540),
    ("decide_duty55", "tt"): (7, 2, 62.0, 41.0, 550),
    ("decide_duty55", "ss_hot"): (8, 2, 31.5, 19.0, 560),
}

# the bench stopped before it printed a figure
BENCH_FAILED = "decide bench failed: no value printed for input_low_mv\n"
# signoff's own log of a run that never reached the bench's figures
TIMED_OUT = "Not a sign-off. Schematic of bistune_diff, study/decide.toml\nerror: decide_minus2 at tt timed out after 2400 s\n"
VERDICT = "Not a sign-off. Schematic of bistune_diff, study/decide.toml\n"


def log(p, right, low, high, cpu):
    return (
        f"decide bench\ncode_sweep = {p}\ndecisions_right = {right}\nmargin_low_mv = {low:.4f}\nmargin_high_mv = {high:.4f}\n"
        f"idd_search_ma = 2.500\ncpu_s = {cpu}\nwall_s = {cpu + 20}\n"
    )


def put(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def write(root):
    """The tree under root/decide and its configuration at root/decide.toml; returns both."""
    runs = root / "decide"
    config = root / "decide.toml"
    put(config, CONFIG)
    put(runs / "commit", "abc1234\n")
    put(runs / "date", "2027-01-04 08:00 UTC\n")
    put(runs / "samples", SAMPLES)
    put(runs / "runs", "\n".join(RUNS) + "\n")

    for corner in ("tt", "ss_hot"):
        put(runs / f"decide_{corner}_samples.log", VERDICT)
        put(runs / f"decide_{corner}_samples.status", "0\n" if corner == "tt" else "1\n")
    for (corner, n), figures in SAMPLE_FIGURES.items():
        put(runs / f"decide_{corner}_samples" / "spec" / "decide" / f"{corner}_sample_{n}" / "command.log", log(*figures))
    put(runs / "decide_ss_hot_samples" / "spec" / "decide" / "ss_hot_sample_2" / "command.log", BENCH_FAILED)

    for (bench, corner), figures in NOMINAL_FIGURES.items():
        put(runs / f"{bench}_{corner}.log", VERDICT)
        put(runs / f"{bench}_{corner}.status", "0\n")
        put(runs / f"{bench}_{corner}" / "spec" / bench / corner / "command.log", log(*figures))
    put(runs / "decide_minus2_tt.log", TIMED_OUT)
    put(runs / "decide_minus2_tt.status", "1\n")
    return runs, config

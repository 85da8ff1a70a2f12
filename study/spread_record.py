"""Types the section "The first form's spread by part" of doc/search_method.md from the runs in build/spread
(make spread-record).

Only the lines between record.SPREAD_BEGIN and record.SPREAD_END are rewritten; the rest of the page stays as it is."""

import argparse
import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decide_record  # noqa: E402
import record  # noqa: E402
from record import OUT, ROOT, bench_figures, listed, number, paragraph, signed, table  # noqa: E402

RUNS = ROOT / "build" / "spread"
DECIDE_RUNS = ROOT / "build" / "decide"
FIGURES = ("input_mv", "idd_search_ma", "cpu_s", "wall_s")
DRAWN = "decide_p"
LO = "steady_lo"

# the groups held steady by each bench (study/decide.toml), in the order of the tables
PARTS = {
    "steady_lo_inputs": "lo inputs",
    "steady_injection": "injection paths",
    "steady_demodulation": "demodulation paths",
    "steady_quad": "quad",
    "steady_sense": "sense",
    "steady_gain": "gain",
}

# the make spread-record of 5acbc28 wrote no counts into build/spread: its defaults stand in for them
SAMPLES = 30
PART_SAMPLES = 10

# make decide-record at ccad9a4 (schematic), 30 samples at tt: one code's signal, mean over the samples,
# and the residual's sigma
RECORD_SIGNAL_MV = 28.934
RECORD_RESIDUAL_SIGMA = 1.40
RECORD_COMMIT = "ccad9a4"


class RecordError(Exception):
    pass


def figures(path):
    """The bench's printed figures from its log; a missing file, figure or number is an error."""
    return bench_figures(path, FIGURES, RecordError)


def sigma(values):
    """Sample standard deviation (n - 1); nan for fewer than two values."""
    values = list(values)
    return statistics.stdev(values) if len(values) >= 2 else math.nan


def mean(values):
    values = list(values)
    return statistics.mean(values) if values else math.nan


def differences(drawn, steady):
    """As drawn less steady, sample by sample, over the samples that both runs finished."""
    return {n: drawn[n] - steady[n] for n in sorted(drawn) if n in steady}


def count(runs, name, default):
    path = runs / name
    return int(path.read_text()) if path.is_file() else default


def part_benches(runs):
    path = runs / "part_benches"
    return path.read_text().split() if path.is_file() else [DRAWN, *PARTS]


class Run:
    """One bench at one sample (0 for the nominal run) with its figures, or the reason it has none."""

    def __init__(self, group, bench, sample, runs, per_code):
        self.bench, self.sample, self.per_code = bench, sample, per_code
        spec = runs / group / "spec" / bench
        self.folder = spec / (f"tt_sample_{sample}" if sample else "tt")
        self.log = runs / f"{group}.log"
        self.status = runs / f"{group}.status"
        self.figures, self.state, self.reason = None, "ended", ""
        try:
            self.figures = figures(self.folder / "command.log")
        except RecordError as error:
            self.state, self.reason = self.classify(error)

    def classify(self, error):
        if not self.log.is_file():
            return "not run", "not run"
        if not self.status.is_file():
            return "not finished", f"signoff sim had not ended when the record was typed ({error})"
        for path in (self.folder / "command.log", self.log):
            if not path.is_file():
                continue
            lines = failure_lines(path.read_text())
            # one signoff log serves every sample of a group, so only its lines that name this run's folder count
            if path == self.log:
                lines = [line for line in lines if f"/{self.bench}/{self.folder.name}/" in line]
            if lines:
                return "failed", f"{lines[-1]} ({error})"
        return "failed", f"{error}, and signoff sim ended with status {self.status.read_text().strip()}"

    @property
    def input_mv(self):
        return self.figures["input_mv"] if self.figures else None


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in ("fail", "error", "timestep", "time-out", "timed out"))]


def signal(decide_runs):
    """One code's signal in mV and the words that name its source: the mean over the samples at tt of the
    decide record in decide_runs where it has any, else the record of RECORD_COMMIT."""
    samples = count(decide_runs, "samples", 0)
    spec = decide_runs / "decide_tt" / "spec" / "decide"
    values = []
    for n in range(1, samples + 1):
        try:
            run = decide_record.figures(spec / f"tt_sample_{n}" / "command.log")
        except decide_record.RecordError:
            continue
        values.append(decide_record.signal_per_code(run["margin_low_mv"], run["margin_high_mv"]))
    if values:
        commit = (decide_runs / "commit").read_text().strip() if (decide_runs / "commit").is_file() else "an unknown commit"
        return mean(values), f"the mean over the {len(values)} samples at tt of `make decide-record` at {commit} (build/decide)"
    return RECORD_SIGNAL_MV, f"the mean over the 30 samples at tt of `make decide-record` at {RECORD_COMMIT} (schematic), a constant of the script"






def both(value_mv, per_code, digits=3, sign=True):
    """A value in mV with its codes in parentheses."""
    if value_mv is None or value_mv != value_mv:
        return "n/a"
    form = signed if sign else number
    return f"{form(value_mv, digits)} ({form(value_mv / per_code, 2)})"


def cell(run):
    return both(run.input_mv, run.per_code) if run.figures else run.state


def section(runs, decide_runs=DECIDE_RUNS):
    per_code, signal_words = signal(decide_runs)
    samples = count(runs, "samples", SAMPLES)
    part_samples = count(runs, "part_samples", PART_SAMPLES)
    benches = part_benches(runs)
    parts = [bench for bench in benches if bench != DRAWN]

    nominal = Run("nominal", DRAWN, 0, runs, per_code)
    lo = [Run("lo", LO, n, runs, per_code) for n in range(1, samples + 1)]
    by_bench = {bench: [Run("parts", bench, n, runs, per_code) for n in range(1, part_samples + 1)] for bench in benches}
    everything = [nominal, *lo, *(run for group in by_bench.values() for run in group)]

    commit = (runs / "commit").read_text().strip() if (runs / "commit").is_file() else "unknown"
    date = (runs / "date").read_text().strip() if (runs / "date").is_file() else "unknown"
    netlist_words = {"schematic": "the schematic of `bistune_diff`", "extracted": "the extracted core of `bistune_diff`"}.get(
        record.netlist_kind(runs, "spread record"), "a netlist that the logs do not name"
    )
    names = listed(f"`{bench}` ({PARTS.get(bench, bench)})" for bench in parts)

    text = [
        record.SPREAD_BEGIN,
        "",
        "## The first form's spread by part",
        "",
        paragraph(
            "Bench `decide_p` (`benches/decide.py --code 7`) takes one decision at p = 7, the production pick of every"
            " sample at tt in the first form's record (make decide-record at ccad9a4), and prints the comparator's input at its strobe (input_mv), positive"
            " where the comparator's zero lies above p. The `steady_*` benches run the same decision on a copy of the"
            " netlist in which the kit's mismatch is off for one group of the detector's devices (`--steady`). Their"
            " model copy still takes every device's draws, scaled to nothing where mm_ok is 0, so the other devices"
            " keep the draws of the same sample as drawn. The difference of a sample as drawn less the same sample"
            " with a part steady is then that part's own share of its input."
        ),
        "",
        paragraph(
            "This section is typed out by `study/spread_record.py` from the runs of `make spread-record` (configuration"
            f" `study/decide.toml`) made at commit {commit} starting {date}: `decide_p` once without mismatch, `steady_lo`"
            f" (the lo inputs, injection paths and demodulation paths steady) over {samples} fixed-seed mismatch samples"
            f" (seeds 1 to {samples}), and `decide_p`, {names} over {part_samples} samples (seeds 1 to {part_samples})."
            f" Every figure is from {netlist_words} on `benches/board_diff.spice` at tt. Codes are the input divided by"
            f" one code's signal, {per_code:.3f} mV, which is {signal_words}. Sigma is the sample standard deviation"
            " (n - 1)."
        ),
        "",
    ]

    if nominal.figures:
        text += [
            paragraph(
                f"Without mismatch the input at p = 7 is {both(nominal.input_mv, per_code)} mV (codes), with the"
                f" detector drawing {nominal.figures['idd_search_ma']:.2f} mA."
            ),
            "",
        ]
    else:
        text += [f"The nominal run has no figures: {nominal.reason}.", ""]

    header = ["sample", "as drawn"] + [f"{PARTS.get(bench, bench)} steady" for bench in parts]
    rows = [[n, *(cell(by_bench[bench][n - 1]) for bench in benches)] for n in range(1, part_samples + 1)]
    text += [
        "The input at p = 7 in mV (codes) for each sample, as drawn and with each part steady:",
        "",
        table(header, rows),
        "",
    ]

    drawn = {run.sample: run.input_mv for run in by_bench.get(DRAWN, []) if run.figures}
    summary = []
    for bench in parts:
        steady = {run.sample: run.input_mv for run in by_bench[bench] if run.figures}
        shares = differences(drawn, steady)
        paired = sorted(shares)
        summary.append(
            [
                PARTS.get(bench, bench),
                len(paired),
                both(sigma(drawn[n] for n in paired), per_code, sign=False),
                both(sigma(steady[n] for n in paired), per_code, sign=False),
                both(sigma(shares.values()), per_code, sign=False),
            ]
        )
    text += [
        paragraph(
            "Over the samples that finished both as drawn and with the part steady, the sigma of the input in mV"
            " (codes) each way, and of the difference as drawn less steady, the part's own share:"
        ),
        "",
        table(["part steady", "samples", "as drawn", "part steady", "as drawn less steady"], summary),
        "",
    ]

    lo_done = [run.input_mv for run in lo if run.figures]
    lo_rows = [[run.sample, cell(run)] for run in lo]
    if lo_done:
        lo_sigma = sigma(lo_done)
        words = (
            f"With the lo paths steady ({LO}), {len(lo_done)} of the {samples} samples ended with their figures."
            f" Their input has a mean of {both(mean(lo_done), per_code)} and a sigma of {both(lo_sigma, per_code, sign=False)}"
            f" mV (codes), against the residual sigma of {RECORD_RESIDUAL_SIGMA:.2f} codes from two decisions at p - 2"
            f" and p + 2 with every device drawn (30 samples, `make decide-record` at {RECORD_COMMIT})."
        )
    else:
        words = f"None of the {samples} samples with the lo paths steady ({LO}) ended with its figures."
    text += [paragraph(words), "", table(["sample", f"{LO}: input in mV (codes)"], lo_rows), ""]

    done = [run for run in everything if run.figures]
    if done:
        idd = [run.figures["idd_search_ma"] for run in done]
        cpu = [run.figures["cpu_s"] for run in done]
        text += [
            paragraph(
                f"The detector drew {min(idd):.2f} to {max(idd):.2f} mA while deciding (idd_search_ma). CPU is that of a"
                f" run's ngspice processes on one thread: {min(cpu):.0f} to {max(cpu):.0f} s a run, {sum(cpu) / 60:.0f} min"
                f" in all over {len(done)} runs."
            ),
            "",
        ]

    missing = [run for run in everything if not run.figures]
    if missing:
        text += ["Runs without figures, with the reason their logs give:", ""]
        text += [f"- {run.bench}, {'nominal' if not run.sample else f'sample {run.sample}'}: {run.reason}" for run in missing]
    else:
        text += ["Every run ended with all its figures."]
    text += ["", record.SPREAD_END]
    return "\n".join(text)


def write(runs, out, decide_runs=DECIDE_RUNS):
    old = out.read_text()
    new_section = section(runs, decide_runs)
    if record.SPREAD_BEGIN in old and record.SPREAD_END in old:
        start = old.index(record.SPREAD_BEGIN)
        end = old.index(record.SPREAD_END) + len(record.SPREAD_END)
        out.write_text(old[:start] + new_section + old[end:])
        return
    if record.DECIDE_END not in old:
        sys.exit(f"spread record: {os.path.relpath(out, ROOT)} has lost its markers of the detector's decisions")
    anchor = old.index(record.DECIDE_END) + len(record.DECIDE_END)
    out.write_text(old[:anchor] + "\n\n" + new_section + old[anchor:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs (default build/spread)")
    parser.add_argument("--out", type=Path, default=OUT, help="page to type into (default doc/search_method.md)")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    if not runs.is_dir():
        sys.exit(f"spread record: no {runs}; run make spread-record")
    write(runs, arguments.out.resolve())
    print(f"wrote the spread by part into {os.path.relpath(arguments.out.resolve(), ROOT)}")


if __name__ == "__main__":
    main()

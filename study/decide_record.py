"""Types the section "Decisions of the resonance detector" of doc/search_method.md from the runs in
build/decide (make decide-record).

Only the lines between record.DECIDE_BEGIN and record.DECIDE_END are rewritten; the rest of the page stays as it is."""

import math
import os
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import OUT, ROOT, bench_figures, listed, number, paragraph, signed, table  # noqa: E402

RUNS = ROOT / "build" / "decide"
CONFIG = ROOT / "study" / "decide.toml"
SPICE = ROOT / "spice"
SAMPLED = "decide"
DUTY = 0.45
DUTY_AIM_CODES = 0.1
BUDGET_CODES = 1.0
QUADRATURE_BUDGET_CODES = 1.5
FIGURES = ("code_sweep", "decisions_right", "margin_low_mv", "margin_high_mv", "idd_search_ma", "cpu_s", "wall_s")


class RecordError(Exception):
    pass


def figures(path):
    """The bench's printed figures from its log; a missing file, figure or number is an error."""
    values = bench_figures(path, FIGURES, RecordError)
    if values["decisions_right"] not in (0, 1, 2):
        raise RecordError(f"decisions_right = {values['decisions_right']:g} is not 0, 1 or 2")
    return values


def signal_per_code(margin_low, margin_high):
    """One code's signal in mV: the two decisions lie four codes apart."""
    return (margin_low + margin_high) / 4


def residual_codes(margin_low, margin_high):
    """Where the comparator's zero lies against p, in codes (positive above p); nan where the margins cancel."""
    total = margin_low + margin_high
    if total == 0:
        return math.nan
    return 2 * (margin_low - margin_high) / total


def sigma(values):
    """Sample standard deviation (n - 1); nan for fewer than two values."""
    values = list(values)
    return statistics.stdev(values) if len(values) >= 2 else math.nan


def mean(values):
    values = list(values)
    return statistics.mean(values) if values else math.nan


def option(words, flag, default):
    return float(words[words.index(flag) + 1]) if flag in words else default


def commands():
    """Each bench's command in study/decide.toml, split into words."""
    return {bench["name"]: shlex.split(bench["command"]) for bench in tomllib.loads(CONFIG.read_text())["bench"]}


def quadrature_deg():
    """Each bench's quadrature error in degrees, from its command in study/decide.toml."""
    return {name: option(words, "--quadrature", 0.0) for name, words in commands().items()}


def clk_duty():
    """Each bench's CLK duty, from its command in study/decide.toml."""
    return {name: option(words, "--duty", DUTY) for name, words in commands().items()}


def sample_sets():
    """(corner, count) of every set of mismatch samples that make decide-record ran, in its order."""
    path = RUNS / "samples"
    if not path.is_file():
        return []
    sets = []
    for token in path.read_text().split():
        corner, count = token.split(":")
        if int(count) > 0:
            sets.append((corner, int(count)))
    return sets


def nominal_runs():
    return [tuple(token.split(":")) for token in (RUNS / "runs").read_text().split()]


def planned():
    """(label, bench, corner, folder of the bench's log, signoff log, sampled) for every run asked for."""
    runs = []
    for corner, count in sample_sets():
        log = RUNS / f"{SAMPLED}_{corner}_samples.log"
        spec = RUNS / f"{SAMPLED}_{corner}_samples" / "spec" / SAMPLED
        runs += [(f"{corner}, sample {n}", SAMPLED, corner, spec / f"{corner}_sample_{n}", log, True) for n in range(1, count + 1)]
    for bench, corner in nominal_runs():
        runs.append((corner, bench, corner, RUNS / f"{bench}_{corner}" / "spec" / bench / corner, RUNS / f"{bench}_{corner}.log", False))
    return runs


def reason(folder, log):
    """What the logs say of a run that gave no usable figures."""
    for path in (folder / "command.log", log):
        if path.is_file():
            lines = [line.strip() for line in path.read_text().splitlines() if any(word in line.lower() for word in ("fail", "error", "time"))]
            if lines:
                return lines[-1]
    if not log.is_file():
        return "not run"
    status = log.with_suffix(".status")
    if status.is_file():
        return f"signoff sim ended with status {status.read_text().strip()}"
    return "no reason in its logs"






def detector_files():
    files = ["spice/resonance_detector.spice", "spice/lo_drive.spice"]
    if (SPICE / "detector_comparator.spice").is_file():
        files.append("spice/detector_comparator.spice")
    return listed(f"`{name}`" for name in files)


def seeds(count):
    return "seed 1" if count == 1 else f"seeds 1 to {count}"


def what_ran():
    """The runs asked for, bench by bench, in words."""
    places = {SAMPLED: [f"at {corner} over {count} fixed-seed mismatch samples ({seeds(count)})" for corner, count in sample_sets()]}
    corners = {}
    for bench, corner in nominal_runs():
        corners.setdefault(bench, []).append(corner)
    for bench, names in corners.items():
        places.setdefault(bench, []).append(("nominal at " if bench == SAMPLED and places[bench] else "at ") + listed(names))
    return listed(f"`{bench}` " + listed(words) for bench, words in places.items() if words)


def in_codes(change, per_code):
    return change / per_code if per_code > 0 else math.nan


def duty_table(done, quadrature, duty):
    """Margins of every run at another CLK duty against those of decide at the same corner, and the verdicts."""
    rows, met, missed, unjudged = [], [], [], []
    for bench, corner in nominal_runs():
        if duty[bench] == DUTY or quadrature[bench] != 0:
            continue
        base, other = done.get((SAMPLED, corner)), done.get((bench, corner))
        if base is None or other is None:
            missing = "`decide`" if base is None else f"`{bench}`"
            rows.append([corner, f"{duty[bench] * 100:g}", "", "", "", "", "", f"no figures from {missing}"])
            unjudged.append(f"{corner} (no figures from {missing})")
            continue
        per_code = signal_per_code(base["margin_low_mv"], base["margin_high_mv"])
        low = other["margin_low_mv"] - base["margin_low_mv"]
        high = other["margin_high_mv"] - base["margin_high_mv"]
        codes = [in_codes(low, per_code), in_codes(high, per_code)]
        if other["code_sweep"] != base["code_sweep"]:
            result = f"p is {other['code_sweep']:.0f}, not {base['code_sweep']:.0f}"
            unjudged.append(f"{corner} (p differs)")
        elif per_code <= 0:
            result = "signal not positive"
            unjudged.append(f"{corner} (one code's signal not positive)")
        elif max(abs(value) for value in codes) <= DUTY_AIM_CODES:
            result = "met"
            met.append(corner)
        else:
            result = "missed"
            missed.append(f"{corner} ({signed(max(codes, key=abs), 2)} codes)")
        rows.append([corner, f"{duty[bench] * 100:g}", signed(per_code), signed(low), signed(codes[0], 2), signed(high), signed(codes[1], 2), result])
    if not rows:
        return []
    header = [
        "corner",
        "CLK duty (%)",
        f"one code's signal at {DUTY * 100:g} % (mV)",
        "change at p - 2 (mV)",
        "change at p - 2 (codes)",
        "change at p + 2 (mV)",
        "change at p + 2 (codes)",
        "verdict",
    ]
    words = (
        f"The aim is a change within {DUTY_AIM_CODES:g} code at both decisions (design review R49)."
        + (f" It is met at {listed(met)}." if met else "")
        + (f" It is missed at {listed(missed)}." if missed else "")
        + (f" Not judged: {listed(unjudged)}." if unjudged else "")
    )
    intro = (
        f"Each margin of a run at another CLK duty is compared with that of `decide` ({DUTY * 100:g} %) at the same"
        f" corner. A change is the margin at the other duty less that at {DUTY * 100:g} %, and in codes it is divided"
        f" by that corner's one code's signal from the {DUTY * 100:g} % run."
    )
    return ["### CLK duty", "", paragraph(intro), "", table(header, rows), "", paragraph(words), ""]


def budget_table(runs, quadrature, duty):
    """The residual of every nominal run at the usual CLK duty against its budget, and the verdicts."""
    rows, met, missed, unjudged = [], [], [], []
    for label, bench, corner, run, sampled in runs:
        if sampled or duty[bench] != DUTY:
            continue
        limit = QUADRATURE_BUDGET_CODES if quadrature[bench] else BUDGET_CODES
        if run is None:
            rows.append([label, f"`{bench}`", f"{quadrature[bench]:+g}", "failed", f"{limit:g}", "no figures"])
            unjudged.append(f"{label} (`{bench}`)")
            continue
        residual = residual_codes(run["margin_low_mv"], run["margin_high_mv"])
        if residual != residual:
            result = "missed, residual undefined"
            missed.append(f"{label} (`{bench}`, residual undefined)")
        elif abs(residual) <= limit:
            result = "met"
            met.append(f"{label} (`{bench}`)")
        else:
            result = "missed"
            missed.append(f"{label} (`{bench}`, {signed(residual, 2)} codes)")
        rows.append([label, f"`{bench}`", f"{quadrature[bench]:+g}", signed(residual, 2), f"{limit:g}", result])
    if not rows:
        return []
    intro = (
        f"The budget holds the comparator's zero within {BUDGET_CODES:g} code of p at the locked corners and the"
        f" crossings, and within {QUADRATURE_BUDGET_CODES:g} codes with 2 degrees of quadrature error either way."
        f" It is checked on every nominal run at {DUTY * 100:g} % duty with the residual of the run table. A run at"
        f" another CLK duty is judged only by its change against {DUTY * 100:g} %."
    )
    judged = len(met) + len(missed)
    words = (
        (f"Of the {judged} runs with figures, {len(met)} meet the budget" + (f": {listed(met)}." if met else "."))
        + (f" The budget is missed by {listed(missed)}." if missed else " None misses it.")
        + (f" No figures, so not judged: {listed(unjudged)}." if unjudged else "")
    )
    header = ["run", "bench", "quadrature error (deg)", "residual (codes)", "budget (codes, either way)", "verdict"]
    return ["### Budget", "", paragraph(intro), "", table(header, rows), "", paragraph(words), ""]


def sample_summary(done):
    """A paragraph and a table of every set of mismatch samples."""
    text = []
    for corner, count in sample_sets():
        mismatch = [run for _, bench, place, run, sampled in done if sampled and place == corner]
        low = [run["margin_low_mv"] for run in mismatch]
        high = [run["margin_high_mv"] for run in mismatch]
        per_code = [signal_per_code(a, b) for a, b in zip(low, high)]
        residual = [value for value in (residual_codes(a, b) for a, b in zip(low, high)) if value == value]
        both = sum(1 for run in mismatch if run["decisions_right"] == 2)
        negative = sum(1 for value in per_code if value < 0)
        words = (
            f"Of the {count} mismatch samples at {corner}, {len(mismatch)} ended with their figures and {both} decided rightly at both codes."
            + (f" One code's signal is negative in {negative} of them." if negative else "")
            + (f" The residual is undefined in {len(mismatch) - len(residual)} of them and left out of its mean and sigma." if len(residual) < len(mismatch) else "")
        )
        summary = table(
            [f"figure over the samples at {corner}", "mean", "sigma"],
            [
                ["margin at p - 2 (mV)", signed(mean(low)), number(sigma(low))],
                ["margin at p + 2 (mV)", signed(mean(high)), number(sigma(high))],
                ["one code's signal (mV)", signed(mean(per_code)), number(sigma(per_code))],
                ["residual (codes)", signed(mean(residual), 2), number(sigma(residual), 2)],
            ],
        )
        text += [paragraph(words), "", summary, ""]
    if text:
        text = ["### Mismatch samples", "", *text, "The detector's budget allows a residual sigma of a third of a code in every set.", ""]
    return text


def section():
    quadrature, duty = quadrature_deg(), clk_duty()
    runs, failed = [], []
    for label, bench, corner, folder, log, sampled in planned():
        try:
            runs.append((label, bench, corner, figures(folder / "command.log"), sampled))
        except RecordError as error:
            runs.append((label, bench, corner, None, sampled))
            failed.append(f"- {label} (`{bench}`): " + (reason(folder, log) + f" ({error})" if log.is_file() else "not run"))
    done = [run for run in runs if run[3]]
    nominal = {(bench, corner): run for _, bench, corner, run, sampled in done if not sampled}

    commit = (RUNS / "commit").read_text().strip() if (RUNS / "commit").is_file() else "unknown"
    date = (RUNS / "date").read_text().strip() if (RUNS / "date").is_file() else "unknown"
    kind = record.netlist_kind(RUNS, "decide record")
    netlist_words = {"schematic": "the schematic of `bistune_diff`", "extracted": "the extracted core of `bistune_diff`"}.get(kind, "a netlist that the logs do not name")

    rows = []
    for label, bench, corner, run, _ in runs:
        settings = [label, f"{quadrature[bench]:+g}", f"{duty[bench] * 100:g}"]
        if run is None:
            rows.append(settings + ["failed", "", "", "", "", ""])
            continue
        rows.append(
            settings
            + [
                f"{run['code_sweep']:.0f}",
                f"{run['decisions_right']:.0f}",
                signed(run["margin_low_mv"]),
                signed(run["margin_high_mv"]),
                signed(residual_codes(run["margin_low_mv"], run["margin_high_mv"]), 2),
                f"{run['cpu_s']:.0f}",
            ]
        )

    text = [
        record.DECIDE_BEGIN,
        "",
        "## Decisions of the resonance detector",
        "",
        paragraph(
            "The search lands within two codes of the production pick p when the detector of `bistune_diff` in its"
            f" second form ({detector_files()}) decides rightly at p - 2 (resonance above 2.44 GHz) and at p + 2"
            " (below). Bench `decide` (`benches/decide.py`) takes p from the run's own Sdd11 sweep of all 16 codes,"
            " then both decisions in one transient with the detector on, after a discarded start cycle. Benches"
            " `decide_plus2` and `decide_minus2` are the same with the radio's LO Q delayed by 2 degrees more and 2"
            f" degrees less than its quarter period, and `decide_duty55` is the same with CLK at 55 % duty instead of"
            f" {DUTY * 100:g} %, which moves the strobe, since CLK's falling edge fires it. This section is typed out by"
            " `study/decide_record.py` from the runs of `make decide-record` (configuration `study/decide.toml`)"
            f" made at commit {commit} starting {date}: {what_ran()}. Every figure is from {netlist_words}"
            " on `benches/board_diff.spice`."
        ),
        "",
        paragraph(
            "A margin is the comparator's input at the strobe of a decision in mV (margin_low at p - 2, margin_high at"
            " p + 2), signed so that a positive margin calls the decision rightly. One code's signal is estimated as"
            " (margin_low + margin_high) / 4, since the two decisions lie four codes apart. The residual is the offset"
            " of the comparator's zero against p in codes, 2 (margin_low - margin_high) / (margin_low + margin_high),"
            " positive above p, and undefined (n/a) where the two margins cancel. A negative signal means that the"
            " comparator's input moved against the code between the two decisions. Sigma is the sample standard"
            " deviation (n - 1)."
        ),
        "",
        table(
            ["run", "quadrature error (deg)", "CLK duty (%)", "p", "decisions right", "margin at p - 2 (mV)", "margin at p + 2 (mV)", "residual (codes)", "CPU (s)"],
            rows,
        ),
        "",
    ]

    misses = [
        f"- {label}, quadrature error {quadrature[bench]:+g} degrees, CLK duty {duty[bench] * 100:g} %: {run['decisions_right']:.0f} of 2 decisions"
        f" right at p = {run['code_sweep']:.0f}, margins {signed(run['margin_low_mv'])} and {signed(run['margin_high_mv'])} mV"
        for label, bench, _, run, _ in done
        if run["decisions_right"] < 2
    ]
    if misses:
        text += ["Runs with a wrong decision:", "", *misses, ""]
    elif done:
        text += ["Every run that ended decided rightly at both codes.", ""]
    if failed:
        text += ["Runs that failed or were not run, with the reason their logs give:", "", *failed, ""]
    else:
        text += ["Every run ended with all its figures.", ""]

    text += sample_summary(done)
    text += duty_table(nominal, quadrature, duty)
    text += budget_table(runs, quadrature, duty)

    if done:
        idd = [run["idd_search_ma"] for _, _, _, run, _ in done]
        cpu = [run["cpu_s"] for _, _, _, run, _ in done]
        text += [
            "### Current and CPU",
            "",
            paragraph(
                f"The detector drew {min(idd):.2f} to {max(idd):.2f} mA while deciding (idd_search_ma). CPU is that of a"
                f" run's ngspice processes on one thread, the sweep included: {min(cpu):.0f} to {max(cpu):.0f} s a run,"
                f" {sum(cpu) / 60:.0f} min in all."
            ),
            "",
        ]
    text += [record.DECIDE_END]
    return "\n".join(text)


def main():
    if not (RUNS / "runs").is_file():
        sys.exit(f"decide record: no run list in {RUNS.relative_to(ROOT)}; run make decide-record")
    old = OUT.read_text()
    if record.DECIDE_BEGIN in old and record.DECIDE_END in old:
        start = old.index(record.DECIDE_BEGIN)
        end = old.index(record.DECIDE_END) + len(record.DECIDE_END)
        new = old[:start] + section() + old[end:]
    else:
        anchor = old.index(record.LOOP_END) + len(record.LOOP_END)
        new = old[:anchor] + "\n\n" + section() + old[anchor:]
    OUT.write_text(new)
    print(f"wrote the detector's decisions into {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    main()

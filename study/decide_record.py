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
from record import OUT, ROOT, bench_figures, listed, paragraph, table  # noqa: E402

RUNS = ROOT / "build" / "decide"
CONFIG = ROOT / "study" / "decide.toml"
MISMATCH = ("decide", "tt")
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


def quadrature_deg():
    """Each bench's quadrature error in degrees, from its command in study/decide.toml."""
    degrees = {}
    for bench in tomllib.loads(CONFIG.read_text())["bench"]:
        words = shlex.split(bench["command"])
        degrees[bench["name"]] = float(words[words.index("--quadrature") + 1]) if "--quadrature" in words else 0.0
    return degrees


def planned():
    """(label, bench, corner, folder of the bench's log, signoff log) for every run that make decide-record asked for."""
    runs = []
    samples = int((RUNS / "samples").read_text()) if (RUNS / "samples").is_file() else 0
    for token in (RUNS / "runs").read_text().split():
        bench, corner = token.split(":")
        log = RUNS / f"{bench}_{corner}.log"
        spec = RUNS / f"{bench}_{corner}" / "spec" / bench
        if (bench, corner) == MISMATCH:
            runs += [(f"tt, sample {n}", bench, corner, spec / f"{corner}_sample_{n}", log) for n in range(1, samples + 1)]
        else:
            runs.append((corner, bench, corner, spec / corner, log))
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


def netlist():
    """schematic or extracted, from the verdict line of every signoff log."""
    kinds = set()
    for log in RUNS.glob("*.log"):
        for line in log.read_text().splitlines():
            if line.startswith("Not a sign-off."):
                kinds.add("schematic" if "Schematic of" in line else "extracted")
    if len(kinds) > 1:
        sys.exit("decide record: the runs mix the schematic and the extracted core")
    return kinds.pop() if kinds else "unknown"


def signed(value, digits=3):
    return "n/a" if value != value else f"{value:+.{digits}f}"


def number(value, digits=3):
    return "n/a" if value != value else f"{value:.{digits}f}"


def what_ran(samples):
    """The runs asked for, bench by bench, in words."""
    corners = {}
    for token in (RUNS / "runs").read_text().split():
        bench, corner = token.split(":")
        corners.setdefault(bench, []).append(corner)
    words = []
    for bench, names in corners.items():
        places = [f"at tt over {samples} fixed-seed mismatch samples (seeds 1 to {samples})"] if (bench, "tt") == MISMATCH and "tt" in names else []
        others = [name for name in names if (bench, name) != MISMATCH]
        places += [f"at {listed(others)}"] if others else []
        words.append(f"`{bench}` " + " and ".join(places))
    return listed(words)


def section():
    degrees = quadrature_deg()
    runs, failed = [], []
    for label, bench, corner, folder, log in planned():
        try:
            runs.append((label, bench, corner, figures(folder / "command.log")))
        except RecordError as error:
            runs.append((label, bench, corner, None))
            failed.append(f"- {label} (`{bench}`): " + (reason(folder, log) + f" ({error})" if log.is_file() else "not run"))
    done = [(label, bench, corner, run) for label, bench, corner, run in runs if run]

    commit = (RUNS / "commit").read_text().strip() if (RUNS / "commit").is_file() else "unknown"
    date = (RUNS / "date").read_text().strip() if (RUNS / "date").is_file() else "unknown"
    samples = int((RUNS / "samples").read_text()) if (RUNS / "samples").is_file() else 0
    kind = netlist()
    netlist_words = {"schematic": "the schematic of `bistune_diff`", "extracted": "the extracted core of `bistune_diff`"}.get(kind, "a netlist that the logs do not name")

    rows = []
    for label, bench, corner, run in runs:
        if run is None:
            rows.append([label, f"{degrees[bench]:+g}", "failed", "", "", "", "", ""])
            continue
        rows.append(
            [
                label,
                f"{degrees[bench]:+g}",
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
            "The search lands within two codes of the production pick p when the detector of `bistune_diff`"
            " (`spice/resonance_detector.spice`, `spice/lo_path.spice`) decides rightly at p - 2 (resonance above"
            " 2.44 GHz) and at p + 2 (below). Bench `decide` (`benches/decide.py`) takes p from the run's own Sdd11"
            " sweep of all 16 codes, then both decisions in one transient with the detector on, after a discarded"
            " start cycle. Benches `decide_plus2` and `decide_minus2` are the same with the radio's LO Q delayed by"
            " 2 degrees more and 2 degrees less than its quarter period. This section is typed out by"
            " `study/decide_record.py` from the runs of `make decide-record` (configuration `study/decide.toml`)"
            f" made at commit {commit} starting {date}: {what_ran(samples)}. Every figure is from {netlist_words}"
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
            ["run", "quadrature error (deg)", "p", "decisions right", "margin at p - 2 (mV)", "margin at p + 2 (mV)", "residual (codes)", "CPU (s)"],
            rows,
        ),
        "",
    ]

    misses = [
        f"- {label}, quadrature error {degrees[bench]:+g} degrees: {run['decisions_right']:.0f} of 2 decisions right at p = {run['code_sweep']:.0f},"
        f" margins {signed(run['margin_low_mv'])} and {signed(run['margin_high_mv'])} mV"
        for label, bench, _, run in done
        if run["decisions_right"] < 2
    ]
    if misses:
        text += ["Runs with a wrong decision:", "", *misses, ""]
    elif done:
        text += ["Every run that ended decided rightly at both codes.", ""]

    if samples:
        mismatch = [run for _, bench, corner, run in done if (bench, corner) == MISMATCH]
        low = [run["margin_low_mv"] for run in mismatch]
        high = [run["margin_high_mv"] for run in mismatch]
        per_code = [signal_per_code(a, b) for a, b in zip(low, high)]
        residual = [value for value in (residual_codes(a, b) for a, b in zip(low, high)) if value == value]
        both = sum(1 for run in mismatch if run["decisions_right"] == 2)
        negative = sum(1 for value in per_code if value < 0)
        words = (
            f"Of the {samples} mismatch samples at tt, {len(mismatch)} ended with their figures and {both} decided rightly at both codes."
            + (f" One code's signal is negative in {negative} of them." if negative else "")
            + (f" The residual is undefined in {len(mismatch) - len(residual)} of them and left out of its mean and sigma." if len(residual) < len(mismatch) else "")
            + " The detector's budget allows a residual sigma of a third of a code."
        )
        summary = table(
            ["figure over the samples", "mean", "sigma"],
            [
                ["margin at p - 2 (mV)", signed(mean(low)), number(sigma(low))],
                ["margin at p + 2 (mV)", signed(mean(high)), number(sigma(high))],
                ["one code's signal (mV)", signed(mean(per_code)), number(sigma(per_code))],
                ["residual (codes)", signed(mean(residual), 2), number(sigma(residual), 2)],
            ],
        )
        text += [paragraph(words), "", summary, ""]

    if done:
        idd = [run["idd_search_ma"] for _, _, _, run in done]
        cpu = [run["cpu_s"] for _, _, _, run in done]
        text += [
            paragraph(
                f"The detector drew {min(idd):.2f} to {max(idd):.2f} mA while deciding (idd_search_ma). CPU is that of a"
                f" run's ngspice processes on one thread, the sweep included: {min(cpu):.0f} to {max(cpu):.0f} s a run,"
                f" {sum(cpu) / 60:.0f} min in all."
            ),
            "",
        ]
    if failed:
        text += ["Runs that failed or were not run, with the reason their logs give:", "", *failed]
    else:
        text += ["Every run ended with all its figures."]
    text += ["", record.DECIDE_END]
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

"""Types the section "Whole searches" of doc/search_method.md from the runs in build/whole_search (make whole-search).

Only the lines between record.WHOLE_BEGIN and record.WHOLE_END are rewritten; the rest of the page stays as it is."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import OUT, ROOT, bench_figures, listed, paragraph, table  # noqa: E402

RUNS = ROOT / "build" / "whole_search"
BENCH = "search"
FIGURES = ("code_search", "code_sweep", "code_error", "sdd11_search_db", "cycles", "gain_db", "idd_ma", "cpu_s")
WHOLE_NUMBERS = ("code_search", "code_sweep", "code_error", "cycles")
CODES = range(16)

# the bars of the search's rows in signoff/bistune_diff.toml
CODE_ERROR_MAX = 2
SDD11_MAX_DB = -13
CYCLES_MAX = 128
GAIN_MIN_DB = 12


class RecordError(Exception):
    pass


def figures(path):
    """The search bench's printed figures from its log; a missing file, figure or number is an error."""
    values = bench_figures(path, FIGURES, RecordError)
    for name in WHOLE_NUMBERS:
        if not values[name].is_integer():
            raise RecordError(f"{name} = {values[name]:g} is not a whole number")
        values[name] = int(values[name])
    for name in ("code_search", "code_sweep"):
        if values[name] not in CODES:
            raise RecordError(f"{name} = {values[name]} is not a code from 0 to 15")
    if values["code_error"] != values["code_search"] - values["code_sweep"]:
        raise RecordError(f"code_error = {values['code_error']} is not code_search - code_sweep")
    return values


def misses(run):
    """Each bar the run misses, in words; empty for a run that meets them all."""
    words = []
    if abs(run["code_error"]) > CODE_ERROR_MAX:
        words.append(f"code error {run['code_error']:+d}")
    if run["sdd11_search_db"] > SDD11_MAX_DB:
        words.append(f"Sdd11 {run['sdd11_search_db']:.1f} dB")
    if run["cycles"] > CYCLES_MAX:
        words.append(f"{run['cycles']} cycles")
    if run["gain_db"] < GAIN_MIN_DB:
        words.append(f"gain {run['gain_db']:.1f} dB")
    return words


def verdict(run):
    return ", ".join(misses(run)) or "met"


def worst(runs, name):
    """(label, value) of the run furthest from its bar in the figure name: the largest code error either way,
    the highest Sdd11, the most cycles or the lowest gain."""
    key = {
        "code_error": lambda item: abs(item[1][name]),
        "sdd11_search_db": lambda item: item[1][name],
        "cycles": lambda item: item[1][name],
        "gain_db": lambda item: -item[1][name],
    }[name]
    label, run = max(runs, key=key)
    return label, run[name]


def planned(runs):
    """(label, folder of the bench's log, signoff log, whether that log is shared) for every run that make
    whole-search asked for."""
    samples = int((runs / "samples").read_text())
    crossings = (runs / "crossings").read_text().split()
    spec = runs / f"{BENCH}_tt" / "spec" / BENCH
    planned = [(f"tt, sample {n}", spec / f"tt_sample_{n}", runs / f"{BENCH}_tt.log", True) for n in range(1, samples + 1)]
    for corner in crossings:
        planned.append((corner, runs / f"{BENCH}_{corner}" / "spec" / BENCH / corner, runs / f"{BENCH}_{corner}.log", False))
    return planned


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if any(word in line.lower() for word in ("fail", "error", "timestep", "time-out", "timed out"))]


def reason(folder, log, shared, error):
    """What the logs say of a run that gave no usable figures."""
    if not log.is_file():
        return "not run"
    command = folder / "command.log"
    if command.is_file():
        lines = failure_lines(command.read_text())
        if lines:
            return lines[-1]
    # one signoff log serves every sample, so only its lines that name this sample's folder are taken
    lines = [line for line in failure_lines(log.read_text()) if not shared or f"/{folder.name}/" in line]
    if lines:
        return f"{lines[-1]} ({error})"
    status = log.with_suffix(".status")
    if status.is_file():
        return f"{error}, and signoff sim ended with status {status.read_text().strip()}"
    return f"{error}, and signoff sim left no exit status"




def cell(text):
    return text.replace("|", "\\|")


def what_ran(samples, crossings):
    places = [f"at tt over {samples} fixed-seed mismatch samples (seeds 1 to {samples})"] if samples else []
    places += [f"once at {listed(crossings)}"] if crossings else []
    return " and ".join(places) or "nowhere"


def section(runs):
    rows, done, failed = [], [], 0
    for label, folder, log, shared in planned(runs):
        try:
            run = figures(folder / "command.log")
        except RecordError as error:
            failed += 1
            rows.append([label, "failed", "", "", "", "", "", "", "", cell(reason(folder, log, shared, error))])
            continue
        done.append((label, run))
        rows.append(
            [
                label,
                run["code_search"],
                run["code_sweep"],
                f"{run['code_error']:+d}",
                f"{run['sdd11_search_db']:.1f}",
                run["cycles"],
                f"{run['gain_db']:.2f}",
                f"{run['idd_ma']:.2f}",
                f"{run['cpu_s']:.0f}",
                verdict(run),
            ]
        )

    commit = (runs / "commit").read_text().strip() if (runs / "commit").is_file() else "unknown"
    date = (runs / "date").read_text().strip() if (runs / "date").is_file() else "unknown"
    samples = int((runs / "samples").read_text())
    crossings = (runs / "crossings").read_text().split()
    netlist_words = {
        "schematic": "the schematic of `bistune_diff`, not the extracted core,",
        "extracted": "the extracted core of `bistune_diff`",
    }.get(record.netlist_kind(runs, "whole search record"), "a netlist that the logs do not name")

    text = [
        record.WHOLE_BEGIN,
        "",
        paragraph(
            "This section is typed out by `study/whole_search_record.py` from the runs of `make whole-search`"
            f" (bench `{BENCH}` of `study/decide.toml`) made at commit {commit} starting {date}:"
            f" {what_ran(samples, crossings)}. Every figure is from {netlist_words} on `benches/board_diff.spice`."
        ),
        "",
        paragraph(
            "The error is the code found less p, the production pick from the run's own Sdd11 sweep of all 16 codes."
            " Sdd11 is the worst over 2.40 to 2.48 GHz at the code found, the cycles are CLK rising edges from the"
            " release of RST_N to DONE, and the gain is that of the tone at 2.44 GHz after DONE. The verdict names"
            f" each miss: an error beyond {CODE_ERROR_MAX} codes either way, Sdd11 above {SDD11_MAX_DB} dB, more"
            f" than {CYCLES_MAX} cycles or a gain below {GAIN_MIN_DB} dB. CPU is that of the run's ngspice processes"
            " on one thread, the sweep included."
        ),
        "",
        table(
            ["run", "code found", "p", "error (codes)", "Sdd11 at the code found (dB)", "cycles to DONE", "gain (dB)", "IDD (mA)", "CPU (s)", "verdict"],
            rows,
        ),
        "",
    ]

    within = sum(1 for _, run in done if abs(run["code_error"]) <= CODE_ERROR_MAX)
    clean = sum(1 for _, run in done if not misses(run))
    count = (
        f"Of the {len(rows)} runs asked for, {len(done)} ended with their figures ({failed} did not), {within} landed"
        f" within {CODE_ERROR_MAX} codes of p and {clean} met every bar."
    )
    if done:
        error_label, error = worst(done, "code_error")
        sdd11_label, sdd11 = worst(done, "sdd11_search_db")
        cycles_label, cycles = worst(done, "cycles")
        gain_label, gain = worst(done, "gain_db")
        count += (
            f" The largest error is {error:+d} ({error_label}), the highest Sdd11 {sdd11:.1f} dB ({sdd11_label}),"
            f" the most cycles {cycles} ({cycles_label}) and the lowest gain {gain:.2f} dB ({gain_label})."
        )
    text += [paragraph(count), "", record.WHOLE_END]
    return "\n".join(text)


def write(runs, out):
    old = out.read_text()
    if record.WHOLE_BEGIN not in old or record.WHOLE_END not in old:
        sys.exit(f"whole search record: {os.path.relpath(out, ROOT)} has lost its markers of the whole searches")
    start = old.index(record.WHOLE_BEGIN)
    end = old.index(record.WHOLE_END) + len(record.WHOLE_END)
    out.write_text(old[:start] + section(runs) + old[end:])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs (default build/whole_search)")
    runs = parser.parse_args().runs.resolve()
    for name in ("samples", "crossings"):
        if not (runs / name).is_file():
            sys.exit(f"whole search record: no {name} in {runs}; run make whole-search")
    write(runs, OUT)
    print(f"wrote the whole searches into {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    main()

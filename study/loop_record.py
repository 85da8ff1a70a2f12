"""Types the section "The present loop" of doc/search_method.md from the runs in build/search_loop (make search-loop).

Only the lines between record.LOOP_BEGIN and record.LOOP_END are rewritten; the rest of the page stays as it is."""

import json
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402
from record import CORNERS, OUT, ROOT, plt, table  # noqa: E402

RUNS = ROOT / "build" / "search_loop"
PLOT = ROOT / "doc" / "search_loop.png"
SPAN = 2

# the first-cut loop, from the study's runs above
FIRST_CUT = {"lag": "98.0 to 100.3", "per_code": "1.6 to 2.3", "slope": "0.04 to 0.12", "balance": "1.5 codes below to 2.9 above"}


def result(corner):
    path = RUNS / f"loop_{corner}" / "spec" / "loop" / corner / "loop.json"
    return json.loads(path.read_text()) if path.is_file() else None


def reason(corner):
    """What the run's logs say of a failure, for a run that wrote no result."""
    for path in (RUNS / f"loop_{corner}" / "spec" / "loop" / corner / "command.log", RUNS / f"loop_{corner}.log"):
        if path.is_file():
            lines = [line.strip() for line in path.read_text().splitlines() if "fail" in line.lower() or "error" in line.lower()]
            if lines:
                return lines[-1]
    if not (RUNS / f"loop_{corner}.log").is_file():
        return "not run"
    return "no result, and no reason in its logs"


def signed(value, digits):
    return f"{value:+.{digits}f}"


def codes_of(run):
    return [int(code) for code in run["codes"]]


def decision(run, code):
    return run["decisions"].get(str(code))


def figures_row(corner, run):
    p = run["p"]
    phase = run["phase"][str(p)]
    outputs = []
    for code in codes_of(run):
        row = decision(run, code)
        outputs.append(f"{code}: " + (signed(row["difference_mv"], 3) if row else "failed"))
    balance = run["balance_codes"]
    if balance != balance:
        where = "none"
    else:
        where = signed(balance, 1) + (" (extrapolated)" if run["balance_kind"] == "extrapolated" else "")
    return [
        corner,
        p,
        f"{run['sdd11_db']:.1f}",
        f"{phase['gainp_mv']:.2f}",
        f"{phase['lagp_deg']:.1f}",
        f"{run['degrees_per_code']:.2f}",
        ", ".join(outputs),
        where,
        f"{lag_at_zero(run):.1f}",
    ]


def lag_at_zero(run):
    """The loop's lag where OUTA - OUTB crosses zero, from a straight line through the ac lags of the five codes."""
    codes = codes_of(run)
    lags = [run["phase"][str(code)]["lagp_deg"] for code in codes]
    if len(codes) < 2 or run["balance_codes"] != run["balance_codes"]:
        return float("nan")
    return float(np.polyval(np.polyfit(codes, lags, 1), run["p"] + run["balance_codes"]))


def slope(run):
    """Mean change of OUTA - OUTB a code over the codes decided."""
    decided = [code for code in codes_of(run) if decision(run, code)]
    if len(decided) < 2:
        return float("nan")
    return (decision(run, decided[-1])["difference_mv"] - decision(run, decided[0])["difference_mv"]) / (decided[-1] - decided[0])


def span(values, digits, unit=""):
    values = [value for value in values if value == value]
    if not values:
        return "unknown"
    return f"{min(values):.{digits}f} to {max(values):.{digits}f}{unit}"


def low_right(run):
    """The latch's decision at p - 2 (resonance above 2.44 GHz), or None where it was not taken."""
    row = decision(run, run["p"] - SPAN)
    return None if row is None else bool(row["above"])


def high_right(run):
    """The latch's decision at p + 2 (resonance below 2.44 GHz), or None where it was not taken."""
    row = decision(run, run["p"] + SPAN)
    return None if row is None else not row["above"]


def latch_disagrees(run):
    """Decisions whose latch output differs from the sign of OUTA - OUTB, as code: mV."""
    return [
        f"{code} ({row['difference_mv']:+.3f} mV, DEC {row['dec']})"
        for code, row in ((code, decision(run, code)) for code in codes_of(run))
        if row and row["dec"] != int(row["difference_mv"] > 0)
    ]


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def paragraph(text):
    return textwrap.fill(text, width=108)


def plot(runs, commit):
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, run in runs.items():
        decided = [code for code in codes_of(run) if decision(run, code)]
        axes.plot([code - run["p"] for code in decided], [decision(run, code)["difference_mv"] for code in decided], marker="o", label=corner)
    axes.axhline(0, color="black", linewidth=0.8)
    axes.axvline(0, color="gray", linestyle="--")
    axes.set_xlabel("trim code less the production code p")
    axes.set_ylabel("OUTA - OUTB (mV)")
    axes.set_title(f"LO detector on the present loop, schematic (make search-loop, {commit})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def section():
    runs, failed = {}, {}
    for corner in CORNERS:
        run = result(corner)
        if run is None:
            failed[corner] = reason(corner)
            continue
        runs[corner] = run
        for code, why in run["failed"].items():
            failed.setdefault(corner, "")
            failed[corner] += f"code {code}: {why} "

    commit = (RUNS / "commit").read_text().strip() if (RUNS / "commit").is_file() else "unknown"
    date = (RUNS / "date").read_text().strip() if (RUNS / "date").is_file() else "unknown"
    rows = [figures_row(corner, run) for corner, run in runs.items()] + [[corner, "not run" if failed[corner] == "not run" else "failed"] + [""] * 7 for corner in CORNERS if corner not in runs]
    cpu_rows = []
    for corner, run in runs.items():
        retried = sum(row.get("retried", 0) for row in run["decisions"].values())
        total = run["sweep_cpu_s"] + run["phase_cpu_s"] + run["decisions_cpu_s"]
        each = [f"{code}: {decision(run, code)['cpu_s']:.0f}" for code in codes_of(run) if decision(run, code)]
        cpu_rows.append([corner, f"{run['sweep_cpu_s']:.0f}", f"{run['phase_cpu_s']:.1f}", ", ".join(each), retried, f"{total:.0f}", f"{run['wall_s'] / 60:.1f}"])

    extrapolated = [corner for corner, run in runs.items() if run["balance_kind"] == "extrapolated"]
    low_wrong = [corner for corner, run in runs.items() if low_right(run) is False]
    high_wrong = [corner for corner, run in runs.items() if high_right(run) is False]
    both = [corner for corner, run in runs.items() if low_right(run) and high_right(run)]
    text = [
        record.LOOP_BEGIN,
        "",
        "## The present loop",
        "",
        paragraph(
            "The figures above are of the first-cut loop, whose production codes were 11, 12, 9 and 8 at the four"
            " locked corners. The core and board have since changed (7.6 fF trim units, Lg 12.45 nH, Ls 1.07 nH a"
            " side), and this section retakes the loop's phase and the detector's output on the present loop. It is"
            " typed out by `study/loop_record.py` from the runs of `make search-loop` (bench `loop` of"
            f" `study/search.toml`, `study/loop.py`) at the same eight corners, made at commit {commit} starting {date}."
            " Every figure is from the schematic of `bistune_diff` on `benches/board_diff.spice`, with"
            " `spice/detector_lo.spice` as the study left it (the 12 degree lag included). No mismatch sample was run."
        ),
        "",
        "Each run first takes the production pick p from the 4-port sweep of all 16 codes, as above. An ac run at",
        "2.44 GHz then drives SRCP through the detector's own 40 fF MIM (`cap_cmim`, 5.2 by 5.2 um) and SRCN",
        "through another in antiphase, with both 50 ohm source halves in place and silent and no other part of",
        "the detector present. The phase is that of v(xdut.gp) - v(srcp) against the drive, at codes p - 2 to",
        "p + 2, and the change a code is the mean over those four steps. Last, the detector's decision",
        "(`study/lo.py`, unchanged) is taken at the same five codes. The zero of OUTA - OUTB is interpolated",
        "between the two neighbouring codes whose outputs differ in sign, and it is extrapolated from a straight",
        "line through the five outputs where they keep one sign.",
        "",
        table(
            [
                "corner",
                "p",
                "Sdd11 in band at p (dB)",
                "vgs at p for 1 V of drive (mV)",
                "vgs lags the drive at p (deg)",
                "lag added a code (deg)",
                "OUTA - OUTB at p - 2 to p + 2 (code: mV)",
                "zero of OUTA - OUTB against p (codes)",
                "loop lag at that zero (deg)",
            ],
            rows,
        ),
        "",
        paragraph(
            f"At the production code the gate-source voltage lags the drive by {span([run['phase'][str(run['p'])]['lagp_deg'] for run in runs.values()], 1)}"
            f" degrees over these corners ({FIRST_CUT['lag']} on the first-cut loop), and each code adds"
            f" {span([run['degrees_per_code'] for run in runs.values()], 2)} degrees ({FIRST_CUT['per_code']} before). Around p the mixer's output"
            f" moves {span([slope(run) for run in runs.values()], 3)} mV a code ({FIRST_CUT['slope']} before), and its zero lies"
            f" {span([run['balance_codes'] for run in runs.values()], 1)} codes from p ({FIRST_CUT['balance']} the production code before)."
            + (f" At {listed(extrapolated)} OUTA - OUTB keeps one sign from p - 2 to p + 2, and the zero given is extrapolated." if extrapolated else "")
        ),
        "",
        paragraph(
            f"Read on the ac lags, the detector balances where the loop lags the drive by {span([lag_at_zero(run) for run in runs.values()], 1)}"
            " degrees. The ac run holds the injection alone, so this spread is the detector's own: its rc lag, the"
            " sense and mixer path, and what the ac run leaves out (the sense finger's load, the drive's harmonics)."
        ),
    ]
    edges = (
        "A search lands within two codes of p when the latch decides rightly at both p - 2 (resonance above"
        f" 2.44 GHz) and p + 2 (below). It does so at {len(both)} of the {len(runs)} corners run"
        + (f" ({listed(both)})." if both else ".")
    )
    if high_wrong:
        edges += f" At p + 2 it reads the resonance as above 2.44 GHz at {listed(high_wrong)}."
    if low_wrong:
        edges += f" At p - 2 it reads the resonance as below 2.44 GHz at {listed(low_wrong)}."
    disagreeing = [f"{corner} code {item}" for corner, run in runs.items() for item in latch_disagrees(run)]
    if disagreeing:
        edges += f" The latch's decision differs from the sign of OUTA - OUTB at {listed(disagreeing)}."
    text += ["", paragraph(edges)]
    text += [
        "",
        "![OUTA - OUTB against the code less p, present loop](search_loop.png)",
        "",
        "CPU time (s) of each run's ngspice processes on one thread, and the run's wall time. A retry is counted",
        "in its decision's CPU time, as above.",
        "",
        table(["corner", "sweep", "ac runs", "decisions (code: s)", "decisions retried", "CPU in all", "wall (min)"], cpu_rows),
        "",
    ]
    if failed:
        text += ["Runs that failed or were not run, with the reason their logs give:", ""]
        text += [f"- {corner}: {why.strip()}" for corner, why in failed.items()]
    else:
        text += ["Every corner's run ended with all its figures."]
    text += ["", record.LOOP_END]
    if runs:
        plot(runs, commit)
    return "\n".join(text)


def main():
    old = OUT.read_text()
    if record.LOOP_BEGIN in old and record.LOOP_END in old:
        start = old.index(record.LOOP_BEGIN)
        end = old.index(record.LOOP_END) + len(record.LOOP_END)
        new = old[:start] + section() + old[end:]
    else:
        anchor = old.index("\n## Normal operation\n")
        new = old[:anchor] + "\n" + section() + "\n" + old[anchor:]
    OUT.write_text(new)
    print(f"wrote the present loop into {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

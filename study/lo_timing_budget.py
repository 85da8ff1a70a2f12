"""The lo_timing runs of make lo-timing against the detector's timing budget.

Reads each run's command.log under the folder given (default build/lo_timing), prints the corners, the
known answer and the samples, and exits non-zero when a figure is missing or the budget is not met.
"""

import re
import statistics
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "x_ss_cold_bcs", "x_ff_hot_lv", "x_ss_hot_wcs", "x_ff_cold_bcs")
SAMPLE_BENCHES = ("lo_timing", "lo_timing_no_geometry")
SIGMA_PS = 0.3
SPREAD_PS = 0.6
KNOWN_PS = 1.00
KNOWN_TOLERANCE_PS = 0.05


def figures(log):
    text = log.read_text() if log.exists() else ""
    return {name: float(number) for name, number in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.MULTILINE)}


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/lo_timing")
    failures = []
    cpu = []

    print("| Corner | Error chop low (ps) | Error chop high (ps) | Timing error (ps) | CPU (s) |")
    print("|---|---|---|---|---|")
    corners = {}
    for corner in CORNERS:
        run = figures(folder / f"lo_timing_{corner}" / "spec" / "lo_timing" / corner / "command.log")
        if "timing_error_ps" not in run:
            failures.append(f"no timing error at {corner}")
            continue
        corners[corner] = run["timing_error_ps"]
        cpu.append(run["cpu_s"])
        print(f"| {corner} | {run['error_chop0_ps']:.3f} | {run['error_chop1_ps']:.3f} | {run['timing_error_ps']:.3f} | {run['cpu_s']:.0f} |")
    if corners:
        spread = max(corners.values()) - min(corners.values())
        print(f"\nspread over {len(corners)} corners: {spread:.3f} ps (at most {SPREAD_PS} ps)")
        if spread > SPREAD_PS:
            failures.append(f"spread over corners {spread:.3f} ps")

    known = figures(folder / "lo_timing_known_tt" / "spec" / "lo_timing_known" / "tt" / "command.log")
    if "known_answer_ps" in known:
        print(f"known answer at tt: {known['known_answer_ps']:.3f} ps ({KNOWN_PS:.2f} +- {KNOWN_TOLERANCE_PS} ps)")
        if abs(known["known_answer_ps"] - KNOWN_PS) > KNOWN_TOLERANCE_PS:
            failures.append(f"known answer {known['known_answer_ps']:.3f} ps")
    else:
        failures.append("no known answer")

    for bench in SAMPLE_BENCHES:
        runs = [figures(log) for log in sorted((folder / "samples" / "spec" / bench).glob("tt_sample_*/command.log"))]
        errors = [run["timing_error_ps"] for run in runs if "timing_error_ps" in run]
        cpu += [run["cpu_s"] for run in runs if "cpu_s" in run]
        if len(errors) < 2 or len(errors) != len(runs):
            failures.append(f"{bench}: {len(errors)} of {len(runs)} samples have a timing error")
            continue
        sigma = statistics.stdev(errors)
        print(f"{bench} over {len(errors)} samples at tt: mean {statistics.mean(errors):.3f} ps, sigma {sigma:.3f} ps")
        if bench == "lo_timing" and sigma > SIGMA_PS:
            failures.append(f"sigma over samples {sigma:.3f} ps")
    if cpu:
        print(f"CPU a run: {statistics.mean(cpu):.0f} s (largest {max(cpu):.0f} s)")

    for failure in failures:
        print(f"budget not met: {failure}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()

"""Types out doc/search_method.md from the study's runs in build/search (make search-study)."""

import json
import math
import re
import statistics
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "search"
TEMPLATE = ROOT / "study" / "search_method.md.in"
OUT = ROOT / "doc" / "search_method.md"
PLOT = ROOT / "doc" / "search_lo_tt.png"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "x_ss_cold_bcs", "x_ff_hot_lv", "x_ss_hot_wcs", "x_ff_cold_bcs")
DECISIONS_PER_SEARCH = 4

# study/loop_record.py, study/decide_record.py, study/spread_record.py and study/whole_search_record.py own the
# lines between these markers, so this script carries them over unchanged
LOOP_BEGIN = "<!-- the present loop: typed out by study/loop_record.py -->"
LOOP_END = "<!-- end of the present loop -->"
DECIDE_BEGIN = "<!-- decisions of the resonance detector: typed out by study/decide_record.py -->"
DECIDE_END = "<!-- end of the decisions of the resonance detector -->"
SPREAD_BEGIN = "<!-- the first form's spread by part: typed out by study/spread_record.py -->"
SPREAD_END = "<!-- end of the first form's spread by part -->"
WHOLE_BEGIN = "<!-- whole searches: typed out by study/whole_search_record.py -->"
WHOLE_END = "<!-- end of the whole searches -->"
CARRIED = ((LOOP_BEGIN, LOOP_END), (DECIDE_BEGIN, DECIDE_END), (SPREAD_BEGIN, SPREAD_END), (WHOLE_BEGIN, WHOLE_END))


def bench_figures(path, names, error):
    """The named figures that a bench printed in its log at path, as floats; a missing file, figure or
    number, or one that is not finite, raises error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {path.name}")
    text = path.read_text()
    if not text.strip():
        raise error("the bench printed nothing")
    printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE))
    values = {}
    for name in names:
        if name not in printed:
            raise error(f"{name} not printed")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise error(f"{name} = {printed[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise error(f"{name} = {printed[name]} is not finite")
    return values


def netlist_kind(runs, name):
    """schematic or extracted, from the verdict line of every signoff log in runs; name is the record's, for the error."""
    kinds = set()
    for log in Path(runs).glob("*.log"):
        for line in log.read_text().splitlines():
            if line.startswith("Not a sign-off."):
                kinds.add("schematic" if "Schematic of" in line else "extracted")
    if len(kinds) > 1:
        raise SystemExit(f"{name}: the runs mix the schematic and the extracted core")
    return kinds.pop() if kinds else "unknown"


def signed(value, digits=3):
    return "n/a" if value is None or value != value else f"{value:+.{digits}f}"


def number(value, digits=3):
    return "n/a" if value is None or value != value else f"{value:.{digits}f}"


def paragraph(text):
    return textwrap.fill(text, width=108, break_on_hyphens=False)


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def folder(bench, corner, name=None):
    return RUNS / f"{name or bench}_{corner}" / "spec" / bench / corner


def read_json(bench, corner, file, name=None):
    path = folder(bench, corner, name) / file
    return json.loads(path.read_text()) if path.is_file() else None


def printed(bench, corner, name=None):
    path = folder(bench, corner, name) / "command.log"
    if not path.is_file():
        return {}
    return {key: value for key, value in re.findall(r"^(\w+) = (\S+)\s*$", path.read_text(), re.MULTILINE)}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def sweep_table():
    rows = []
    for corner in CORNERS:
        sweep = read_json("sweep", corner, "sweep.json")
        if sweep is None:
            rows.append([corner, "not run", "", ""])
            continue
        per_code = sweep["per_code"]
        code = sweep["code"]
        zero = [c for c in range(15) if per_code[str(c)]["series_resonance_ghz"] >= 2.44 > per_code[str(c + 1)]["series_resonance_ghz"]]
        rows.append([corner, code, f"{per_code[str(code)]['sdd11_band_max_db']:.1f}", f"{zero[0]} to {zero[0] + 1}" if zero else "none"])
    return table(["corner", "production code", "Sdd11 in band (dB)", "reactance zero at 2.44 GHz between codes"], rows)


def step_range():
    """Range of the reactance zero's step a code, within two codes of each corner's production code."""
    steps = []
    for corner in CORNERS:
        sweep = read_json("sweep", corner, "sweep.json")
        if sweep is None:
            continue
        zero = [sweep["per_code"][str(c)]["series_resonance_ghz"] * 1e3 for c in range(16)]
        code = sweep["code"]
        steps += [zero[c] - zero[c + 1] for c in range(max(code - 2, 0), min(code + 2, 15)) if zero[c] == zero[c] and zero[c + 1] == zero[c + 1]]
    return f"{min(steps):.0f} to {max(steps):.0f}" if steps else "unknown"


def lo_rows():
    rows, cpu = [], {}
    for corner in CORNERS:
        sweep = read_json("sweep", corner, "sweep.json")
        result = read_json("lo_search", corner, "lo.json")
        if result is None or sweep is None:
            rows.append([corner, "not run"] + [""] * 6)
            continue
        code = result["code"]
        decisions = result["decisions"]
        visited = ", ".join(
            f"{c}: {'above' if d['above'] else 'below'} ({d['difference_mv']:+.3f} mV)" for c, d in sorted(decisions.items(), key=lambda item: int(item[0]))
        )
        sdd11 = sweep["per_code"][str(code)]["sdd11_band_max_db"]
        settle = max(d["settle_ns"] for d in decisions.values())
        cpu[corner] = [d["cpu_s"] for d in decisions.values()]
        retried = sum(d.get("retried", 0) for d in decisions.values())
        rows.append(
            [corner, code, sweep["code"], f"{code - sweep['code']:+d}", f"{sdd11:.1f}", visited, f"{settle:.1f}", f"{statistics.mean(cpu[corner]):.0f}" + (f" ({retried} retries)" if retried else "")]
        )
    return rows, cpu


def codes_table(name, title):
    result = read_json("lo_codes", "tt", "lo.json", name)
    if result is None:
        return f"({title}: not run)"
    rows = [
        [c, f"{d['difference_mv']:+.3f}", d["dec"], f"{d['settle_ns']:.1f}", f"{d['cpu_s']:.0f}"]
        for c, d in sorted(result["decisions"].items(), key=lambda item: int(item[0]))
    ]
    return table(["code", "OUTA - OUTB (mV)", "DEC", "sign settled after (ns)", "CPU (s)"], rows)


def load_table():
    load = read_json("load", "tt", "load.json")
    if load is None:
        return "(load: not run)", {}
    figures = load["figures"]
    core = figures["core"]
    rows = []
    for name, label in (("lo_off", "LO detector, off"), ("osc_off", "oscillation detector, off")):
        row = figures[name]
        rows.append(
            [
                label,
                f"{row['c_xdut.gp_ff'] - core['c_xdut.gp_ff']:+.2f}",
                f"{row['c_xdut.gn_ff'] - core['c_xdut.gn_ff']:+.2f}",
                f"{row['c_srcp_ff'] - core['c_srcp_ff']:+.1f}",
                f"{row['nf_db']:.3f}",
                f"{row['nf_db'] - core['nf_db']:+.3f}",
            ]
        )
    return (
        table(["detector", "added at GP (fF)", "added at GN (fF)", "added at SRCP (fF)", "NF (dB)", "NF added (dB)"], rows)
        + f"\n\nThe core alone reads NF {core['nf_db']:.3f} dB and {core['idd_ma']:.2f} mA from the supply at code {load['code']}.",
        core,
    )


def osc_table():
    rows = []
    for corner in CORNERS:
        values = printed("osc_loop", corner)
        if not values:
            rows.append([corner, "not run", "", "", ""])
            continue
        rows.append([corner, values.get("code08_zero_ghz"), values.get("code08_loop_ohm"), values.get("code12_zero_ghz"), values.get("code12_loop_ohm")])
    return table(["corner", "code 8: reactance zero (GHz)", "code 8: loop resistance (ohm)", "code 12: reactance zero (GHz)", "code 12: loop resistance (ohm)"], rows)


def plot():
    """OUTA - OUTB against the code at tt, for the detector and its first cut, with the production code."""
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, label in (("lo_codes", "LO detector"), ("lo_codes_unturned", "first cut, no lag")):
        result = read_json("lo_codes", "tt", "lo.json", name)
        if result:
            codes = sorted(int(code) for code in result["decisions"])
            axes.plot(codes, [result["decisions"][str(code)]["difference_mv"] for code in codes], marker="o", label=label)
    sweep = read_json("sweep", "tt", "sweep.json")
    if sweep:
        axes.axvline(sweep["code"], color="gray", linestyle="--", label="production code")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("OUTA - OUTB (mV)")
    axes.set_title("LO detector at tt, schematic (make search-study)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def carry_sections(text, old):
    """The template's empty marked sections replaced by those already in the old record, where it has them."""
    for begin, end in CARRIED:
        if begin not in old or end not in old:
            continue
        section = old[old.index(begin) : old.index(end)]
        text = text[: text.index(begin)] + section + text[text.index(end) :]
    return text


def main():
    lo, cpu = lo_rows()
    load, core = load_table()
    wait = printed("wait", "tt")
    start = read_json("osc_start", "tt", "osc.json")
    wait_cpu = float(wait["cpu_s"]) if wait else float("nan")
    estimate = [
        [corner, f"{statistics.mean(cpu[corner]):.0f}", f"{wait_cpu:.0f}", f"{(wait_cpu + DECISIONS_PER_SEARCH * statistics.mean(cpu[corner])) / 60:.1f}"]
        for corner in CORNERS
        if corner in cpu
    ]
    idd = [d["idd_ma"] for corner in CORNERS for d in (read_json("lo_search", corner, "lo.json") or {"decisions": {}})["decisions"].values()]
    start_row = "not run"
    if start:
        decision = start["decisions"]["11"]
        start_row = f"peak differential gate voltage {decision['peak_v'] * 1e6:.0f} uV after {decision['rf_ns']:.0f} ns, {decision['cpu_s']:.0f} s of CPU"
    fields = {
        "commit": (RUNS / "commit").read_text().strip() if (RUNS / "commit").is_file() else "unknown",
        "date": (RUNS / "date").read_text().strip() if (RUNS / "date").is_file() else "unknown",
        "sweep_table": sweep_table(),
        "step_range": step_range(),
        "lo_table": table(["corner", "LO code", "production code", "error", "Sdd11 at LO code (dB)", "codes visited", "sign settled after (ns)", "CPU a decision (s)"], lo),
        "lo_codes_table": codes_table("lo_codes", "every code at tt"),
        "lo_first_table": codes_table("lo_codes_unturned", "first cut at tt"),
        "load_table": load,
        "idd_search": f"{max(idd) - core.get('idd_ma', float('nan')):.2f}" if idd and core else "unknown",
        "estimate_table": table(["corner", "CPU a decision (s)", "CPU of the wait (s)", "CPU of a whole search (min)"], estimate),
        "wait_gate": wait.get("gate_v", "unknown"),
        "osc_table": osc_table(),
        "osc_start": start_row,
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    OUT.write_text(carry_sections(text, OUT.read_text() if OUT.is_file() else ""))
    plot()
    print(f"wrote {OUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

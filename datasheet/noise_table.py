"""Types out doc/noise_contributors.md from the runs of `make noise-table`.

Each corner's run of the noise bench (datasheet/bistune.toml, the extracted core) leaves contributors.txt
and figures.txt in build/noise/CORNER/spec/noise/CORNER/. Both are checked against each other and against
the groups of model/noise.py before anything is written.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

RUNS = Path("build/noise")
OUTPUT = Path("doc/noise_contributors.md")
CORNERS = ("tt", "ss_hot")
SHUNT_NAMES = {"rb": "Rb", "holds": "the bank's holds (PMOS)", "gate_resistors": "the bank's rhigh gate resistors"}
FIGURES = ("code", "noise_factor", "nf_db", "nf_inoise_db", "source_kelvin", "groups_over_total", "rb_kohm")
# printed to 4 decimals (shares) and 5 (parts), so sums may miss by the rounding of 18 rows
SHARE_ROUNDING = 18 * 5e-5
PART_ROUNDING = 18 * 5e-6


class RunError(RuntimeError):
    """A run folder or file that is missing, unreadable or disagrees with itself."""


def run_folder(corner):
    return RUNS / corner / "spec" / "noise" / corner


def read_text(path):
    if not path.is_file():
        raise RunError(f"{path}: no such file; run make noise-table")
    return path.read_text()


def contributors(corner):
    path = run_folder(corner) / "contributors.txt"
    rows = {}
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[3] not in ("yes", "no", "partly"):
            raise RunError(f"{path}: not a line of five fields: {line!r}")
        rows[fields[0]] = (float(fields[1]), float(fields[2]), fields[3], fields[4])
    if list(rows) != list(noise.GROUP_KEYS):
        raise RunError(f"{path}: groups {list(rows)}, expected {list(noise.GROUP_KEYS)}")
    return rows


def figures(corner):
    path = run_folder(corner) / "figures.txt"
    found = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise RunError(f"{path}: no figures {missing}")
    return found


def check(corner, rows, figure):
    shares = sum(row[0] for row in rows.values())
    if abs(shares - 100) > SHARE_ROUNDING:
        raise RunError(f"{corner}: the shares add up to {shares:.4f} %")
    rest = sum(row[1] for key, row in rows.items() if key != "source")
    if abs(rest - (figure["noise_factor"] - 1)) > PART_ROUNDING + 5e-6:
        raise RunError(f"{corner}: the parts add up to {rest:.5f}, F - 1 is {figure['noise_factor'] - 1:.5f}")
    if abs(10 * math.log10(figure["noise_factor"]) - figure["nf_db"]) > 1e-4:
        raise RunError(f"{corner}: nf_db {figure['nf_db']} is not 10 log F with F = {figure['noise_factor']}")
    if abs(figure["groups_over_total"] - 1) > noise.AGREEMENT:
        raise RunError(f"{corner}: the groups are {figure['groups_over_total']} of ngspice's total")
    for key, row in rows.items():
        if abs(row[0] - figure.get(f"{key}_pct", math.nan)) > 1e-4:
            raise RunError(f"{corner}: {key} is {row[0]} % in contributors.txt but not in figures.txt")


def gate_cell(side, role):
    return side if side != "yes" or role == "-" else f"yes, {role}"


def write():
    date = read_text(RUNS / "date").strip()
    commit = read_text(RUNS / "commit").strip()
    if not date or not commit:
        raise RunError(f"{RUNS}/date or {RUNS}/commit is empty")
    data = {corner: (contributors(corner), figures(corner)) for corner in CORNERS}
    for corner, (rows, figure) in data.items():
        check(corner, rows, figure)
    sides = {corner: tuple((key, row[2], row[3]) for key, row in rows.items()) for corner, (rows, _) in data.items()}
    if len(set(sides.values())) != 1:
        raise RunError("the corners disagree on which groups sit at the gate")

    tt_rows, tt = data["tt"]
    shunts = [group.key for group in noise.GROUPS if group.role == "shunt"]
    largest = {corner: noise.largest_gate_shunt([noise.Row(key, row[0], row[1]) for key, row in rows.items()]) for corner, (rows, _) in data.items()}
    if len(set(largest.values())) != 1:
        raise RunError(f"the largest gate shunt beyond Rb differs between corners: {largest}")
    leader = largest["tt"]
    labels = {group.key: group.label for group in noise.GROUPS}
    if set(SHUNT_NAMES) != set(shunts):
        raise RunError(f"shunt groups {shunts} are not those named here, {sorted(SHUNT_NAMES)}")
    runs = ", ".join(f"`{run_folder(corner)}`" for corner in CORNERS)

    lines = [
        "# Noise contributors",
        "",
        f"This page was typed out by `datasheet/noise_table.py` from the runs {runs} of `make noise-table` "
        f"(configuration `datasheet/bistune.toml`, bench `noise`) of commit {commit}, {date}, and every figure "
        "in it is from the extracted core at its picked trim code, at 2.44 GHz.",
        "",
        "| Group | At the gate | " + " | ".join(f"{corner}: share (part of F - 1)" for corner in CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for key in noise.GROUP_KEYS:
        side, role = tt_rows[key][2], tt_rows[key][3]
        cells = [f"{rows[key][0]:.2f} % ({rows[key][1]:.4f})" for rows, _ in data.values()]
        lines.append(f"| {labels[key]} | {gate_cell(side, role)} | " + " | ".join(cells) + " |")
    lines.append("| Picked code | | " + " | ".join(f"{figure['code']:.0f}" for _, figure in data.values()) + " |")
    lines.append("| F (NF) | | " + " | ".join(f"{figure['noise_factor']:.3f} ({figure['nf_db']:.2f} dB)" for _, figure in data.values()) + " |")
    lines.append(
        "| Shunt at G for the same noise: Rb, holds, rhigh (uS) | | "
        + " | ".join(", ".join(f"{figure[f'{key}_shunt_us']:.1f}" for key in shunts) for _, figure in data.values())
        + " |"
    )
    lines += [
        "",
        f"Beyond Rb, the largest shunt at the gate is {SHUNT_NAMES[leader]}, at both corners. "
        f"At tt they make {tt_rows[leader][0] / tt_rows['rb'][0]:.1f} times the noise of Rb "
        f"({tt['rb_kohm']:.1f} kohm), as much as a shunt of {tt[f'{leader}_shunt_us']:.1f} uS at G would, and the three shunt "
        f"groups together make the noise of {sum(tt[f'{key}_shunt_us'] for key in shunts):.0f} uS at G. The remaining "
        "gate-side groups are M1's own parts and the switches of the units that are on, which lie in series in the "
        "gate-source branch, not across it.",
        "",
        "A group is at the gate when its devices have a terminal on G or on a trim unit's inner node (its switch node "
        "or its switch gate). The kit's sg13_lv_nmos with rfmode=1 is one PSP instance whose noise ngspice prints by "
        "generator, and M1 is split by those names: idid, ididedge, igig and flicker make its channel row, rgate its "
        "gate resistance, and rbulk, rwell, rjuns, rjund, ibs, ibd, igs and igd its substrate row.",
        "",
        f"The source resistor made its noise at {tt['source_kelvin']:.1f} K (the bench's own check), and F is the total "
        "over the source's part. Referred to 4 k T0 Rs through inoise_spectrum, as the rf bench reads it, the same runs give "
        + " and ".join(f"{figure['nf_inoise_db']:.2f} dB at {corner}" for corner, (_, figure) in data.items())
        + ".",
        "",
    ]
    OUTPUT.write_text("\n".join(lines))
    print(f"wrote {OUTPUT}")


def main():
    try:
        write()
    except (RunError, OSError, ValueError) as error:
        print(f"noise table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

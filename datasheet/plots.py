"""Types out the datasheet's curves (doc/*.png) and doc/datasheet_curves.md from the runs of `make datasheet`.

Each corner's run of the curves bench (datasheet/bistune.toml, the extracted core) leaves its files in
build/datasheet/CORNER/spec/curves/CORNER/ and its printed output in build/datasheet/CORNER.log. Every
figure is recomputed here from the run's Touchstone and text files with the project's model, and checked
against what the bench printed; a missing, unreadable or disagreeing file stops the script before any
plot is written.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import rf, trim  # noqa: E402
from model.corners import CORNERS, CornerError, worst_corner  # noqa: E402

RUNS = Path("build/datasheet")
DOCS = Path("doc")
MID_CODE = 8
MU_CODES = (0, 8, 15)
SPOT_HZ = 2.44e9
MU_BAND = (0.1e9, 10e9)
S11_LIMIT_DB = -10.0
SIZE = (6, 4)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ss_cold": "tab:purple"}
CODE_STYLES = {0: ":", 8: "--", 15: "-"}
# what the bench prints, and how far a recomputed figure may lie from its printed (rounded) value
PRINTED = {
    "code": 0,
    "s11_band_max_db": 6e-4,
    "s11_mid_band_max_db": 6e-4,
    "gain_db": 6e-4,
    "nf_db": 6e-4,
    "mu_min": 6e-5,
    "mu_min_code": 0,
    "mu_min_ghz": 6e-5,
    "code8_minimum_mhz": 6e-4,
}


class RunError(RuntimeError):
    """A run folder or file that is missing, unreadable or disagrees with its printed figures."""


def run_folder(corner):
    return RUNS / corner / "spec" / "curves" / corner


def read_text(path):
    if not path.is_file():
        raise RunError(f"{path}: no such file; run make datasheet")
    try:
        return path.read_text()
    except OSError as error:
        raise RunError(f"{path}: unreadable ({error})") from None


def printed_figures(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = sorted(set(PRINTED) - set(figures))
    if missing:
        raise RunError(f"{path}: no figures {missing}")
    return figures


def gain_nf(path):
    read_text(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: unreadable ({error})") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 3 or not np.all(np.isfinite(data)):
        raise RunError(f"{path}: expected finite rows of freq_hz gain_db nf_db, got shape {data.shape}")
    return data


def at_spot(table, path):
    k = int(np.argmin(np.abs(table[:, 0] - SPOT_HZ)))
    if abs(table[k, 0] - SPOT_HZ) > 1.0:
        raise RunError(f"{path}: {SPOT_HZ:g} Hz is not on the sweep grid")
    return float(table[k, 1]), float(table[k, 2])


def load_corner(corner):
    """All that one corner's run left, recomputed with the model and checked against its printed figures."""
    log = read_text(RUNS / f"{corner}.log")
    # signoff ends a run on the drawn core's extracted netlist with "Configured netlists"
    if "Configured netlists" not in log or "Schematic of" in log:
        raise RunError(f"{RUNS / corner}.log: not a run on the extracted core")
    folder = run_folder(corner)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder; run make datasheet")
    printed = printed_figures(folder / "figures.txt")
    sweeps = {code: trim.load(folder / f"code{code:02d}.s2p") for code in trim.CODES}
    code, worst_db = trim.pick_code(sweeps)
    mid_db = trim.band_worst_db(sweeps[MID_CODE])
    wide = {}
    for c in trim.CODES:
        network = trim.load(folder / f"wide{c:02d}.s2p")
        network.name = str(folder / f"wide{c:02d}.s2p")
        wide[c] = trim.s11_minimum_hz(network)
    curves = {c: gain_nf(folder / f"gain_nf_code{c:02d}.txt") for c in sorted({code, MID_CODE})}
    gain_db, nf_db = at_spot(curves[code], folder / f"gain_nf_code{code:02d}.txt")
    mu = {}
    for c in MU_CODES:
        network = trim.load(folder / f"stab{c:02d}.s2p", *MU_BAND)
        mu[c] = (network.f, rf.mu(network), rf.mu_min_at(network, f_low=MU_BAND[0], f_high=MU_BAND[1]))
    mu_code = min(mu, key=lambda c: mu[c][2][0])
    mu_min, mu_hz = mu[mu_code][2]
    figures = {
        "code": code,
        "s11_band_max_db": worst_db,
        "s11_mid_band_max_db": mid_db,
        "gain_db": gain_db,
        "nf_db": nf_db,
        "mu_min": mu_min,
        "mu_min_code": mu_code,
        "mu_min_ghz": mu_hz / 1e9,
        "code8_minimum_mhz": wide[MID_CODE] / 1e6,
    }
    for name, tolerance in PRINTED.items():
        if not math.isfinite(figures[name]) or abs(figures[name] - printed[name]) > tolerance:
            raise RunError(f"{folder}: {name} recomputed as {figures[name]}, printed as {printed[name]}")
    return {"folder": folder, "figures": figures, "sweeps": sweeps, "wide": wide, "curves": curves, "mu": mu}


def provenance():
    date = read_text(RUNS / "date").strip()
    commit = read_text(RUNS / "commit").strip()
    if not date or not commit:
        raise RunError(f"{RUNS}/date or {RUNS}/commit is empty")
    return date, commit


def caption(fig, date, commit):
    fig.text(0.01, 0.01, f"extracted core; datasheet/bistune.toml bench curves, {RUNS}/CORNER, commit {commit}, {date}",
             fontsize=6, color="0.35")


def band(ax):
    ax.axvspan(trim.F_LOW / 1e9, trim.F_HIGH / 1e9, color="0.9", zorder=0)


def s11_plot(data, date, commit):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    band(ax)
    for corner in CORNERS:
        code = data[corner]["figures"]["code"]
        # untrimmed (code 8) dashed, then the picked code solid; a corner that picks code 8 has the solid line only
        lines = [(code, "-")] if code == MID_CODE else [(MID_CODE, "--"), (code, "-")]
        for c, style in lines:
            network = data[corner]["sweeps"][c]
            label = f"{corner}, code {c}" + (" (picked)" if c == code else "")
            ax.plot(network.f / 1e9, 20 * np.log10(np.abs(trim.s11(network))), style, color=COLOURS[corner], lw=1.2,
                    label=label)
    ax.axhline(S11_LIMIT_DB, color="k", lw=0.8)
    ax.set_ylim(top=max(ax.get_ylim()[1], S11_LIMIT_DB + 2))
    ax.text(2.305, S11_LIMIT_DB + 0.3, "limit -10 dB", fontsize=7)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_xlim(2.30, 2.60)
    ax.set_title("S11 at the source side of Lg, extracted core: code 8 dashed, picked code solid\n"
                 "corners tt, ss_hot, ff_cold, ss_cold; band 2.40 to 2.48 GHz shaded", fontsize=8)
    ax.legend(fontsize=6, ncol=2, loc="lower right")
    ax.grid(alpha=0.3)
    caption(fig, date, commit)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOCS / "s11.png")
    plt.close(fig)


def nf_gain_plot(data, date, commit):
    worst = worst_corner({corner: data[corner]["figures"]["nf_db"] for corner in CORNERS}, "higher")
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    fig, (gain_ax, nf_ax) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for ax in (gain_ax, nf_ax):
        band(ax)
        ax.grid(alpha=0.3)
    for corner in shown:
        code = data[corner]["figures"]["code"]
        for c in sorted(data[corner]["curves"], key=lambda c: c != code):
            table = data[corner]["curves"][c]
            style = "-" if c == code else "--"
            label = f"{corner}, code {c}" + (" (picked)" if c == code else "")
            gain_ax.plot(table[:, 0] / 1e9, table[:, 1], style, color=COLOURS[corner], lw=1.2, label=label)
            nf_ax.plot(table[:, 0] / 1e9, table[:, 2], style, color=COLOURS[corner], lw=1.2, label=label)
    gain_ax.set_ylabel("gain (dB)")
    nf_ax.set_ylabel("NF (dB)")
    nf_ax.set_xlabel("frequency (GHz)")
    nf_ax.set_xlim(2.30, 2.60)
    gain_ax.legend(fontsize=6, loc="upper right")
    which = "tt" if worst == "tt" else f"tt and {worst} (highest NF at 2.44 GHz)"
    gain_ax.set_title(f"Gain to the mixer input and NF, extracted core, {which}\n"
                      "picked code solid, code 8 dashed; band shaded", fontsize=8)
    caption(fig, date, commit)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOCS / "nf_gain.png")
    plt.close(fig)
    return worst


def mu_plot(data, date, commit):
    worst = worst_corner({corner: data[corner]["figures"]["mu_min"] for corner in CORNERS}, "lower")
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in shown:
        for c in MU_CODES:
            f, mu, _ = data[corner]["mu"][c]
            ax.semilogx(f / 1e9, mu, CODE_STYLES[c], color=COLOURS[corner], lw=1.2, label=f"{corner}, code {c}")
        figures = data[corner]["figures"]
        ax.plot(figures["mu_min_ghz"], figures["mu_min"], "o", color=COLOURS[corner], ms=4)
        ax.annotate(f"{corner}: {figures['mu_min']:.3f} at {figures['mu_min_ghz']:.2f} GHz, code {figures['mu_min_code']}",
                    (figures["mu_min_ghz"], figures["mu_min"]), xytext=(0.56, 0.2 - 0.07 * shown.index(corner)),
                    textcoords="axes fraction", fontsize=7, color=COLOURS[corner],
                    arrowprops={"arrowstyle": "-", "color": COLOURS[corner], "lw": 0.6})
    ax.axhline(1.0, color="k", lw=0.8)
    ax.text(0.11, 1.02, "limit 1", fontsize=7)
    ax.set_xlim(MU_BAND[0] / 1e9, MU_BAND[1] / 1e9)
    ax.set_ylim(bottom=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("mu")
    which = "tt" if worst == "tt" else f"tt and {worst} (lowest mu)"
    ax.set_title(f"Stability factor mu, extracted core, {which}\ncodes 0 dotted, 8 dashed, 15 solid", fontsize=8)
    ax.legend(fontsize=6, loc="upper right", ncol=2)
    ax.grid(alpha=0.3, which="both")
    caption(fig, date, commit)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOCS / "mu.png")
    plt.close(fig)
    return worst


def trim_plot(data, date, commit):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.axhspan(trim.F_LOW / 1e9, trim.F_HIGH / 1e9, color="0.9", zorder=0)
    for corner in CORNERS:
        minima = np.array([data[corner]["wide"][c] for c in trim.CODES]) / 1e9
        code = data[corner]["figures"]["code"]
        ax.step(trim.CODES, minima, where="mid", color=COLOURS[corner], lw=1.2, label=f"{corner} (picks {code})")
        ax.plot(code, minima[code], "o", color=COLOURS[corner], ms=4)
    ax.set_xticks(trim.CODES)
    ax.set_xlabel("trim code (T3..T0)")
    ax.set_ylabel("frequency of the S11 minimum (GHz)")
    ax.set_title("Trim staircase, extracted core, corners tt, ss_hot, ff_cold, ss_cold\n"
                 "band 2.40 to 2.48 GHz shaded; dots at the picked codes", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    caption(fig, date, commit)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOCS / "trim.png")
    plt.close(fig)


def shown(worst, why):
    return f"tt, which has {why}" if worst == "tt" else f"tt and {worst}, which has {why}"


def table(data, date, commit, nf_worst, mu_worst):
    folders = ", ".join(f"`{run_folder(corner)}`" for corner in CORNERS)
    lines = [
        f"Generated by `datasheet/plots.py` from the run folders {folders} (`make datasheet`, configuration "
        f"`datasheet/bistune.toml`, bench `curves`, extracted core) of commit {commit}, {date}; do not edit by hand.",
        "",
        "| corner | picked code | S11 worst in band, code 8 (dB) | S11 worst in band, picked code (dB) "
        "| gain at 2.44 GHz (dB) | NF at 2.44 GHz (dB) | mu_min, codes 0/8/15 | code | at (GHz) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f = data[corner]["figures"]
        lines.append(
            f"| {corner} | {f['code']} | {f['s11_mid_band_max_db']:.2f} | {f['s11_band_max_db']:.2f} | {f['gain_db']:.2f} "
            f"| {f['nf_db']:.2f} | {f['mu_min']:.3f} | {f['mu_min_code']} | {f['mu_min_ghz']:.3f} |"
        )
    lines += [
        "",
        "Gain and NF at the picked code. The curves: `doc/s11.png` (every corner), "
        f"`doc/nf_gain.png` ({shown(nf_worst, 'the highest NF')}), `doc/mu.png` ({shown(mu_worst, 'the lowest mu')}), "
        "`doc/trim.png` (every corner).",
        "",
    ]
    (DOCS / "datasheet_curves.md").write_text("\n".join(lines))


def main():
    date, commit = provenance()
    data = {corner: load_corner(corner) for corner in CORNERS}
    DOCS.mkdir(exist_ok=True)
    s11_plot(data, date, commit)
    nf_worst = nf_gain_plot(data, date, commit)
    mu_worst = mu_plot(data, date, commit)
    trim_plot(data, date, commit)
    table(data, date, commit, nf_worst, mu_worst)
    for corner in CORNERS:
        f = data[corner]["figures"]
        print(f"{corner}: " + ", ".join(f"{name} = {f[name]:.4g}" for name in PRINTED))


if __name__ == "__main__":
    try:
        main()
    except (RunError, trim.SweepError, rf.MeasurementError, CornerError, OSError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)

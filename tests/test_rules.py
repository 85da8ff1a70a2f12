"""layout/rules.py on small known-answer layouts: each rule at its limit and 10 nm inside it."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from layout.rules import KIT_TECH, main
from tests.cases import rule_cases as cases

KIT_MAP = KIT_TECH / "sg13g2.map"


def check(capsys, gds, *extra):
    code = main([str(gds), *extra])
    out, err = capsys.readouterr()
    return code, out, err


def violations(out, rule):
    """Measured values (um) of the violations of one rule, in the order printed."""
    return [float(v) for v in re.findall(rf"^VIOLATION {re.escape(rule)} .*?: (?:space|farthest point) ([\d.]+) um",
                                         out, re.M)]


def summary(out, rule):
    line = next(line for line in out.splitlines() if line.startswith(rule + " ") or line.startswith(rule + ":"))
    return line


# ---- LU.b ----

@pytest.mark.parametrize("far, ok", [(20.00, True), (20.01, False)])
def test_lu_b_far_end_of_an_area_counts(tmp_path, capsys, far, ok):
    code, out, _ = check(capsys, cases.lu_straight(tmp_path / "lu.gds", far))
    if ok:
        assert code == 0
        reach = float(re.search(r"farthest N\+ point ([\d.]+) um", summary(out, "LU.b")).group(1))
        assert reach == pytest.approx(20.00, abs=0.002)
    else:
        assert code == 1
        assert violations(out, "LU.b") == [pytest.approx(far, abs=0.002)]


@pytest.mark.parametrize("dx, dy, ok", [(12.0, 16.0, True), (12.006, 16.008, False)])
def test_lu_b_distance_is_euclidean(tmp_path, capsys, dx, dy, ok):
    """(12, 16) is 20.00 um away (square metric: 16, Manhattan: 28); (12.006, 16.008) is 20.01 um."""
    code, out, _ = check(capsys, cases.lu_diagonal(tmp_path / "lu.gds", dx, dy))
    assert code == (0 if ok else 1)
    if not ok:
        assert violations(out, "LU.b") == [pytest.approx(20.01, abs=0.002)]


@pytest.mark.parametrize("gap, ok", [(40.00, True), (40.02, False)])
def test_lu_b_farthest_point_midway_between_two_ties(tmp_path, capsys, gap, ok):
    code, out, _ = check(capsys, cases.lu_between(tmp_path / "lu.gds", gap))
    assert code == (0 if ok else 1)
    if not ok:
        assert violations(out, "LU.b") == [pytest.approx(gap / 2, abs=0.002)]


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path, capsys):
    code, out, _ = check(capsys, cases.lu_tie_in_nwell(tmp_path / "lu.gds"))
    assert code == 1
    assert "no substrate tie" in out


def test_lu_b_no_tie_at_all(tmp_path, capsys):
    code, out, _ = check(capsys, cases.lu_no_tie(tmp_path / "lu.gds"))
    assert code == 1
    assert "no substrate tie" in out


@pytest.mark.parametrize("case", [cases.lu_nplus_in_nwell, cases.lu_nplus_in_pwell_block])
def test_lu_b_judges_only_n_plus_in_pwell(tmp_path, capsys, case):
    code, out, _ = check(capsys, case(tmp_path / "lu.gds"))
    assert code == 0
    assert "no N+ area outside NWell" in out


# ---- wide-line spacing: limit passes, 10 nm inside fails ----

LIMITS = [  # rule as printed, layer, line width, run, space at the limit
    ("M1.e", "Metal1", 0.50, 2.0, 0.22),
    ("M2.e", "Metal2", 0.50, 2.0, 0.24),
    ("M3.e", "Metal3", 0.50, 2.0, 0.24),
    ("M4.e", "Metal4", 0.50, 2.0, 0.24),
    ("M5.e", "Metal5", 0.50, 2.0, 0.24),
    ("M1.f", "Metal1", 12.0, 12.0, 0.60),
    ("M2.f", "Metal2", 12.0, 12.0, 0.60),
    ("M5.f", "Metal5", 12.0, 12.0, 0.60),
    ("TM2.bR", "TopMetal2", 6.0, 60.0, 5.00),
]


@pytest.mark.parametrize("rule, layer, width, run, space", LIMITS)
def test_space_at_limit_passes(tmp_path, capsys, rule, layer, width, run, space):
    code, out, _ = check(capsys, cases.pair(tmp_path / "p.gds", layer, width, space, run))
    assert code == 0, out
    group = {"M1.e": "M1.e", "TM2.bR": "TM2.bR"}.get(rule, "Mn." + rule[-1])
    smallest = float(re.search(r"smallest space ([\d.]+) um on (\w+)", summary(out, group)).group(1))
    assert smallest == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("rule, layer, width, run, space", LIMITS)
def test_space_10nm_inside_fails(tmp_path, capsys, rule, layer, width, run, space):
    code, out, _ = check(capsys, cases.pair(tmp_path / "p.gds", layer, width, space - 0.01, run))
    assert code == 1
    assert violations(out, rule) == [pytest.approx(space - 0.01, abs=0.0005)]
    assert f" {layer} at " in out


# ---- the width and the run must pass their limits strictly ----

NOT_JUDGED = [  # rule, layer, width just not wide enough / just wide enough, run, space 10 nm inside
    ("M1.e", "Metal1", 0.30, 0.31, 2.0, 0.21),
    ("M2.e", "Metal2", 0.39, 0.40, 2.0, 0.23),
    ("M5.e", "Metal5", 0.39, 0.40, 2.0, 0.23),
    ("M1.f", "Metal1", 10.0, 10.01, 12.0, 0.59),
    ("M3.f", "Metal3", 10.0, 10.01, 12.0, 0.59),
    ("TM2.bR", "TopMetal2", 5.0, 5.01, 60.0, 4.99),
]


@pytest.mark.parametrize("rule, layer, narrow, wide, run, space", NOT_JUDGED)
def test_width_at_limit_is_not_judged(tmp_path, capsys, rule, layer, narrow, wide, run, space):
    code, out, _ = check(capsys, cases.pair(tmp_path / "n.gds", layer, narrow, space, run))
    assert code == 0, out
    code, out, _ = check(capsys, cases.pair(tmp_path / "w.gds", layer, wide, space, run))
    assert code == 1
    assert violations(out, rule) == [pytest.approx(space, abs=0.0005)]


RUNS = [  # rule, layer, width, run just not long enough / just long enough, space 10 nm inside
    ("M1.e", "Metal1", 0.50, 1.0, 1.01, 0.21),
    ("M4.e", "Metal4", 0.50, 1.0, 1.01, 0.23),
    ("M1.f", "Metal1", 12.0, 10.0, 10.01, 0.59),
    ("M5.f", "Metal5", 12.0, 10.0, 10.01, 0.59),
    ("TM2.bR", "TopMetal2", 6.0, 50.0, 50.01, 4.99),
]


@pytest.mark.parametrize("rule, layer, width, short, long, space", RUNS)
def test_run_at_limit_is_not_judged(tmp_path, capsys, rule, layer, width, short, long, space):
    code, out, _ = check(capsys, cases.pair(tmp_path / "s.gds", layer, width, space, short))
    assert code == 0, out
    code, out, _ = check(capsys, cases.pair(tmp_path / "l.gds", layer, width, space, long))
    assert code == 1
    assert violations(out, rule) == [pytest.approx(space, abs=0.0005)]


# ---- which shapes face which ----

@pytest.mark.parametrize("space, ok", [(0.22, True), (0.21, False)])
def test_two_wide_lines_face_each_other(tmp_path, capsys, space, ok):
    code, out, _ = check(capsys, cases.pair(tmp_path / "ww.gds", "Metal1", 0.5, space, 2.0, other=0.5))
    assert code == (0 if ok else 1)
    if not ok:
        assert violations(out, "M1.e") == [pytest.approx(0.21, abs=0.0005)]


@pytest.mark.parametrize("space, ok", [(0.24, True), (0.23, False)])
def test_notch_between_wide_arms(tmp_path, capsys, space, ok):
    code, out, _ = check(capsys, cases.notch(tmp_path / "u.gds", "Metal3", 0.5, space, 2.0))
    assert code == (0 if ok else 1)
    if not ok:
        assert violations(out, "M3.e") == [pytest.approx(0.23, abs=0.0005)]


def test_line_ending_on_a_wide_line_is_no_run(tmp_path, capsys):
    code, out, _ = check(capsys, cases.end_on(tmp_path / "e.gds", "Metal1", 0.5, 0.19, 3.0))
    assert code == 0, out


def test_reads_drawing_layer_not_pin(tmp_path, capsys):
    code, out, _ = check(capsys, cases.pin_only(tmp_path / "pin.gds", 0.5, 0.10, 2.0))
    assert code == 0, out


def test_wide_topmetal2_inside_ind_is_not_judged(tmp_path, capsys):
    code, out, _ = check(capsys, cases.pair(tmp_path / "ind.gds", "TopMetal2", 6.0, 4.99, 60.0, inductor=True))
    assert code == 0, out


# ---- inputs that cannot be checked ----

def test_missing_gds(tmp_path, capsys):
    code, _, err = check(capsys, tmp_path / "none.gds")
    assert code == 2 and "does not exist" in err


@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02garbled" * 40, b"not a layout\n"])
def test_empty_or_garbled_gds(tmp_path, capsys, content):
    gds = tmp_path / "bad.gds"
    gds.write_bytes(content)
    code, _, err = check(capsys, gds)
    assert code == 2
    assert "cannot read GDS" in err or "has no cell bistune" in err


def test_missing_top_cell(tmp_path, capsys):
    gds = cases.write(tmp_path / "other.gds", cases.tie((0, 0, 2, 2)), top="other")
    code, _, err = check(capsys, gds)
    assert code == 2 and "no cell bistune" in err and "other" in err


def test_missing_layer_map(tmp_path, capsys):
    gds = cases.lu_straight(tmp_path / "lu.gds", 10)
    code, _, err = check(capsys, gds, "--map", str(tmp_path / "none.map"))
    assert code == 2 and "cannot read layer map" in err


def test_garbled_layer_map(tmp_path, capsys):
    gds = cases.lu_straight(tmp_path / "lu.gds", 10)
    bad = tmp_path / "bad.map"
    bad.write_text("this is no layer map\n")
    code, _, err = check(capsys, gds, "--map", str(bad))
    assert code == 2 and "names no drawing layer" in err


def test_layer_the_map_does_not_name(tmp_path, capsys):
    gds = cases.lu_straight(tmp_path / "lu.gds", 10)
    short = tmp_path / "short.map"
    short.write_text("".join(line + "\n" for line in KIT_MAP.read_text().splitlines()
                             if not line.startswith("Metal3")))
    code, _, err = check(capsys, gds, "--map", str(short))
    assert code == 2 and "does not name layer Metal3" in err


def test_layer_the_properties_do_not_name(tmp_path, capsys):
    gds = cases.lu_straight(tmp_path / "lu.gds", 10)
    lyp = tmp_path / "short.lyp"
    lyp.write_text((KIT_TECH / "sg13g2.lyp").read_text().replace("<name>pSD.drawing</name>", "<name>x</name>"))
    code, _, err = check(capsys, gds, "--lyp", str(lyp))
    assert code == 2 and "does not name layer pSD.drawing" in err


def test_command_line_exit_codes(tmp_path):
    script = Path(__file__).parents[1] / "layout" / "rules.py"
    clean = subprocess.run([sys.executable, script, cases.lu_straight(tmp_path / "a.gds", 20.0)],
                           capture_output=True, text=True)
    dirty = subprocess.run([sys.executable, script, cases.lu_straight(tmp_path / "b.gds", 20.01)],
                           capture_output=True, text=True)
    missing = subprocess.run([sys.executable, script, tmp_path / "c.gds"], capture_output=True, text=True)
    assert (clean.returncode, dirty.returncode, missing.returncode) == (0, 1, 2)
    assert len(clean.stdout.splitlines()) == 5 and "VIOLATION LU.b" in dirty.stdout

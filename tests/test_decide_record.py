import math
import shlex
import subprocess

import pytest

from study import decide_record, record
from study.decide_record import RecordError, figures, residual_codes, sigma, signal_per_code
from tests.cases import decide_cases

LOG = """decide bench
code_sweep = 8
decisions_right = 2
margin_low_mv = 0.3000
margin_high_mv = 0.5000
idd_search_ma = 1.234
cpu_s = 612
wall_s = 640
"""


@pytest.mark.parametrize("per_code, offset", [(0.2, 0.0), (0.2, -0.5), (0.05, 1.5), (1.0, -1.9), (-0.2, 0.5), (0.1, 3.0)])
def test_signal_and_residual_come_back_from_a_straight_line(per_code, offset):
    # the comparator's input is per_code * (zero - code), its zero at p + offset
    margin_low = per_code * (2 + offset)
    margin_high = per_code * (2 - offset)
    assert signal_per_code(margin_low, margin_high) == pytest.approx(per_code)
    assert residual_codes(margin_low, margin_high) == pytest.approx(offset)


def test_known_margins():
    assert signal_per_code(0.3, 0.5) == pytest.approx(0.2)
    assert residual_codes(0.3, 0.5) == pytest.approx(-0.5)
    assert residual_codes(0.4, 0.4) == 0


def test_residual_is_undefined_where_the_margins_cancel():
    assert math.isnan(residual_codes(0.2, -0.2))
    assert residual_codes(-2.716, -36.433) == pytest.approx(-1.7225, abs=1e-4)


def test_sigma_is_the_sample_deviation():
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert sigma([0.7, 0.7]) == 0
    assert math.isnan(sigma([0.7]))
    assert math.isnan(sigma([]))


def test_figures_are_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    values = figures(path)
    assert values["code_sweep"] == 8
    assert values["decisions_right"] == 2
    assert values["margin_low_mv"] == pytest.approx(0.3)
    assert values["cpu_s"] == 612


@pytest.mark.parametrize(
    "garbled",
    [
        LOG.replace("margin_high_mv = 0.5000\n", ""),
        LOG.replace("0.3000", "0.3.0"),
        LOG.replace("0.3000", "nan"),
        LOG.replace("decisions_right = 2", "decisions_right = 3"),
        LOG.replace("cpu_s = 612", "cpu_s ="),
        "decide bench failed: no value printed for input_low_mv\n",
        "",
    ],
)
def test_a_garbled_log_fails(tmp_path, garbled):
    path = tmp_path / "command.log"
    path.write_text(garbled)
    with pytest.raises(RecordError):
        figures(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        figures(tmp_path / "command.log")


def test_the_study_record_carries_the_typed_sections():
    template = "\n".join(["# page", record.LOOP_BEGIN, record.LOOP_END, "", record.DECIDE_BEGIN, record.DECIDE_END, "## after", ""])
    old = "\n".join(["# old page", record.LOOP_BEGIN, "loop table", record.LOOP_END, "", record.DECIDE_BEGIN, "decide table", record.DECIDE_END, "## after", ""])
    carried = record.carry_sections(template, old)
    assert carried.startswith("# page\n")
    assert "loop table" in carried
    assert f"{record.DECIDE_BEGIN}\ndecide table\n{record.DECIDE_END}" in carried
    assert record.carry_sections(template, "") == template


@pytest.fixture
def tree(tmp_path, monkeypatch):
    runs, config = decide_cases.write(tmp_path)
    monkeypatch.setattr(decide_record, "RUNS", runs)
    monkeypatch.setattr(decide_record, "CONFIG", config)
    monkeypatch.setattr(decide_record, "SPICE", tmp_path / "spice")
    return tmp_path


def flat(text):
    return " ".join(text.split())


def part(text, heading):
    """The lines of a ### part of the section, up to the next heading or marker."""
    lines = text.split("\n")
    start = lines.index(heading) + 1
    end = next(n for n in range(start, len(lines)) if lines[n].startswith(("#", "<!--")))
    return "\n".join(lines[start:end])


def test_the_benches_read_their_options_from_the_study():
    assert decide_record.clk_duty()["decide"] == 0.45
    assert decide_record.clk_duty()["decide_duty55"] == 0.55
    assert decide_record.clk_duty()["decide_plus2"] == 0.45
    assert decide_record.quadrature_deg()["decide_minus2"] == -2
    assert decide_record.quadrature_deg()["decide_duty55"] == 0


def test_each_sample_set_has_its_rows_and_its_summary(tree):
    text = decide_record.section()
    assert "| tt, sample 1 | +0 | 45 | 7 | 2 | +60.000 | +40.000 | +0.40 | 600 |" in text
    assert "| tt, sample 2 | +0 | 45 | 7 | 1 | -10.000 | +110.000 | -2.40 | 610 |" in text
    assert "| ss_hot, sample 1 | +0 | 45 | 8 | 2 | +30.000 | +20.000 | +0.40 | 620 |" in text
    words = flat(text)
    assert "`decide` at tt over 2 fixed-seed mismatch samples (seeds 1 to 2), at ss_hot over 2 fixed-seed mismatch samples" in words
    assert "nominal at tt, ss_hot, ff_cold and x_ff_hot_lv" in words

    samples = part(text, "### Mismatch samples")
    assert "Of the 2 mismatch samples at tt, 2 ended with their figures and 1 decided rightly at both codes." in flat(samples)
    assert "Of the 2 mismatch samples at ss_hot, 1 ended with their figures and 1 decided rightly at both codes." in flat(samples)
    tt, hot = samples.split("| figure over the samples at ")[1:]
    assert "| residual (codes) | -1.00 | 1.98 |" in tt
    assert "| one code's signal (mV) | +25.000 | 0.000 |" in tt
    # the failed sample is left out, not taken as zero
    assert "| margin at p - 2 (mV) | +30.000 | n/a |" in hot
    assert "| residual (codes) | +0.40 | n/a |" in hot


def test_the_duty_column_and_the_comparison(tree):
    text = decide_record.section()
    assert "| tt | +0 | 55 | 7 | 2 | +62.000 | +41.000 | +0.41 | 550 |" in text
    assert "| tt | +2 | 45 | 7 | 2 | +90.000 | +30.000 | +1.00 | 540 |" in text

    duty = part(text, "### CLK duty")
    assert "| tt | 55 | +25.000 | +2.000 | +0.08 | +1.000 | +0.04 | met |" in duty
    assert "| ss_hot | 55 | +12.500 | +1.500 | +0.12 | -1.000 | -0.08 | missed |" in duty
    assert "| ff_cold | 55 |  |  |  |  |  | no figures from `decide_duty55` |" in duty
    assert "It is met at tt. It is missed at ss_hot (+0.12 codes). Not judged: ff_cold (no figures from `decide_duty55`)." in flat(duty)


def test_the_duty_comparison_needs_the_same_pick(tree):
    path = tree / "decide" / "decide_duty55_tt" / "spec" / "decide_duty55" / "tt" / "command.log"
    path.write_text(path.read_text().replace("code_sweep = 7", "code_sweep = 8"))
    duty = part(decide_record.section(), "### CLK duty")
    assert "| p is 8, not 7 |" in duty
    assert "tt (p differs)" in flat(duty)


def test_the_budget_names_every_nominal_run(tree):
    budget = part(decide_record.section(), "### Budget")
    assert "| tt | `decide` | +0 | +0.40 | 1 | met |" in budget
    assert "| ff_cold | `decide` | +0 | +1.33 | 1 | missed |" in budget
    assert "| x_ff_hot_lv | `decide` | +0 | +1.56 | 1 | missed |" in budget
    assert "| tt | `decide_plus2` | +2 | +1.00 | 1.5 | met |" in budget
    assert "| tt | `decide_minus2` | -2 | failed | 1.5 | no figures |" in budget
    assert "decide_duty55" not in budget
    assert "sample" not in budget
    words = flat(budget)
    assert "Of the 5 runs with figures, 3 meet the budget: tt (`decide`), ss_hot (`decide`) and tt (`decide_plus2`)." in words
    assert "The budget is missed by ff_cold (`decide`, +1.33 codes) and x_ff_hot_lv (`decide`, +1.56 codes)." in words
    assert "No figures, so not judged: tt (`decide_minus2`)." in words


def test_an_undefined_residual_misses_the_budget(tree):
    path = tree / "decide" / "decide_x_ff_hot_lv" / "spec" / "decide" / "x_ff_hot_lv" / "command.log"
    path.write_text(path.read_text().replace("margin_high_mv = 10.0000", "margin_high_mv = -80.0000"))
    budget = part(decide_record.section(), "### Budget")
    assert "| x_ff_hot_lv | `decide` | +0 | n/a | 1 | missed, residual undefined |" in budget
    assert "x_ff_hot_lv (`decide`, residual undefined)" in flat(budget)


def test_failed_runs_are_listed_with_their_reasons(tree):
    text = decide_record.section()
    assert "| ss_hot, sample 2 | +0 | 45 | failed |" in text
    assert "| tt | -2 | 45 | failed |" in text
    assert "| ff_cold | +0 | 55 | failed |" in text
    assert "- ss_hot, sample 2 (`decide`): decide bench failed: no value printed for input_low_mv (code_sweep not printed)" in text
    assert "- tt (`decide_minus2`): error: decide_minus2 at tt timed out after 2400 s (no command.log)" in text
    assert "- ff_cold (`decide_duty55`): not run" in text
    assert "Every run ended with all its figures." not in text
    assert "500 to 620 s a run, 92 min in all" in flat(text)


def test_the_text_names_the_second_form(tree):
    words = flat(decide_record.section())
    assert "(`spice/resonance_detector.spice` and `spice/lo_drive.spice`)" in words
    assert "lo_path" not in words
    (tree / "spice").mkdir()
    (tree / "spice" / "detector_comparator.spice").write_text("* comparator\n")
    words = flat(decide_record.section())
    assert "(`spice/resonance_detector.spice`, `spice/lo_drive.spice` and `spice/detector_comparator.spice`)" in words


def test_a_record_that_mixes_netlists_stops(tree):
    (tree / "decide" / "decide_tt.log").write_text("Not a sign-off. Extracted core of bistune_diff\n")
    with pytest.raises(SystemExit):
        decide_record.section()


def test_a_set_of_no_samples_is_left_out(tree):
    (tree / "decide" / "samples").write_text("tt:2\nss_hot:0\n")
    text = decide_record.section()
    assert "ss_hot, sample" not in text
    assert "at ss_hot over" not in flat(text)
    assert "figure over the samples at ss_hot" not in text


def test_only_the_marked_section_is_rewritten(tree, monkeypatch):
    page = tree / "search_method.md"
    page.write_text("\n".join(["# page", record.DECIDE_BEGIN, "old record", record.DECIDE_END, "## after", ""]))
    monkeypatch.setattr(decide_record, "OUT", page)
    monkeypatch.setattr(decide_record, "ROOT", tree)
    decide_record.main()
    text = page.read_text()
    assert text.startswith("# page\n" + record.DECIDE_BEGIN)
    assert text.endswith(record.DECIDE_END + "\n## after\n")
    assert "old record" not in text
    assert "### Budget" in text


def make_plan(*variables):
    return subprocess.run(["make", "-n", "decide-record", *variables], cwd=record.ROOT, capture_output=True, text=True, check=True).stdout


def test_the_make_target_runs_both_sample_sets_first():
    plan = make_plan()
    assert "for set in tt:30 ss_hot:10; do echo $set; done > build/decide/samples" in plan
    runs = plan.split("for run in ")[1].split(";")[0].split()
    corners = ["tt", "ss_hot", "ff_cold", "ss_cold"]
    crossings = ["x_ss_cold_bcs", "x_ff_hot_lv", "x_ss_hot_wcs", "x_ff_cold_bcs"]
    assert [run for run in runs if run.startswith("decide:")] == [f"decide:{corner}" for corner in corners + crossings]
    for bench in ("decide_plus2", "decide_minus2", "decide_duty55"):
        assert [run for run in runs if run.startswith(bench + ":")] == [f"{bench}:{corner}" for corner in corners]
    assert plan.index("--samples $count -j 6") < plan.index("xargs -r -P 6")


def test_the_short_check_of_the_make_target():
    example = next(line for line in (record.ROOT / "Makefile").read_text().splitlines() if line.startswith("# make decide-record "))
    words = shlex.split(example)[3:]
    assert "DECIDE_SAMPLES=2" in words and "DECIDE_HOT_SAMPLES=1" in words
    plan = make_plan(*words)
    assert "for set in tt:2 ss_hot:1;" in plan
    assert "for run in decide:tt decide_duty55:tt;" in plan
    assert "--samples $count -j 2" in plan

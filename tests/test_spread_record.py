import math
import shutil
from pathlib import Path

import pytest

from study import record
from study import spread_record as spread
from study.spread_record import RecordError, differences, figures, sigma

CASE = Path(__file__).resolve().parent / "cases" / "spread"

LOG = """decide bench
input_mv = -12.3456
idd_search_ma = 2.468
cpu_s = 171
wall_s = 176
"""


def tables(text):
    """Each table's rows by their first cell, in the order of the text: the samples, the summary, steady_lo."""
    found = []
    for block in text.split("\n\n"):
        lines = [line for line in block.splitlines() if line.startswith("| ") and not line.startswith("|---")]
        if lines:
            found.append({line.split(" | ")[0][2:]: line for line in lines[1:]})
    return found


def words(text):
    return " ".join(text.split())


@pytest.fixture
def no_decide(tmp_path):
    return tmp_path / "no_decide"


def test_figures_are_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    values = figures(path)
    assert values["input_mv"] == pytest.approx(-12.3456)
    assert values["idd_search_ma"] == pytest.approx(2.468)
    assert values["cpu_s"] == 171


@pytest.mark.parametrize(
    "garbled",
    [
        LOG.replace("input_mv = -12.3456\n", ""),
        LOG.replace("-12.3456", "nan"),
        LOG.replace("cpu_s = 171", "cpu_s ="),
        "",
        "decide bench failed: decide_07_07: ngspice exit 1; doAnalyses: TRAN:  Timestep too small\n",
    ],
)
def test_a_garbled_log_fails(tmp_path, garbled):
    path = tmp_path / "command.log"
    path.write_text(garbled)
    with pytest.raises(RecordError):
        figures(path)


def test_the_difference_pairs_samples_by_number():
    drawn = {1: 40.0, 2: -20.0, 3: 5.0}
    steady = {3: 1.0, 1: 30.0}
    assert differences(drawn, steady) == {1: 10.0, 3: 4.0}
    assert math.isnan(sigma([1.0]))


def test_the_sections_tables_from_the_case(no_decide):
    text = spread.section(CASE, no_decide)
    assert text.startswith(record.SPREAD_BEGIN) and text.endswith(record.SPREAD_END)
    flat = words(text)
    assert "commit 5acbc28 starting 2026-12-25 12:49 UTC" in flat
    assert "over 3 fixed-seed mismatch samples" in flat
    assert "over 2 samples (seeds 1 to 2)" in flat
    assert "the schematic of `bistune_diff`" in flat
    assert "28.934 mV, which is the mean over the 30 samples at tt of `make decide-record` at ccad9a4" in flat
    assert "Without mismatch the input at p = 7 is +5.786 (+0.20) mV" in flat

    samples, summary, _ = tables(text)
    assert samples["1"] == "| 1 | +40.000 (+1.38) | +30.000 (+1.04) | +38.500 (+1.33) |"
    assert samples["2"] == "| 2 | -20.000 (-0.69) | -14.000 (-0.48) | failed |"

    # as drawn 40 and -20, steady 30 and -14, so the differences are 10 and -6
    assert summary["lo inputs"] == "| lo inputs | 2 | 42.426 (1.47) | 31.113 (1.08) | 11.314 (0.39) |"
    assert summary["quad"] == "| quad | 1 | n/a | n/a | n/a |"


def test_the_lo_samples_and_the_runs_without_figures(no_decide):
    text = spread.section(CASE, no_decide)
    flat = words(text)
    assert "2 of the 3 samples ended with their figures" in flat
    assert "a mean of +2.766 (+0.10) and a sigma of 10.230 (0.35) mV (codes)" in flat
    assert "residual sigma of 1.40 codes" in flat
    lo = tables(text)[2]
    assert lo["3"] == "| 3 | failed |"
    failures = [line for line in text.splitlines() if line.startswith("- ")]
    assert len(failures) == 2
    assert failures[0].startswith("- steady_lo, sample 3: steady_lo tt mismatch: 1 of 3 runs failed: the command of bench steady_lo had not finished")
    assert "printed nothing" in failures[0]
    assert failures[1].startswith("- steady_quad, sample 2: decide bench failed:")
    assert "Timestep too small" in failures[1]
    assert "168 to 180 s a run" in flat and "over 8 runs" in flat


def test_runs_still_going_are_not_finished_and_runs_never_started_are_not_run(tmp_path, no_decide):
    runs = tmp_path / "spread"
    shutil.copytree(CASE, runs)
    (runs / "parts.status").unlink()
    shutil.rmtree(runs / "lo")
    (runs / "lo.log").unlink()
    (runs / "lo.status").unlink()
    text = spread.section(runs, no_decide)
    samples, _, lo = tables(text)
    assert samples["2"].endswith("| not finished |")
    assert lo["1"] == "| 1 | not run |"
    assert "None of the 3 samples with the lo paths steady" in words(text)
    assert "- steady_lo, sample 2: not run" in text
    assert "- steady_quad, sample 2: signoff sim had not ended" in text


def test_one_codes_signal_comes_from_the_decide_record_where_there_is_one(tmp_path):
    decide = tmp_path / "decide"
    (decide / "decide_tt" / "spec" / "decide").mkdir(parents=True)
    (decide / "samples").write_text("3\n")
    (decide / "commit").write_text("abc1234\n")
    for n, (low, high) in enumerate(((60.0, 40.0), (100.0, 20.0)), start=1):
        folder = decide / "decide_tt" / "spec" / "decide" / f"tt_sample_{n}"
        folder.mkdir()
        (folder / "command.log").write_text(
            f"code_sweep = 7\ndecisions_right = 2\nmargin_low_mv = {low}\nmargin_high_mv = {high}\nidd_search_ma = 2.5\ncpu_s = 500\nwall_s = 510\n"
        )
    # sample 3 printed nothing and is left out of the mean: (100 / 4 + 120 / 4) / 2 = 27.5
    per_code, source = spread.signal(decide)
    assert per_code == pytest.approx(27.5)
    assert "2 samples at tt of `make decide-record` at abc1234" in source
    assert "27.500 mV" in words(spread.section(CASE, decide))


def test_the_section_goes_in_after_the_decisions_then_in_place(tmp_path, no_decide):
    page = tmp_path / "search_method.md"
    page.write_text("\n".join(["# page", record.DECIDE_BEGIN, "decide table", record.DECIDE_END, "", "## Whole searches", ""]))
    spread.write(CASE, page, no_decide)
    first = page.read_text()
    assert first.index(record.DECIDE_END) < first.index(record.SPREAD_BEGIN) < first.index(record.SPREAD_END) < first.index("## Whole searches")
    spread.write(CASE, page, no_decide)
    assert page.read_text() == first


def test_the_study_record_carries_the_spread():
    template = "\n".join(["# page", record.SPREAD_BEGIN, "not run yet", record.SPREAD_END, ""])
    old = "\n".join(["# old page", record.SPREAD_BEGIN, "spread table", record.SPREAD_END, ""])
    carried = record.carry_sections(template, old)
    assert f"{record.SPREAD_BEGIN}\nspread table\n{record.SPREAD_END}" in carried
    assert "not run yet" not in carried

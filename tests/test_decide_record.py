import math

import pytest

from study import record
from study.decide_record import RecordError, figures, residual_codes, sigma, signal_per_code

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

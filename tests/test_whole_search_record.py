import pytest

from study import record
from study import whole_search_record as whole
from study.whole_search_record import RecordError, figures, misses, verdict, worst

LOG = """search bench
code_search = 8
code_sweep = 7
code_error = 1
cycles = 75
sdd11_search_db = -19.512
gain_db = 16.412
idd_ma = 9.876
input_bit3_mv = 41.2000
dec_bit3 = 0
input_bit2_mv = -12.5000
dec_bit2 = 1
input_bit1_mv = 8.1000
dec_bit1 = 0
input_bit0_mv = -3.3000
dec_bit0 = 1
tpin = 0
cpu_s = 1140
wall_s = 1185
"""

MET = {"code_error": 1, "sdd11_search_db": -19.5, "cycles": 75, "gain_db": 16.4}


def test_figures_are_read(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(LOG)
    values = figures(path)
    assert values["code_search"] == 8
    assert values["code_sweep"] == 7
    assert values["code_error"] == 1
    assert values["cycles"] == 75
    assert values["sdd11_search_db"] == pytest.approx(-19.512)
    assert values["gain_db"] == pytest.approx(16.412)
    assert values["idd_ma"] == pytest.approx(9.876)
    assert values["cpu_s"] == 1140


@pytest.mark.parametrize(
    "garbled",
    [
        LOG.replace("gain_db = 16.412\n", ""),
        LOG.replace("cycles = 75\n", ""),
        LOG.replace("-19.512", "-19.5.12"),
        LOG.replace("-19.512", "nan"),
        LOG.replace("16.412", "inf"),
        LOG.replace("cpu_s = 1140", "cpu_s ="),
        LOG.replace("cycles = 75", "cycles = 75.5"),
        LOG.replace("code_search = 8", "code_search = 16"),
        LOG.replace("code_error = 1", "code_error = -1"),
        "search bench failed: DONE rose at 1.1e-06 s, after the tone started at 1.05e-06 s\n",
    ],
)
def test_a_garbled_log_fails(tmp_path, garbled):
    path = tmp_path / "command.log"
    path.write_text(garbled)
    with pytest.raises(RecordError):
        figures(path)


@pytest.mark.parametrize("empty", ["", "\n  \n"])
def test_a_log_with_nothing_printed_fails(tmp_path, empty):
    path = tmp_path / "command.log"
    path.write_text(empty)
    with pytest.raises(RecordError, match="printed nothing"):
        figures(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(RecordError):
        figures(tmp_path / "command.log")


def test_a_run_within_every_bar_is_met():
    assert misses(MET) == []
    assert verdict(MET) == "met"
    at_bars = {"code_error": -2, "sdd11_search_db": -13.0, "cycles": 128, "gain_db": 12.0}
    assert verdict(at_bars) == "met"


@pytest.mark.parametrize(
    "changed, words",
    [
        ({"code_error": 3}, "code error +3"),
        ({"code_error": -3}, "code error -3"),
        ({"sdd11_search_db": -12.04}, "Sdd11 -12.0 dB"),
        ({"cycles": 129}, "129 cycles"),
        ({"gain_db": 11.94}, "gain 11.9 dB"),
    ],
)
def test_the_verdict_names_each_kind_of_miss(changed, words):
    assert verdict(MET | changed) == words


def test_the_verdict_names_every_miss_of_a_run():
    run = {"code_error": -4, "sdd11_search_db": -9.0, "cycles": 140, "gain_db": 8.0}
    assert verdict(run) == "code error -4, Sdd11 -9.0 dB, 140 cycles, gain 8.0 dB"


@pytest.mark.parametrize(
    "name, first, second, picked",
    [
        ("code_error", 2, -3, -3),
        ("code_error", -1, 3, 3),
        ("sdd11_search_db", -20.0, -12.5, -12.5),
        ("cycles", 75, 130, 130),
        ("gain_db", 16.0, 11.5, 11.5),
    ],
)
def test_the_worst_run_is_picked_in_either_order(name, first, second, picked):
    runs = [("a", MET | {name: first}), ("b", MET | {name: second})]
    label = "a" if first == picked else "b"
    assert worst(runs, name) == (label, picked)
    assert worst(runs[::-1], name) == (label, picked)


def fake_runs(tmp_path, samples, crossings):
    runs = tmp_path / "whole_search"
    runs.mkdir()
    (runs / "samples").write_text(f"{samples}\n")
    (runs / "crossings").write_text("".join(f"{corner}\n" for corner in crossings))
    (runs / "commit").write_text("abc1234\n")
    (runs / "date").write_text("2027-01-02 03:04 UTC\n")
    return runs


def command_log(runs, run, folder, text):
    path = runs / run / "spec" / "search" / folder / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_a_run_that_printed_nothing_is_a_failed_row(tmp_path):
    runs = fake_runs(tmp_path, 2, ["x_ff_hot_lv"])
    # signoff itself passes a sample that printed nothing
    (runs / "search_tt.log").write_text(
        "search tt mismatch: code_search=8, code_sweep=7\n"
        f"Not a sign-off. Schematic of bistune_diff; runs in {runs}/search_tt/spec\n"
    )
    (runs / "search_tt.status").write_text("0\n")
    command_log(runs, "search_tt", "tt_sample_1", LOG)
    command_log(runs, "search_tt", "tt_sample_2", "")
    text = whole.section(runs)
    rows = [line for line in text.splitlines() if line.startswith("| tt, sample") or line.startswith("| x_")]
    assert len(rows) == 3
    assert rows[0].startswith("| tt, sample 1 | 8 | 7 | +1 |")
    assert rows[0].endswith("| met |")
    assert rows[1].startswith("| tt, sample 2 | failed |")
    assert "printed nothing" in rows[1]
    assert "status 0" in rows[1]
    assert rows[2].startswith("| x_ff_hot_lv | failed |")
    assert rows[2].endswith("| not run |")
    words = " ".join(text.split())
    assert "Of the 3 runs asked for, 1 ended with their figures (2 did not), 1 landed within 2 codes" in words
    assert "the schematic of `bistune_diff`" in words
    assert text.startswith(record.WHOLE_BEGIN) and text.endswith(record.WHOLE_END)


def test_a_failed_sample_takes_its_own_line_of_the_shared_log(tmp_path):
    runs = fake_runs(tmp_path, 12, [])
    (runs / "search_tt.log").write_text(
        "search tt mismatch: 1 of 12 runs failed: the command of bench search had not finished after 60 minutes"
        f" (patience = 3 triples every time-out); see {runs}/search_tt/spec/search/tt_sample_12/command.log\n"
    )
    for n in range(1, 13):
        command_log(runs, "search_tt", f"tt_sample_{n}", LOG)
    (runs / "search_tt" / "spec" / "search" / "tt_sample_12" / "command.log").write_text("cpu_s = 3\n")
    (runs / "search_tt" / "spec" / "search" / "tt_sample_1" / "command.log").write_text("code_search = 8\n")
    rows = {line.split(" | ")[0][2:]: line for line in whole.section(runs).splitlines() if line.startswith("| tt, sample")}
    assert "had not finished after 60 minutes" in rows["tt, sample 12"]
    assert "had not finished" not in rows["tt, sample 1"]
    assert "code_sweep not printed" in rows["tt, sample 1"]


def test_the_study_record_carries_the_whole_searches():
    template = "\n".join(["# page", record.WHOLE_BEGIN, "not run yet", record.WHOLE_END, "## after", ""])
    old = "\n".join(["# old page", record.WHOLE_BEGIN, "search table", record.WHOLE_END, "## after", ""])
    carried = record.carry_sections(template, old)
    assert f"{record.WHOLE_BEGIN}\nsearch table\n{record.WHOLE_END}" in carried
    assert "not run yet" not in carried

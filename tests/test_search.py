import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import decide  # noqa: E402
import search  # noqa: E402

RTL = Path(__file__).resolve().parent.parent / "rtl" / "trim_search.sv"


def rtl_wait_cycles():
    found = re.search(r"localparam int WAIT_CYCLES = (\d+);", RTL.read_text())
    assert found, "WAIT_CYCLES not found in rtl/trim_search.sv"
    return int(found.group(1))


def test_schedule_follows_the_logic():
    # two synchroniser cycles, the wait, then the start cycle and two cycles a bit for four bits
    assert search.EN_EDGE == 2 + rtl_wait_cycles()
    assert search.DONE_EDGE == search.EN_EDGE + 1 + 2 * 4


def test_release_lies_in_the_low_phase_before_its_edge():
    schedule = search.times()
    first = search.edge(1)
    assert decide.falling(search.RELEASE_EDGE - 1) < schedule["release"] < first - decide.CLK_EDGE


def test_lo_starts_before_en_and_the_tone_after_done():
    schedule = search.times()
    assert schedule["lo_start"] < search.edge(search.EN_EDGE)
    assert schedule["tone_start"] > search.edge(search.DONE_EDGE) + search.LOGIC_DELAY
    assert schedule["stop"] > schedule["tone_start"] + search.TONE_SETTLE + search.TONE_PERIODS / 2.44e9


def test_strobes_fall_in_half_b_of_each_bit():
    schedule = search.times()
    for bit, strobe in enumerate(schedule["strobes"]):
        half_b = search.edge(search.EN_EDGE + 2 + 2 * bit)
        assert half_b < strobe < half_b + 1 / decide.CLK


def test_cycles_count_the_edges_from_release_to_done():
    schedule = search.times()
    done = search.edge(search.DONE_EDGE) + 0.3e-9
    assert search.cycles_between(schedule["release"], done) == search.DONE_EDGE
    assert search.cycles_between(schedule["release"], search.edge(search.DONE_EDGE) - 1e-9) == search.DONE_EDGE - 1


def test_lo_times_keep_femtoseconds():
    assert decide.picoseconds(2.500602459e-6) == "2500602.459p"
    lines = decide.lo_sources(2.5e-6)
    assert "2500102.459p" in lines[4]

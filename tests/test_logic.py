import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from rfbench import BenchError  # noqa: E402

LOG = """FAIL 584.540 ns, first search from power-up (balance 9, offset 0, duty 0.50), cycle 3, after the rising edge: expected EN=0, got EN=1
searches = 144
checks = 76598
failures = 2
x_outputs = 0
cycles = 75
/work/benches/logic/trim_search_tb.sv:331: $finish called at 600337646 (1ps)
"""


def test_known_log():
    assert logic.counts(LOG) == {"failures": 2, "x_outputs": 0, "cycles": 75}


@pytest.mark.parametrize("name", logic.FIGURES)
def test_missing_line_fails(name):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(f"{name} ="))
    with pytest.raises(BenchError):
        logic.counts(log)


@pytest.mark.parametrize(
    "garbled",
    [
        LOG.replace("failures = 2", "failures = 2.0.1"),
        LOG.replace("failures = 2", "failures = two"),
        LOG.replace("x_outputs = 0", "x_outputs = 0.5"),
        LOG.replace("x_outputs = 0", "x_outputs = -1"),
        LOG.replace("cycles = 75", "cycles = 7x5"),
        LOG.replace("cycles = 75", "cycles ="),
    ],
)
def test_garbled_number_fails(garbled):
    with pytest.raises(BenchError):
        logic.counts(garbled)


def test_failed_tool_run_fails(tmp_path):
    with pytest.raises(BenchError):
        logic.step(tmp_path, "iverilog", [sys.executable, "-c", "raise SystemExit(3)"])
    assert (tmp_path / "iverilog.log").exists()

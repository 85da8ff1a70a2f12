"""logic bench: trim_search under Icarus Verilog, around the testbench's model of the resonance detector."""

import os
import subprocess
from pathlib import Path

from rfbench import ROOT, BenchError, guarded, value

SOURCES = (ROOT / "rtl" / "trim_search.sv", ROOT / "benches" / "logic" / "trim_search_tb.sv")
FIGURES = ("failures", "x_outputs", "cycles")


def counts(log):
    """The testbench's figures as whole numbers; a missing, garbled or fractional one is an error."""
    found = {}
    for name in FIGURES:
        try:
            number = value(log, name)
        except ValueError:
            raise BenchError(f"{name} is not a number") from None
        if not number.is_integer() or number < 0:
            raise BenchError(f"{name} = {number:g} is not a count")
        found[name] = int(number)
    return found


def step(folder, name, command):
    """One tool run in the bench folder, its output kept as NAME.log; CPU seconds back."""
    before = os.times()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = "; ".join(log.strip().splitlines()[-3:])
        raise BenchError(f"{name}: exit {result.returncode}; {tail}")
    return log, (after.children_user - before.children_user) + (after.children_system - before.children_system)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set: run under signoff") from None

    _, compile_cpu = step(folder, "iverilog", ["iverilog", "-g2012", "-o", "trim_search_tb.vvp", *map(str, SOURCES)])
    log, run_cpu = step(folder, "vvp", ["vvp", "-n", "trim_search_tb.vvp"])
    found = counts(log)

    for name in FIGURES:
        print(f"{name} = {found[name]}")
    print(f"cpu_s = {compile_cpu + run_cpu:.2f}")


if __name__ == "__main__":
    guarded(main, "logic")

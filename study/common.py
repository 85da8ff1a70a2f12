"""Decks and runs shared by the study's benches: the differential core on its board, one code a deck."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import rfbench  # noqa: E402
from rfbench import IREF, BenchError, guarded, source_dtemp, value  # noqa: E402,F401


def environment():
    """rfbench's environment and the corner's name."""
    env = rfbench.environment()
    try:
        env["corner"] = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run under signoff") from None
    return env


def quiet_source(env, emf=("0", "0")):
    """Both 50 ohm halves of the balanced source, at 290 K by dtemp while the circuit sits at the corner."""
    dtemp = source_dtemp(env)
    return "\n".join(
        [
            f"vsourcep emfp 0 {emf[0]}",
            f"vsourcen emfn 0 {emf[1]}",
            f"rsourcep emfp lgp 50 dtemp={dtemp}",
            f"rsourcen emfn lgn 50 dtemp={dtemp}",
        ]
    )


def deck(title, env, code, body, control, options=""):
    """rfbench's deck on the differential board, with the bench's own options after its sources."""
    return rfbench.deck(title, env, code, "\n".join([body, options]), control, board="board_diff.spice")


def run(env, name, text, retries=()):
    """Run one deck in the bench folder; return its log and CPU seconds, or raise on any ngspice error.

    A transient that stops at its first steps with 'timestep too small' is run again as each of retries
    says in turn, and the CPU time of every run is counted."""
    spent = 0.0
    for attempt, change in enumerate((None,) + tuple(retries)):
        try:
            log, cpu = run_once(env, name if change is None else f"{name}_retry{attempt}", text if change is None else change(text))
            return log + f"\nretried = {attempt}\n", cpu + spent
        except BenchError as error:
            spent += getattr(error, "cpu", 0.0)
            if "too small" not in str(error) or attempt == len(retries):
                raise


def run_once(env, name, text):
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    log = result.stdout + result.stderr
    (env["dir"] / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|too small|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        failure = BenchError(f"{name}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}")
        failure.cpu = cpu
        raise failure
    return log, cpu

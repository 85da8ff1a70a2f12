"""Decks and runs shared by the study's benches: the differential core on its board, one code a deck."""

import os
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
    """rfbench's run with retries: the log and the CPU seconds of every attempt."""
    return rfbench.run_retried(env, name, text, retries)

"""Decks and runs shared by the command benches (rf, iip3, rf_diff, iip3_diff): the dut on its board, the trim search."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from decks import DIFF_PORTS  # noqa: E402

from model import diff, trim  # noqa: E402

SWEEP = (2.30e9, 2.60e9, 61)
IREF = "200u"


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure."""


def environment():
    try:
        return {
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run under signoff") from None


def inside(env, path):
    """A node inside the dut, named as in the schematic ("xdetector.ga"): a netlist that signoff extracted is
    flat, with x1/n written x1_n."""
    with open(env["netlist"]) as netlist:
        extracted = any("extracted by Magic" in next(netlist, "") for _ in range(3))
    return "xdut." + (path.replace(".", "_") if extracted else path)


def source_dtemp(env):
    """The dtemp that holds a source resistor at 290 K (16.85 C) while the circuit sits at the corner."""
    return f"{16.85 - env['temp']:g}"


def noise_source(env):
    """The source EMF and its 50 ohm resistor at 290 K while the circuit sits at the corner's temperature.

    ngspice 45 reads a resistor's temp= as an offset from 27 C (temp=16.85 gave 317 K at every corner), so the
    resistor takes dtemp from the corner instead, and the noise runs check its own noise (rf.check_source_at_t0)."""
    return "\n".join(["vsource emf 0 dc 0 ac 1", f"rsource emf lgin 50 dtemp={source_dtemp(env)}"])


def balanced_source(env, drive="dc 0 ac 1", reference="0"):
    """A 100 ohm balanced source: one EMF (emf to reference) split into two antiphase halves at lgp and lgn.

    The split is by noiseless controlled sources, so that vsource is the single input that .noise refers
    to, and each 50 ohm half sits at 290 K by dtemp as in noise_source."""
    return "\n".join(
        [
            f"vsource emf {reference} {drive}",
            "esourcep emfp 0 emf 0 0.5",
            "esourcen emfn 0 emf 0 -0.5",
            f"rsourcep emfp lgp 50 dtemp={source_dtemp(env)}",
            f"rsourcen emfn lgn 50 dtemp={source_dtemp(env)}",
        ]
    )


def tied_netlist(env):
    """The dut's netlist, written into the bench's folder; an extracted one gets 1 Tohm from each of its nets
    to VSS. Magic leaves 53 nets over the bent poly resistors' bodies that reach no device, and with them the
    operating points of the extracted bistune_diff at ss_cold failed at some codes: tying those nets alone
    still left code 11 failing in a sweep, and ngspice's rshunt, which also shunts every model's internal
    nodes, made the sweeps ten times slower."""
    path = env["dir"] / "cells_tied.spice"
    text = Path(env["netlist"]).read_text()
    lines = text.replace("\n+", " ").splitlines()
    if not any("extracted by Magic" in line for line in lines[:3]):
        path.write_text(text)
        return path
    out, nets = [], set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            nets = set(words[2:])
        elif words and words[0].lower().startswith(".ends") and "VSS" in nets:
            out += [f"rtie{k} {net} VSS 1e12" for k, net in enumerate(sorted(nets - {"VSS", "0"}))]
        elif words and words[0][0] in "cC":
            nets.update(words[1:3])
        elif words and words[0][0] in "xX":
            nets.update([word for word in words[1:] if "=" not in word][:-1])
        out.append(line)
    path.write_text("\n".join(out) + "\n")
    return path


def deck(title, env, code, body, control, ramp=None, board="board.spice", static_pins=True):
    """The dut on its board at one trim code, then the bench's own sources and analyses.

    With ramp (seconds), the supply and the reference current rise together from 0 over that time. On the
    differential board the trim and search pins are static (pins_diff.spice) unless static_pins is false."""
    supply, reference = ("{vdd}", IREF) if ramp is None else (f"pwl(0 0 {ramp:g} {{vdd}})", f"pwl(0 0 {ramp:g} {IREF})")
    return "\n".join(
        [
            title,
            f".include {env['header']}",
            f".include {tied_netlist(env)}",
            f".include {ROOT / 'benches' / board}",
            *([f".include {ROOT / 'benches' / 'pins_diff.spice'}"] if board == "board_diff.spice" and static_pins else []),
            f".param code={code}",
            f"vsup vdd 0 {supply}",
            f"iiref vdd_die iref {reference}",
            body,
            ".control",
            control,
            ".endc",
            ".end",
            "",
        ]
    )


def run(env, name, text):
    """Run one deck in the bench folder; return its log, or raise on any ngspice error."""
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], capture_output=True, text=True)
    log = result.stdout + result.stderr
    (env["dir"] / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}; {'; '.join(errors[:3])}")
    return log


def run_retried(env, name, text, retries=(), command=("ngspice", "-b")):
    """Run one deck in the bench folder; return its log and CPU seconds, or raise on any ngspice error.

    A transient of this core sometimes stops at its first steps with 'timestep too small'; it is run again
    as each of retries (functions of the deck's text) says in turn, and the CPU time of every run is counted.
    command runs the deck, whose file name is added to it."""
    spent = 0.0
    for attempt, change in enumerate((None,) + tuple(retries)):
        try:
            log, cpu = run_once(env, name if change is None else f"{name}_retry{attempt}", text if change is None else change(text), command)
            return log + f"\nretried = {attempt}\n", cpu + spent
        except BenchError as error:
            spent += getattr(error, "cpu", 0.0)
            if "too small" not in str(error) or attempt == len(retries):
                raise


def run_once(env, name, text, command=("ngspice", "-b")):
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    before = os.times()
    result = subprocess.run([*command, path.name], cwd=env["dir"], capture_output=True, text=True)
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


def value(log, name):
    """The number printed as 'name = number'; a missing one is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise BenchError(f"no value printed for {name}")
    return float(found[-1])


def trim_sweep(env):
    """S11 of every code into code00.s2p .. code15.s2p (port 2 at OUT with the mixer in place)."""
    body = "\n".join(
        [
            ".csparam Rbase=50",
            "vport1 lgin 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 port2 vss_die dc 0 ac 1 portnum 2 z0 50",
            "cblock2 port2 out 1u",
        ]
    )
    start, stop, points = SWEEP
    steps = []
    for code in trim.CODES:
        steps += [f"alterparam code={code}", "reset", f"sp lin {points} {start:g} {stop:g}", f"wrs2p code{code:02d}.s2p", "destroy all"]
    run(env, "sweep", deck("trim sweep, all codes", env, 8, body, "\n".join(steps)))
    return {code: trim.sweep_path(env["dir"], code) for code in trim.CODES}


def pick(env):
    """The production trim search: sweep all codes, pick the code with the least worst S11 in band."""
    sweeps = trim_sweep(env)
    code, worst_db = trim.pick_code(sweeps)
    return code, worst_db, sweeps


def differential_sweep(env):
    """The 4-port sweep of every code into code00 .. code15 (wrdata columns, model.diff.read_sweep)."""
    start, stop, points = SWEEP
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for code in trim.CODES:
        steps += [
            f"alterparam code={code}",
            "reset",
            f"sp lin {points} {start:g} {stop:g}",
            f"wrdata code{code:02d} {' '.join(diff.names())}",
            "destroy all",
        ]
    run(env, "sweep", deck("4-port sweep, all codes", env, 8, DIFF_PORTS, "\n".join(steps), board="board_diff.spice"))
    return {code: diff.differential(diff.read_sweep(env["dir"] / f"code{code:02d}")) for code in trim.CODES}


def pick_differential(env):
    """The production trim search on Sdd11: the code with the least worst Sdd11 in band."""
    sweeps = differential_sweep(env)
    code, worst_db = trim.pick_code(sweeps)
    return code, worst_db, sweeps


def guarded(main, name):
    """Run a bench's main; any failed simulation or unusable result exits non-zero with its reason."""
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)

"""The LO detector on the present loop: the production pick p, the loop's phase and the detector's output at p - 2 .. p + 2."""

import cmath
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lo  # noqa: E402
import sweep  # noqa: E402

from model import trim  # noqa: E402

F0 = 2.44e9
SPAN = 2


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def injection(env):
    """The detector's injection alone: its 40 fF MIM from an ac drive into each source, antiphase on the N side."""
    return "\n".join(
        [
            common.quiet_source(env),
            "vdrivep drivep vss_die dc 0 ac 1",
            "vdriven driven vss_die dc 0 ac 1 180",
            "xinjectp drivep srcp cap_cmim w=5.2u l=5.2u",
            "xinjectn driven srcn cap_cmim w=5.2u l=5.2u",
        ]
    )


def phase(env, code):
    """Gate-source voltage of each half against its own drive at 2.44 GHz: lag in degrees and mV for 1 V."""
    control = "\n".join(
        [
            f"ac lin 1 {F0:g} {F0:g}",
            "let ratiop = (v(xdut.gp) - v(srcp)) / (v(drivep) - v(vss_die))",
            "let ration = (v(xdut.gn) - v(srcn)) / (v(driven) - v(vss_die))",
            "let realp = real(ratiop)",
            "let imagp = imag(ratiop)",
            "let realn = real(ration)",
            "let imagn = imag(ration)",
            "print realp imagp realn imagn",
        ]
    )
    log, cpu = common.run(env, f"phase{code:02d}", common.deck("loop phase with the injection alone", env, code, injection(env), control))
    figures = {"cpu_s": cpu}
    for side in ("p", "n"):
        ratio = complex(common.value(log, f"real{side}"), common.value(log, f"imag{side}"))
        figures[f"lag{side}_deg"] = -math.degrees(cmath.phase(ratio))
        figures[f"gain{side}_mv"] = 1e3 * abs(ratio)
    return figures


def balance(codes, differences):
    """Where OUTA - OUTB crosses zero, interpolated between neighbouring codes, or extrapolated from a line fit."""
    for k in range(len(codes) - 1):
        low, high = differences[k], differences[k + 1]
        if low == 0:
            return float(codes[k]), "interpolated"
        if np.sign(low) != np.sign(high):
            return codes[k] + low / (low - high) * (codes[k + 1] - codes[k]), "interpolated"
    if len(codes) < 2:
        return float("nan"), "none"
    slope, offset = np.polyfit(codes, differences, 1)
    return (-offset / slope if slope else float("nan")), "extrapolated"


def main():
    env = common.environment()
    started = time.time()
    result = {"corner": env["corner"], "failed": {}}

    before = children_cpu()
    networks = sweep.sweep(env, "")
    p, worst_db = trim.pick_code(networks)
    result.update(p=p, sdd11_db=worst_db, sweep_cpu_s=children_cpu() - before)
    result["sdd11_per_code_db"] = {code: trim.band_worst_db(network) for code, network in networks.items()}

    codes = [code for code in range(p - SPAN, p + SPAN + 1) if code in trim.CODES]
    result["codes"] = codes
    result["phase"] = {code: phase(env, code) for code in codes}
    lags = [result["phase"][code]["lagp_deg"] for code in codes]
    result["degrees_per_code"] = float(np.mean(np.diff(lags))) if len(lags) > 1 else float("nan")

    result["decisions"] = {}
    for code in codes:
        try:
            result["decisions"][code] = lo.decide(env, code)
        except common.BenchError as error:
            result["failed"][code] = str(error)

    decided = [code for code in codes if code in result["decisions"]]
    zero, how = balance(decided, [result["decisions"][code]["difference_mv"] for code in decided])
    result.update(balance_codes=zero - p, balance_kind=how, wall_s=time.time() - started)
    result["decisions_cpu_s"] = sum(row["cpu_s"] for row in result["decisions"].values())
    result["phase_cpu_s"] = sum(row["cpu_s"] for row in result["phase"].values())
    (env["dir"] / "loop.json").write_text(json.dumps(result, indent=1))

    print(f"code_sweep = {p}")
    print(f"sdd11_sweep_db = {worst_db:.3f}")
    for code in codes:
        print(f"code{code:02d}_lag_deg = {result['phase'][code]['lagp_deg']:.2f}")
        print(f"code{code:02d}_vgs_mv_per_v = {result['phase'][code]['gainp_mv']:.3f}")
        if code in result["decisions"]:
            print(f"code{code:02d}_difference_mv = {result['decisions'][code]['difference_mv']:.4f}")
            print(f"code{code:02d}_dec = {result['decisions'][code]['dec']}")
    print(f"degrees_per_code = {result['degrees_per_code']:.3f}")
    print(f"balance_codes = {result['balance_codes']:.2f}")
    print(f"cpu_s = {result['sweep_cpu_s'] + result['phase_cpu_s'] + result['decisions_cpu_s']:.0f}")
    if result["failed"]:
        raise common.BenchError("; ".join(f"code {code}: {reason}" for code, reason in result["failed"].items()))


if __name__ == "__main__":
    common.guarded(main, "loop")

"""The search's first 64 CLK cycles: power-up from 0 V with the LO detector present and its LO gated off."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

WAIT = 64 / 32e6
RAMP = 100e-9


def main():
    env = common.environment()
    body = "\n".join(
        [
            common.quiet_source(env),
            "xdet xdut.gp xdut.gn srcp srcn lop lon en eqb strobe dec vdd_die vss_die detector_lo",
            "vlop lop vss_die 0",
            "vlon lon vss_die 0",
            "ven en vss_die 0",
            "veqb eqb vss_die 0",
            "vstrobe strobe vss_die 0",
        ]
    )
    control = "\n".join(
        [
            f"tran 1n {WAIT:g} uic",
            f"meas tran gate_v find v(xdut.gp) at={WAIT:g}",
            f"meas tran idd_avg avg i(vsup) from={WAIT - 100e-9:g} to={WAIT:g}",
            "let idd_ma = -idd_avg * 1e3",
            "print gate_v idd_ma",
        ]
    )
    text = common.deck("64 clk cycles of power-up", env, 8, body, control, ".option method=gear")
    text = text.replace("vsup vdd 0 {vdd}", f"vsup vdd 0 pwl(0 0 {RAMP:g} {{vdd}})")
    text = text.replace(f"iiref vdd_die iref {common.IREF}", f"iiref vdd_die iref pwl(0 0 {RAMP:g} {common.IREF})")
    log, cpu = common.run(env, "wait", text)
    print(f"gate_v = {common.value(log, 'gate_v'):.4f}")
    print(f"idd_ma = {common.value(log, 'idd_ma'):.3f}")
    print(f"rf_ns = {WAIT * 1e9:.0f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    common.guarded(main, "wait")

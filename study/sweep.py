"""Production pick on the differential board: 4-port S of every code, Sdd11 by scikit-rf, model.trim's rule."""

import json
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402

from model import trim  # noqa: E402

START, STOP, POINTS = 2.30e9, 2.60e9, 61
WIDE = (2.0e9, 3.4e9, 141)

# each detector as it sits beside the core, off (normal operation) or on
DETECTORS = {
    "": [],
    "lo_off": [
        "xdet xdut.gp xdut.gn srcp srcn lop lon en eqb strobe dec vdd_die vss_die detector_lo",
        "vlop lop vss_die 0",
        "vlon lon vss_die 0",
        "ven en vss_die 0",
        "veqb eqb vss_die 0",
        "vstrobe strobe vss_die 0",
    ],
    "osc_off": ["xdet srcp srcn en vss_die detector_osc", "ven en vss_die 0"],
    "osc_on": ["xdet srcp srcn en vss_die detector_osc", "ven en vss_die {vdd}"],
}


def sweep(env, detector):
    body = "\n".join(
        DETECTORS[detector]
        + [
            ".csparam Rbase=50",
            "vport1 lgp 0 dc 0 ac 1 portnum 1 z0 50",
            "vport2 lgn 0 dc 0 ac 1 portnum 2 z0 50",
            "vport3 port3 vss_die dc 0 ac 1 portnum 3 z0 50",
            "cblock3 port3 outp 1u",
            "vport4 port4 vss_die dc 0 ac 1 portnum 4 z0 50",
            "cblock4 port4 outn 1u",
        ]
    )
    names = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    steps = ["set wr_singlescale", "set wr_vecnames"]
    for code in trim.CODES:
        steps += [
            f"alterparam code={code}",
            "reset",
            f"sp lin {POINTS} {START:g} {STOP:g}",
            f"wrdata code{code:02d}.dat {' '.join(names)}",
            "destroy all",
        ]
    common.run(env, "sweep", common.deck("4-port sweep, all codes", env, 8, body, "\n".join(steps)))
    networks = {}
    for code in trim.CODES:
        data = np.loadtxt(env["dir"] / f"code{code:02d}.dat", skiprows=1)
        s = (data[:, 1::2] + 1j * data[:, 2::2]).reshape(-1, 4, 4)
        single = skrf.Network(frequency=skrf.Frequency.from_f(data[:, 0], unit="hz"), s=s, z0=50)
        # scikit-rf pairs ports 1 and 2 (the inputs), 3 and 4 (the outputs)
        single.se2gmm(p=2)
        dd = skrf.Network(frequency=single.frequency, s=single.s[:, 0, 0], z0=100, name=f"code{code:02d}")
        dd.write_touchstone(str(env["dir"] / f"code{code:02d}"))
        networks[code] = dd
    return networks


def series_resonance_hz(network):
    """Where the differential input's reactance crosses zero, rising, nearest 2.44 GHz."""
    z = network.z[:, 0, 0]
    f = network.f
    crossings = [
        f[k] - z.imag[k] * (f[k + 1] - f[k]) / (z.imag[k + 1] - z.imag[k])
        for k in range(len(f) - 1)
        if z.imag[k] < 0 <= z.imag[k + 1]
    ]
    return min(crossings, key=lambda x: abs(x - 2.44e9)) if crossings else float("nan")


def main():
    env = common.environment()
    networks = sweep(env, sys.argv[1] if len(sys.argv) > 1 else "")
    code, worst_db = trim.pick_code(networks)
    at_2g44 = {c: n.z[np.argmin(abs(n.f - 2.44e9)), 0, 0] for c, n in networks.items()}
    per_code = {
        c: {"sdd11_band_max_db": trim.band_worst_db(n), "series_resonance_ghz": series_resonance_hz(n) / 1e9,
            "zdd_real_ohm": at_2g44[c].real, "zdd_imag_ohm": at_2g44[c].imag}
        for c, n in networks.items()
    }
    (env["dir"] / "sweep.json").write_text(json.dumps({"code": code, "per_code": per_code}, indent=1))
    for c, row in per_code.items():
        print(f"code{c:02d}_sdd11_db = {row['sdd11_band_max_db']:.3f}")
        print(f"code{c:02d}_resonance_ghz = {row['series_resonance_ghz']:.4f}")
        print(f"code{c:02d}_zdd_ohm = {row['zdd_real_ohm']:.2f} {row['zdd_imag_ohm']:+.2f}j")
    print(f"code_sweep = {code}")
    print(f"sdd11_sweep_db = {worst_db:.3f}")


if __name__ == "__main__":
    common.guarded(main, "sweep")

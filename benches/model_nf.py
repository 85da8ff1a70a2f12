"""model bench: the model's NF and S11 at the picked code, fed by block simulations at this corner.

Three simulations of the netlist that signoff gives (the extracted core where it is drawn):
1. the production trim search of the rf bench (S11 of all 16 codes, the picker), which sets the code;
2. the core's two-port between gate and source at 2.44 GHz at every code, on an ideal die with the
   drain held at AC ground: once driven at RFIN with SRC shorted, once driven at SRC with RFIN shorted,
   the gate's voltage probed; from these come gm, Ct, C_M, G_sh, R_g and R_sw (model.lna.core_from_two_port);
3. the rf bench's .noise NF at the picked code.
It prints the model's NF and its worst S11 in band (model), ngspice's NF (the netlist's: extracted where
drawn), and nf_error_db, their difference as an absolute value.
"""

import os
import re

import numpy as np
import skrf

from rf import gain_and_noise
from rfbench import IREF, ROOT, BenchError, environment, guarded, pick, run, value

from model import lna, trim

BOARD = ROOT / "benches" / "board.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def load_coil():
    """Ld and its series resistance at Q 8, as benches/board.spice has them."""
    found = re.findall(r"\bld=(\S+)", BOARD.read_text().lower())
    if len(found) != 1:
        raise BenchError(f"{BOARD}: ld not found")
    ld = spice_number(found[0])
    return ld, lna.W0 * ld / 8


def board():
    """Lg, Ls and the pads as benches/board.spice has them."""
    text = BOARD.read_text().lower()
    params = dict(re.findall(r"\b(lg|ls)=(\S+)", text))
    pads = dict(re.findall(r"^cpad(rf|src) \S+ \S+ (\S+)", text, re.MULTILINE))
    if set(params) != {"lg", "ls"} or set(pads) != {"rf", "src"}:
        raise BenchError(f"{BOARD}: lg, ls, cpadrf or cpadsrc not found")
    return lna.Board(
        lg=spice_number(params["lg"]),
        ls=spice_number(params["ls"]),
        c_pad_in=spice_number(pads["rf"]),
        c_pad_src=spice_number(pads["src"]),
    )


BLOCKS = """model bench: two-port of the core between gate and source at 2.44 GHz, every code
.include {header}
.include {netlist}
.param code=0 drive_in=1 drive_src=0
.param bit0='code-2*floor(code/2)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)'
.param bit3='floor(code/8)-2*floor(code/16)'
xdut rfin src out vdd_die 0 iref t0 t1 t2 t3 bistune
* an ideal die: the supply, the reference current and the trim drivers as on the board, no package
vsup vdd_die 0 {{vdd}}
iiref vdd_die iref {iref}
riref vdd_die iref 1meg
et0 t0drv 0 vdd_die 0 {{bit0}}
et1 t1drv 0 vdd_die 0 {{bit1}}
et2 t2drv 0 vdd_die 0 {{bit2}}
et3 t3drv 0 vdd_die 0 {{bit3}}
rt0 t0drv t0 1k
rt1 t1drv t1 1k
rt2 t2drv t2 1k
rt3 t3drv t3 1k
{drain}
* the two drives: RFIN (SRC shorted), then SRC (RFIN shorted)
vrf rfin 0 dc 0 ac {{drive_in}}
vsrc src 0 dc 0 ac {{drive_src}}
.control
{steps}
.endc
.end
"""

HOT = """* the load coil keeps the drain's dc; 1 uF holds it at ac ground
lld vdd_die ldq {ld:g}
rld ldq out {rld:g}
cout out outac 1u
vout outac vdd_die dc 0"""
# the cold transistor: drain at 0 V, so that M1 and M2 sit in the linear region with no dc current and no gm
COLD = "vout out 0 dc 0"

PROBES = {"vg": "v(xdut.g)", "irf": "i(vrf)", "isrc": "i(vsrc)"}


def ac_runs(env, name, drain, runs):
    """One AC point at 2.44 GHz per (tag, code, drive at RFIN, drive at SRC); per tag the gate's voltage and
    the currents into the core at RFIN and SRC."""
    steps = []
    for tag, code, drive_in, drive_src in runs:
        steps += [f"alterparam code={code}", f"alterparam drive_in={drive_in}", f"alterparam drive_src={drive_src}",
                  "reset", f"ac lin 1 {lna.F_CENTRE:g} {lna.F_CENTRE:g}"]
        names = []
        for probe, expression in PROBES.items():
            for part in ("real", "imag"):
                names.append(f"{tag}_{probe}_{part[:2]}")
                steps.append(f"let {names[-1]} = {part}({expression})")
        steps += [f"print {' '.join(names)}", "destroy all"]
    log = run(env, name, BLOCKS.format(header=env["header"], netlist=env["netlist"], iref=IREF, drain=drain, steps="\n".join(steps)))

    def read(tag, probe):
        return complex(value(log, f"{tag}_{probe}_re"), value(log, f"{tag}_{probe}_im"))

    # ngspice's i(v) flows into the source's + node: the current into the core is its negative
    return {tag: (read(tag, "vg"), -read(tag, "irf"), -read(tag, "isrc")) for tag, *_ in runs}


def two_port(a, b):
    """Gate-source Y-parameters, the DC block's and RFIN's shunt admittance from run a (RFIN driven, SRC at 0)
    and run b (SRC driven, RFIN at 0)."""
    (vg_a, in_a, src_a), (vg_b, in_b, src_b) = a, b
    # with RFIN at 0 V only the DC block carries RFIN's current: in_b = y_dc (0 - vg_b)
    y_dc = -in_b / vg_b
    gate_a, gate_b = y_dc * (1 - vg_a), y_dc * (0 - vg_b)
    y11 = gate_a / vg_a
    y21 = src_a / vg_a
    y12 = gate_b - y11 * vg_b
    y22 = src_b - y21 * vg_b
    return np.array([[y11, y12], [y21, y22]]), y_dc, in_a - gate_a


def cores(env):
    """The model's core at every code, from the biased core's two-ports and the cold transistor's gate resistance."""
    runs = [(f"{d}{code:02d}", code, int(d == "a"), int(d == "b")) for code in trim.CODES for d in "ab"]
    ld, rld = load_coil()
    hot = ac_runs(env, "blocks", HOT.format(ld=ld, rld=rld), runs)
    cold = ac_runs(env, "cold", COLD, runs[:2])
    r_g = lna.branch_resistance(two_port(cold["a00"], cold["b00"])[0])
    y0 = two_port(hot["a00"], hot["b00"])[0]
    result = {}
    for code in trim.CODES:
        y, y_dc, y_in = two_port(hot[f"a{code:02d}"], hot[f"b{code:02d}"])
        result[code] = lna.core_from_two_port(y, y_dc, y_in, lna.F_CENTRE, r_g, y0)
    return result


def main():
    env = environment()
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    code, _, sweeps = pick(env)
    f = trim.load(sweeps[code]).f
    parts = board()
    core = cores(env)
    _, nf_spice_db = gain_and_noise(env, code)
    k_fit = lna.fit_k(nf_spice_db, core[code], parts, temp_k)
    print(f"k_fit = {k_fit:.4f}")
    if lna.K is None:
        raise BenchError("model.lna.K is not set: fit it once at tt from k_fit above")
    nf_model_db = lna.noise_figure_db(core[code], parts, temp_k)
    models = {c: skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=lna.s11(f, core[c], parts), name=f"model code {c}")
              for c in trim.CODES}
    code_model, _ = trim.pick_code(models)
    c = core[code]
    print(f"code = {code}")
    print(f"nf_ngspice_db = {nf_spice_db:.3f}")
    print(f"nf_model_db = {nf_model_db:.3f}")
    print(f"nf_error_db = {abs(nf_model_db - nf_spice_db):.3f}")
    print(f"s11_model_band_max_db = {trim.band_worst_db(models[code]):.3f}")
    print(f"code_model = {code_model}")
    print(f"gm_ms = {c.gm * 1e3:.3f}")
    print(f"ct_ff = {c.ct * 1e15:.2f}")
    print(f"c_m_ff = {c.c_m * 1e15:.2f}")
    print(f"r_g_ohm = {c.r_g:.3f}")
    print(f"r_sw_ohm = {c.r_sw:.3f}")
    print(f"g_sh_us = {c.g_sh * 1e6:.2f}")
    print(f"r_fb_ohm = {c.r_fb:.3f}")
    print(f"g_s_ms = {c.g_s * 1e3:.3f}")
    print(f"s11_ngspice_band_max_db = {trim.band_worst_db(trim.load(sweeps[code])):.3f}")


if __name__ == "__main__":
    guarded(main, "model bench")

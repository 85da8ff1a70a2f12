"""Bistune's model: the input match and the noise figure of the inductively degenerated cascode.

The plan's seed procedure (the design-procedure notes, section "Design Procedure for Inductive Source
Degenerated LNA") sizes the stage from three equations:

    Ct = 1 / (2 w0 Rs Q)          gate-source capacitance for a loaded input Q
    Ls = Rs Ct / gm               source inductance that makes Re(Zin) = Rs
    Lg = 1 / (w0^2 Ct) - Ls       gate inductance that resonates the loop at w0

The model then gives, for one corner and one trim code, from figures that the model bench takes from block
simulations of the core at that corner (gm, Ct, C_M, R_g, R_sw, G_sh, the DC block and the pad side):

    Zin = jw Lg + R_Lg + Z_pad-side( Z_dc + [Z_branch || 1/(jw C_M + G_sh)] )
    Z_branch = R_g + R_sw + R_fb + 1/(jw Ct) + Z_S (1 + gm/(jw Ct)),   Z_S = (jw Ls + R_Ls) || 1/(jw C_S + G_S)
    S11 = (Zin - Rs) / (Zin + Rs)

R_fb is the cascode's and the channel's feedback seen in the branch, G_S the body's transconductance at
the source; both come from the same two-port. With no C_M, R_fb, G_S, DC block or pads and a lossless Ls
this is the plan's Zin = jw(Lg + Ls) + R_Lg +
1/(jw Ct) + gm Ls/Ct + R_g + R_sw; C_M (finding R1) returns to ground at the gate, so Ls stays in the branch.

    F = 1 + (T/T0) [(R_Lg + R_g + R_sw)/Rs + G_sh |Zs'|^2 / Rs] + k (T/T0) (w0/wT),   wT = gm/Ct

T is the corner's temperature and T0 = 290 K (the source resistor sits at 290 K); G_sh is the shunt
conductance at the gate for the code (Rb and the off units' holds), Zs' the source impedance seen back
from the gate. k is fixed once from the typical .noise run (K below) and never refitted per corner.
"""

from dataclasses import dataclass

import numpy as np

T0_KELVIN = 290.0
F_CENTRE = 2.44e9
W0 = 2 * np.pi * F_CENTRE
RS = 50.0

# channel-noise coefficient, fitted once by fit_k at the typical corner at its picked code (code 7) on the
# extracted core: k_fit printed by `signoff sim signoff/bistune.toml model --corner tt` on 2026-12-24, with the
# 60-finger m1, the 12.6 fF units and the source resistor at 290 K (ngspice NF 1.504 dB); kept constant at every
# other corner
K = 1.5762


class ModelError(ValueError):
    """Inputs that the model cannot use."""


def tank_capacitance(rs, q, f0):
    """Ct = 1 / (2 w0 Rs Q): the gate-source capacitance for a loaded input Q at f0."""
    return 1.0 / (2 * (2 * np.pi * f0) * rs * q)


def source_inductance(rs, ct, gm):
    """Ls = Rs Ct / gm: the degeneration that makes Re(Zin) = gm Ls / Ct equal to Rs."""
    return rs * ct / gm


def gate_inductance(f0, ct, ls):
    """Lg = 1 / (w0^2 Ct) - Ls: the rest of the inductance that resonates Ct at f0."""
    return 1.0 / ((2 * np.pi * f0) ** 2 * ct) - ls


@dataclass(frozen=True)
class Board:
    """The parts around the core, as benches/board.spice has them."""

    lg: float  # gate coil, H
    ls: float  # source bond wire, H
    q_lg: float = 30.0
    q_ls: float = 20.0
    c_pad_in: float = 50e-15  # pad at RFIN
    c_pad_src: float = 50e-15  # pad at SRC
    rs: float = RS

    @property
    def r_lg(self):
        return W0 * self.lg / self.q_lg

    @property
    def r_ls(self):
        return W0 * self.ls / self.q_ls


@dataclass(frozen=True)
class Core:
    """The core at one corner and one code, from block simulations at 2.44 GHz."""

    gm: float  # M1's transconductance, S
    ct: float  # gate-source capacitance: M1 and the bank at this code, F
    c_m: float  # gate capacitance to ground (Cgd through the cascode, plates, wiring), F
    g_sh: float  # gate shunt conductance (Rb, off units' holds), S
    r_g: float  # gate resistance, ohm
    r_sw: float  # the bank's switch loss at this code, referred to the gate-source branch, ohm
    c_dc: float  # DC block from RFIN to the gate, F
    r_dc: float = 0.0  # its series loss, ohm
    c_in: float = 0.0  # core capacitance at RFIN to ground (the DC block's bottom plate), F
    c_s: float = 0.0  # core capacitance at SRC to ground, F
    g_s: float = 0.0  # conductance at SRC to ground: the body's transconductance, S
    r_fb: float = 0.0  # the branch's resistance beyond R_g and R_sw: the cascode's feedback, noiseless, ohm

    def __post_init__(self):
        for name in ("gm", "ct", "c_dc"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, not {value!r}")
        for name in ("c_m", "g_sh", "r_g", "r_sw", "r_dc", "c_in", "c_s", "g_s", "r_fb"):
            if not np.isfinite(getattr(self, name)):
                raise ModelError(f"{name} is not a finite number")

    @property
    def wt(self):
        """wT = gm / Ct, the stage's transit frequency with the bank at this code."""
        return self.gm / self.ct


def gate_impedance(f, core, board):
    """Impedance at the gate: the gate-source branch through Ls, in parallel with C_M and G_sh."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    z_s = 1 / (1 / (1j * w * board.ls + board.r_ls) + 1j * w * (core.c_s + board.c_pad_src) + core.g_s)
    branch = core.r_g + core.r_sw + core.r_fb + 1 / (1j * w * core.ct) + z_s * (1 + core.gm / (1j * w * core.ct))
    return 1 / (1 / branch + 1j * w * core.c_m + core.g_sh)


def zin(f, core, board):
    """Impedance that the 50 ohm source sees at the board side of Lg."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    through_dc = core.r_dc + 1 / (1j * w * core.c_dc) + gate_impedance(f, core, board)
    pad_side = 1 / (1 / through_dc + 1j * w * (core.c_in + board.c_pad_in))
    return 1j * w * board.lg + board.r_lg + pad_side


def s11(f, core, board):
    """Reflection at the source: (Zin - Rs) / (Zin + Rs)."""
    z = zin(f, core, board)
    return (z - board.rs) / (z + board.rs)


def source_impedance_at_gate(f, core, board):
    """Zs': the source, Lg and the pad side seen back from the gate through the DC block."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    source = board.rs + board.r_lg + 1j * w * board.lg
    return core.r_dc + 1 / (1j * w * core.c_dc) + 1 / (1 / source + 1j * w * (core.c_in + board.c_pad_in))


def noise_terms(core, board, temp_k, f=F_CENTRE):
    """The noise factor's terms above 1, except the channel's: (series losses, gate shunt)."""
    scale = temp_k / T0_KELVIN
    series = scale * (board.r_lg + core.r_g + core.r_sw) / board.rs
    shunt = scale * core.g_sh * abs(source_impedance_at_gate(f, core, board)) ** 2 / board.rs
    return float(series), float(shunt)


def channel_term(core, temp_k, f=F_CENTRE):
    """(T/T0) (w0/wT): the channel noise's term, to be multiplied by k."""
    return float(temp_k / T0_KELVIN * (2 * np.pi * f) / core.wt)


def noise_factor(core, board, temp_k, k=None, f=F_CENTRE):
    """F = 1 + (T/T0) [(R_Lg + R_g + R_sw)/Rs + G_sh |Zs'|^2/Rs] + k (T/T0) (w0/wT)."""
    k = K if k is None else k
    if k is None or not np.isfinite(k) or k < 0:
        raise ModelError(f"k is {k!r}: fit it once at the typical corner (fit_k) and set model.lna.K")
    if not (np.isfinite(temp_k) and temp_k > 0):
        raise ModelError(f"temperature {temp_k!r} K is not a positive number")
    series, shunt = noise_terms(core, board, temp_k, f)
    return 1 + series + shunt + k * channel_term(core, temp_k, f)


def noise_figure_db(core, board, temp_k, k=None, f=F_CENTRE):
    return float(10 * np.log10(noise_factor(core, board, temp_k, k, f)))


def fit_k(nf_db, core, board, temp_k, f=F_CENTRE):
    """The k that makes the model's NF equal a simulated NF (used once, at the typical corner)."""
    series, shunt = noise_terms(core, board, temp_k, f)
    k = (10 ** (nf_db / 10) - 1 - series - shunt) / channel_term(core, temp_k, f)
    if not k > 0:
        raise ModelError(f"the series and shunt terms alone exceed the simulated NF of {nf_db} dB")
    return float(k)


def core_from_two_port(y, y_dc, y_in, f, r_g, y_code0):
    """The model's core from the two-port Y-parameters between gate and source at frequency f.

    y: 2x2 admittance matrix at (gate, source) with the drain held at AC ground; y_dc the DC block's
    admittance; y_in the core's admittance from RFIN to ground; y_code0 the same two-port at code 0.
    The gate-source branch is -y12, the gate's shunt y11 + y12, the transconductance y12 - y21 and the
    source's shunt y22 + y21 (its conductance is the body's transconductance). r_g is the gate
    resistance of the cold transistor. The switches' loss is what the branch's resistance gained over
    code 0, whose resistance the added capacitance dilutes by (Ct0/Ct)^2; what the branch holds beyond
    R_g and R_sw is the cascode's and the channel's feedback, r_fb, which makes no noise of its own.
    """
    y, y0 = np.asarray(y, dtype=complex), np.asarray(y_code0, dtype=complex)
    if y.shape != (2, 2) or y0.shape != (2, 2) or not (np.all(np.isfinite(y)) and np.all(np.isfinite(y0))):
        raise ModelError(f"need finite 2x2 admittance matrices, got {y!r} and {y0!r}")
    w = 2 * np.pi * f
    z_branch, z_branch0 = -1 / y[0, 1], -1 / y0[0, 1]
    ct, ct0 = -1 / (w * z_branch.imag), -1 / (w * z_branch0.imag)
    r_sw = z_branch.real - z_branch0.real * (ct0 / ct) ** 2
    shunt = y[0, 0] + y[0, 1]
    source = y[1, 1] + y[1, 0]
    z_dc = 1 / y_dc
    return Core(
        gm=float((y[0, 1] - y[1, 0]).real),
        ct=float(ct),
        c_m=float(shunt.imag / w),
        g_sh=float(shunt.real),
        r_g=float(r_g),
        r_sw=float(r_sw),
        r_fb=float(z_branch.real - r_g - r_sw),
        c_dc=float(-1 / (w * z_dc.imag)),
        r_dc=float(z_dc.real),
        c_in=float(np.imag(y_in) / w),
        c_s=float(source.imag / w),
        g_s=float(source.real),
    )


def branch_resistance(y):
    """Series resistance of the gate-source branch, Re(-1/y12)."""
    return float((-1 / np.asarray(y, dtype=complex)[0, 1]).real)

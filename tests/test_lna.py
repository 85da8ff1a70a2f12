"""Known-answer tests of the model (model/lna.py) and of the model bench's two-port reduction."""

import sys
from pathlib import Path

import numpy as np
import pytest

from model import lna

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_nf  # noqa: E402

F0 = 2.4e9
W0 = 2 * np.pi * F0
LOSSLESS = dict(q_lg=1e15, q_ls=1e15, c_pad_in=0.0, c_pad_src=0.0)


def ideal_design(ft=40e9, q=4.0):
    """The plan's first cut: Ct for Q at 2.4 GHz, Ls and Lg from the sizing equations, no parasitics."""
    ct = lna.tank_capacitance(50, q, F0)
    gm = 2 * np.pi * ft * ct
    ls = lna.source_inductance(50, ct, gm)
    lg = lna.gate_inductance(F0, ct, ls)
    core = lna.Core(gm=gm, ct=ct, c_m=0.0, g_sh=0.0, r_g=0.0, r_sw=0.0, c_dc=1.0)
    return core, lna.Board(lg=lg, ls=ls, **LOSSLESS)


def test_ct_for_q4_at_2g4_is_166_ff():
    assert lna.tank_capacitance(50, 4, F0) == pytest.approx(165.8e-15, rel=0.005, abs=0)


def test_ls_for_ft_40_ghz_is_0n2():
    ct = lna.tank_capacitance(50, 4, F0)
    gm = 2 * np.pi * 40e9 * ct  # Ct equal to Cgs: wT = gm / Ct
    assert lna.source_inductance(50, ct, gm) == pytest.approx(0.199e-9, rel=0.005, abs=0)


def test_lg_resonates_the_loop():
    ct, ls = 166e-15, 0.2e-9
    lg = lna.gate_inductance(F0, ct, ls)
    assert lg == pytest.approx(26.29e-9, rel=0.005, abs=0)
    assert 1 / np.sqrt((lg + ls) * ct) == pytest.approx(W0, rel=1e-9, abs=0)


def test_ideal_design_is_matched_at_f0_only():
    core, board = ideal_design()
    assert lna.zin(F0, core, board) == pytest.approx(50 + 0j, abs=0.01)
    f = np.linspace(2.0e9, 2.8e9, 801)
    assert f[np.argmin(np.abs(lna.s11(f, core, board)))] == pytest.approx(F0, abs=1e6)


def test_reactance_sign_below_and_above_resonance():
    core, board = ideal_design()
    # series RLC: capacitive (negative) below f0, inductive above; the values catch a swapped sign
    for f in (2.2e9, 2.6e9):
        w = 2 * np.pi * f
        expected = w * (board.lg + board.ls) - 1 / (w * core.ct)
        z = lna.zin(f, core, board)
        assert z.imag == pytest.approx(expected, rel=1e-6, abs=0)
        assert z.real == pytest.approx(50, rel=1e-6, abs=0)
    assert lna.zin(2.2e9, core, board).imag < -10
    assert lna.zin(2.6e9, core, board).imag > 10


def test_gate_shunt_capacitance_divides_the_real_part():
    # finding R1: Re(Zin) ~ (gm Ls / Ct) (Ct / (Ct + C_M))^2 near resonance, Ls kept out of the shunt's path
    core, board = ideal_design()
    shunted = lna.Core(**{**core.__dict__, "c_m": core.ct})
    z_gate = lna.gate_impedance(F0, shunted, board)
    branch = 1 / (1 / z_gate - 1j * W0 * shunted.c_m)
    assert branch.real == pytest.approx(50, rel=1e-6, abs=0)
    assert z_gate.real == pytest.approx(50 / 4, rel=0.1, abs=0)


def test_noise_factor_terms():
    core, board = ideal_design()
    core = lna.Core(**{**core.__dict__, "r_g": 2.0, "r_sw": 3.0})
    board = lna.Board(lg=board.lg, ls=board.ls, q_lg=30, q_ls=1e15, c_pad_in=0, c_pad_src=0)
    w0 = 2 * np.pi * lna.F_CENTRE
    expected = 1 + (board.r_lg + 5.0) / 50 + 2.0 * w0 / core.wt
    assert lna.noise_factor(core, board, 290.0, k=2.0) == pytest.approx(expected, rel=1e-9, abs=0)
    # every term but the 1 scales with T/T0
    assert lna.noise_factor(core, board, 580.0, k=2.0) - 1 == pytest.approx(2 * (expected - 1), rel=1e-9, abs=0)


def test_gate_shunt_noise_sees_the_source_impedance_back_from_the_gate():
    core, board = ideal_design()
    core = lna.Core(**{**core.__dict__, "g_sh": 1e-4})
    zs = 50 + 1j * 2 * np.pi * lna.F_CENTRE * board.lg
    assert lna.source_impedance_at_gate(lna.F_CENTRE, core, board) == pytest.approx(zs, rel=1e-6, abs=0)
    series, shunt = lna.noise_terms(core, board, 290.0)
    assert series == pytest.approx(0, abs=1e-9)
    assert shunt == pytest.approx(1e-4 * abs(zs) ** 2 / 50, rel=1e-6, abs=0)


def test_fit_k_inverts_the_noise_figure():
    core, board = ideal_design()
    core = lna.Core(**{**core.__dict__, "r_g": 1.0, "g_sh": 2e-5})
    nf = lna.noise_figure_db(core, board, 358.15, k=3.7)
    assert lna.fit_k(nf, core, board, 358.15) == pytest.approx(3.7, rel=1e-9, abs=0)


def test_noise_factor_refuses_a_missing_k_and_a_bad_temperature(monkeypatch):
    core, board = ideal_design()
    monkeypatch.setattr(lna, "K", None)
    with pytest.raises(lna.ModelError, match="fit it once"):
        lna.noise_factor(core, board, 300.0)
    with pytest.raises(lna.ModelError, match="temperature"):
        lna.noise_factor(core, board, -1.0, k=1.0)


def test_core_refuses_a_non_positive_gm():
    with pytest.raises(lna.ModelError, match="gm"):
        lna.Core(gm=0.0, ct=1e-13, c_m=0, g_sh=0, r_g=0, r_sw=0, c_dc=1e-12)


def synthetic_two_port(gm, ct, r, c_m, g_sh, c_s, g_s, f=lna.F_CENTRE):
    w = 2 * np.pi * f
    y_gs = 1 / (r + 1 / (1j * w * ct))
    y_m, y_s = g_sh + 1j * w * c_m, g_s + 1j * w * c_s
    return np.array([[y_gs + y_m, -y_gs], [-y_gs - gm, y_gs + gm + y_s]])


def test_core_from_two_port_recovers_its_elements():
    w = 2 * np.pi * lna.F_CENTRE
    y0 = synthetic_two_port(0.05, 320e-15, -15.0, 180e-15, 1.9e-4, 190e-15, 0.012)
    # code 8: a bank of 180 fF with 12 ohm in parallel with the code-0 branch
    bank = 1 / (12.0 + 1 / (1j * w * 180e-15))
    y8 = y0 + np.array([[bank, -bank], [-bank, bank]])
    y_dc = 1 / (0.05 + 1 / (1j * w * 3.3e-12))
    core = lna.core_from_two_port(y8, y_dc, 1j * w * 23e-15, lna.F_CENTRE, r_g=0.5, y_code0=y0)
    branch = 1 / (1 / (-15.0 + 1 / (1j * w * 320e-15)) + bank)
    assert core.gm == pytest.approx(0.05, rel=1e-9, abs=0)
    assert core.ct == pytest.approx(-1 / (w * branch.imag), rel=1e-9, abs=0)
    assert core.ct == pytest.approx(500e-15, rel=0.02, abs=0)
    assert core.c_m == pytest.approx(180e-15, rel=1e-9, abs=0)
    assert core.g_sh == pytest.approx(1.9e-4, rel=1e-9, abs=0)
    assert core.c_s == pytest.approx(190e-15, rel=1e-9, abs=0)
    assert core.g_s == pytest.approx(0.012, rel=1e-9, abs=0)
    assert core.c_dc == pytest.approx(3.3e-12, rel=1e-9, abs=0)
    assert core.r_dc == pytest.approx(0.05, rel=1e-6, abs=0)
    assert core.c_in == pytest.approx(23e-15, rel=1e-9, abs=0)
    # the bank's loss referred to the branch: 12 ohm diluted by (180/500)^2, within the approximation
    assert core.r_sw == pytest.approx(12.0 * (180 / 500) ** 2, rel=0.1, abs=0)
    assert core.r_g + core.r_sw + core.r_fb == pytest.approx(branch.real, rel=1e-9, abs=0)


def test_bench_two_port_reduction_inverts_the_two_drives():
    """model_nf.two_port from the two drives of a known network: DC block, RFIN shunt and gate-source two-port."""
    w = 2 * np.pi * lna.F_CENTRE
    y = synthetic_two_port(0.05, 500e-15, -5.0, 150e-15, 1.4e-4, 230e-15, 0.012)
    y_dc = 1 / (0.05 + 1 / (1j * w * 3.3e-12))
    y_in = 1j * w * 23e-15

    def drive(v_in, v_src):
        # nodes: RFIN (driven), G (free), SRC (driven); solve G from its KCL, return (vg, i into RFIN, i into SRC)
        vg = (y_dc * v_in - y[0, 1] * v_src) / (y_dc + y[0, 0])
        return vg, y_in * v_in + y_dc * (v_in - vg), y[1, 0] * vg + y[1, 1] * v_src

    found, found_dc, found_in = model_nf.two_port(drive(1, 0), drive(0, 1))
    assert found == pytest.approx(y, rel=1e-9, abs=0)
    assert found_dc == pytest.approx(y_dc, rel=1e-9, abs=0)
    assert found_in == pytest.approx(y_in, rel=1e-9, abs=0)


def test_bench_reads_the_board():
    board = model_nf.board()
    assert board.lg == pytest.approx(10.8e-9, rel=1e-9, abs=0)
    assert board.ls == pytest.approx(1.4e-9, rel=1e-9, abs=0)
    assert board.c_pad_in == pytest.approx(50e-15, rel=1e-9, abs=0)
    assert model_nf.load_coil() == pytest.approx((10e-9, lna.W0 * 10e-9 / 8), rel=1e-9, abs=0)
    assert model_nf.spice_number("47f") == pytest.approx(47e-15, rel=1e-9, abs=0)
    with pytest.raises(model_nf.BenchError):
        model_nf.spice_number("8.7q")

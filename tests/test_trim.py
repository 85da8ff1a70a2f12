import numpy as np
import pytest
import skrf

from model.trim import SweepError, band_worst_db, load, main, pick_code, s11_minimum_hz

F_CENTRE = 2.44e9
GRID = np.arange(2.30e9, 2.60e9 + 1, 0.5e6)


def series_rlc_s11(f, f0, r=50.0, q=4.0):
    """S11 of a series RLC load against 50 ohm, resonant at f0, with w0 L = q r."""
    w, w0 = 2 * np.pi * f, 2 * np.pi * f0
    inductance = q * r / w0
    capacitance = 1 / (w0 ** 2 * inductance)
    z = r + 1j * w * inductance + 1 / (1j * w * capacitance)
    return (z - 50) / (z + 50)


def write_s2p(path, f, s11):
    """Write S11 as ngspice's wrs2p does (S21 = S12 = 0.5, S22 = 0)."""
    lines = ["!2-port S-parameter file", "# Hz S RI R 50"]
    for frequency, value in zip(f, s11):
        lines.append(f" {frequency:e}   {value.real:e}  {value.imag:e}   5e-01  0e+00   5e-01  0e+00   0e+00  0e+00")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_codes(directory, resonances):
    for code, f0 in resonances.items():
        write_s2p(directory / f"code{code:02d}.s2p", GRID, series_rlc_s11(GRID, f0))


def edge_worst_db(f0):
    """Worst |S11| over the band of a resonator tuned inside it: |S11| grows away from f0, so at an edge."""
    return 20 * np.log10(np.max(np.abs(series_rlc_s11(np.array([2.40e9, 2.48e9]), f0))))


@pytest.mark.parametrize("best", [2, 13])
def test_pick_code_finds_the_centred_resonance(tmp_path, best):
    # higher code, lower frequency: 15 MHz a code, code `best` 3 MHz above the band centre
    resonances = {code: F_CENTRE + 3e6 + 15e6 * (best - code) for code in range(16)}
    write_codes(tmp_path, resonances)
    code, worst = pick_code({code: tmp_path / f"code{code:02d}.s2p" for code in range(16)})
    assert code == best
    assert worst == pytest.approx(edge_worst_db(resonances[best]), abs=1e-4)
    assert band_worst_db(load(tmp_path / f"code{best - 1:02d}.s2p")) > worst + 0.5


def test_tie_goes_to_the_lower_code(tmp_path):
    resonances = {code: 2.2e9 + 20e6 * code for code in range(16)}
    resonances[9] = resonances[5] = F_CENTRE
    write_codes(tmp_path, resonances)
    sweeps = {code: tmp_path / f"code{code:02d}.s2p" for code in reversed(range(16))}
    assert pick_code(sweeps)[0] == 5


def test_band_worst_ignores_points_outside_and_interpolates_edges():
    # 0.1 inside the band, 0.9 outside: points outside must not count
    s11 = np.where((GRID >= 2.40e9) & (GRID <= 2.48e9), 0.1, 0.9)
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=s11)
    assert band_worst_db(network) == pytest.approx(-20.0, abs=1e-9)
    # S11 = (f - 2.3 GHz) / 1 GHz on a 5 MHz grid off the edges: 0.18 at 2.48 GHz, 0.1775 at the last point
    f = np.arange(2.3975e9, 2.49e9, 5e6)
    network = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=(f - 2.3e9) / 1e9)
    assert band_worst_db(network) == pytest.approx(20 * np.log10(0.18), abs=1e-9)


def test_explicit_codes_and_one_port_files(tmp_path):
    for code in (3, 4):
        network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=series_rlc_s11(GRID, F_CENTRE + (code - 4) * 30e6))
        network.write_touchstone(str(tmp_path / f"code{code:02d}"))
    sweeps = {code: tmp_path / f"code{code:02d}.s1p" for code in (3, 4)}
    assert pick_code(sweeps, codes=[3, 4])[0] == 4
    with pytest.raises(SweepError, match="no sweep for codes"):
        pick_code(sweeps)
    with pytest.raises(SweepError, match="no codes"):
        pick_code(sweeps, codes=[])


def test_missing_file_fails(tmp_path):
    write_codes(tmp_path, {code: F_CENTRE for code in range(16)})
    (tmp_path / "code07.s2p").unlink()
    with pytest.raises(SweepError, match=r"code07\.s2p: no such file"):
        pick_code({code: tmp_path / f"code{code:02d}.s2p" for code in range(16)})


@pytest.mark.parametrize(
    "text, reason",
    [
        ("hello\nthis is not a touchstone file\n", "not a readable Touchstone"),
        ("", "not a readable Touchstone"),
        ("nan", "non-finite"),
        ("few", "only 5 points"),
        ("narrow", "does not cover"),
    ],
)
def test_garbled_file_fails(tmp_path, text, reason):
    path = tmp_path / "code00.s2p"
    if text == "nan":
        s11 = series_rlc_s11(GRID, F_CENTRE)
        s11[200] = np.nan
        write_s2p(path, GRID, s11)
    elif text == "few":
        f = np.linspace(2.39e9, 2.49e9, 7)
        write_s2p(path, f, series_rlc_s11(f, F_CENTRE))
    elif text == "narrow":
        f = GRID[GRID <= 2.47e9]
        write_s2p(path, f, series_rlc_s11(f, F_CENTRE))
    else:
        path.write_text(text)
    with pytest.raises(SweepError, match=reason) as error:
        load(path)
    assert str(path) in str(error.value)


def test_s11_minimum_on_half_megahertz_grid():
    f0 = 2.44373e9
    network = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=series_rlc_s11(GRID, f0, r=40.0))
    assert abs(s11_minimum_hz(network, 2.40e9, 2.48e9) - f0) < 0.1e6
    with pytest.raises(SweepError, match="edge"):
        s11_minimum_hz(network, 2.45e9, 2.48e9)


def test_command_line(tmp_path, capsys):
    write_codes(tmp_path, {code: F_CENTRE + 15e6 * (6 - code) for code in range(16)})
    assert main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "code = 6"
    assert float(lines[1].split("=")[1]) == pytest.approx(edge_worst_db(F_CENTRE), abs=1e-3)
    (tmp_path / "code11.s2p").unlink()
    assert main([str(tmp_path)]) == 1
    assert "code11.s2p" in capsys.readouterr().err

import numpy as np
import pytest
import skrf

from model import diff, rf

FREQUENCY = skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="hz")


def s_from_y(y, z0=50.0):
    identity = np.eye(len(y))
    return (identity - z0 * y) @ np.linalg.inv(identity + z0 * y)


def network(s):
    return skrf.Network(frequency=FREQUENCY, s=np.repeat(np.asarray(s, dtype=complex)[None], 3, axis=0), z0=50)


def shunt(y, first, second, resistance):
    y[first, first] += 1 / resistance
    y[second, second] += 1 / resistance
    y[first, second] -= 1 / resistance
    y[second, first] -= 1 / resistance


def test_a_resistor_across_the_input_pair():
    # 300 ohm from lgp (port 1) to lgn (port 2), outputs open: the differential mode sees 300 against
    # 100 ohm, Sdd11 = 0.5; the common mode sees an open, Scc11 = 1; pairing ports 1 and 3 gives neither
    y = np.zeros((4, 4), dtype=complex)
    shunt(y, 0, 1, 300.0)
    mixed = diff.mixed_mode(network(s_from_y(y)))
    assert mixed.s[0, 0, 0] == pytest.approx(0.5, abs=1e-12)
    assert mixed.s[0, 2, 2] == pytest.approx(1.0, abs=1e-12)
    assert mixed.s[0, 1, 1] == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(mixed.z0[0], [100, 100, 25, 25])
    assert diff.differential(network(s_from_y(y))).s[0, 0, 0] == pytest.approx(0.5, abs=1e-12)


def test_a_crossed_pair_inverts_only_the_differential_mode():
    # lgp wired to outn and lgn to outp: Sdd21 = -1, Scc21 = +1; straight wires give +1 for both
    through = np.zeros((4, 4))
    through[2, 0] = through[0, 2] = through[3, 1] = through[1, 3] = 1
    crossed = np.zeros((4, 4))
    crossed[3, 0] = crossed[0, 3] = crossed[2, 1] = crossed[1, 2] = 1
    assert diff.differential(network(through)).s[0, 1, 0] == pytest.approx(1.0, abs=1e-12)
    assert diff.common(network(through)).s[0, 1, 0] == pytest.approx(1.0, abs=1e-12)
    assert diff.differential(network(crossed)).s[0, 1, 0] == pytest.approx(-1.0, abs=1e-12)
    assert diff.common(network(crossed)).s[0, 1, 0] == pytest.approx(1.0, abs=1e-12)


def test_mu_of_each_mode_from_a_matched_pad_per_mode():
    # each side a 6 dB pi pad (mu = k^2 = 3.98); a 100 ohm resistor across the output pair loads the
    # differential mode only, so mu_dd falls and mu_cc stays at 3.98 (the two swapped would read the reverse)
    k = 10 ** (6 / 20)
    r1, r2 = 50 * (k + 1) / (k - 1), 25 * (k - 1 / k)
    y = np.zeros((4, 4), dtype=complex)
    for input_port, output_port in ((0, 2), (1, 3)):
        y[input_port, input_port] += 1 / r1 + 1 / r2
        y[output_port, output_port] += 1 / r1 + 1 / r2
        y[input_port, output_port] -= 1 / r2
        y[output_port, input_port] -= 1 / r2
    balanced = network(s_from_y(y))
    mu_dd, mu_cc = diff.mu_modes(balanced)
    assert mu_dd[0] == pytest.approx(k**2, rel=1e-9)
    assert mu_cc[0] == pytest.approx(k**2, rel=1e-9)
    shunt(y, 2, 3, 100.0)
    mu_dd, mu_cc = diff.mu_modes(network(s_from_y(y)))
    assert mu_dd[0] < 0.9 * k**2
    assert mu_cc[0] == pytest.approx(k**2, rel=1e-9)


def test_worst_of_in_either_order():
    results = {3: (1.5, 2e9), 7: (1.2, 5e9), 11: (1.9, 1e9)}
    assert diff.worst_of(results) == (7, 1.2, 5e9)
    assert diff.worst_of(dict(reversed(list(results.items())))) == (7, 1.2, 5e9)
    assert diff.worst_of({9: (1.2, 1e9), 4: (1.2, 2e9)}) == (4, 1.2, 2e9)
    with pytest.raises(diff.SweepError):
        diff.worst_of({})
    with pytest.raises(diff.SweepError):
        diff.worst_of({2: (float("nan"), 1e9)})


def write_sweep(path, s, order=None):
    names = diff.names()
    order = names if order is None else order
    header = "frequency " + " ".join(f"{name} {name}" for name in order)
    rows = []
    for index, f in enumerate(FREQUENCY.f):
        values = []
        for name in order:
            row, column = (int(part) - 1 for part in name.split("_")[1:])
            values += [s[index, row, column].real, s[index, row, column].imag]
        rows.append(" ".join(f"{value:.8e}" for value in [f, *values]))
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def test_read_sweep_places_every_vector_in_any_order(tmp_path):
    s = (np.arange(48) + 1j * np.arange(48)[::-1]).reshape(3, 4, 4) / 100
    read = diff.read_sweep(write_sweep(tmp_path / "straight", s))
    assert np.allclose(read.s, s) and np.allclose(read.f, FREQUENCY.f)
    shuffled = diff.names()[::-1]
    assert np.allclose(diff.read_sweep(write_sweep(tmp_path / "shuffled", s, shuffled)).s, s)


def test_read_sweep_refuses_missing_or_garbled_files(tmp_path):
    s = np.zeros((3, 4, 4), dtype=complex)
    with pytest.raises(diff.SweepError, match="no such file"):
        diff.read_sweep(tmp_path / "absent")
    with pytest.raises(diff.SweepError, match="missing"):
        diff.read_sweep(write_sweep(tmp_path / "short", s, diff.names()[:-1]))
    with pytest.raises(diff.SweepError, match="missing"):
        diff.read_sweep(write_sweep(tmp_path / "twice", s, diff.names()[:-1] + ["s_1_1"]))
    path = write_sweep(tmp_path / "nan", s)
    path.write_text(path.read_text().replace("0.00000000e+00", "nan", 1))
    with pytest.raises(diff.SweepError, match="non-finite"):
        diff.read_sweep(path)
    path = write_sweep(tmp_path / "cut", s)
    path.write_text(path.read_text()[:-40] + "\n")
    with pytest.raises(diff.SweepError, match="columns"):
        diff.read_sweep(path)
    with pytest.raises(diff.SweepError):
        diff.mixed_mode(skrf.Network(frequency=FREQUENCY, s=np.zeros((3, 2, 2)), z0=50))


def test_both_source_halves_at_290_k():
    at_290 = np.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert diff.check_sources_at_t0([3.0 * at_290, 3.0 * at_290], 3.0) == pytest.approx([290.0, 290.0], rel=1e-9)


@pytest.mark.parametrize("hot", [0, 1])
def test_one_source_half_off_290_k_is_refused(hot):
    densities = [np.sqrt(4 * rf.BOLTZMANN * 290 * 50) * 2.0] * 2
    densities[hot] = np.sqrt(4 * rf.BOLTZMANN * 317 * 50) * 2.0
    with pytest.raises(rf.MeasurementError, match=f"half {'pn'[hot]}"):
        diff.check_sources_at_t0(densities, 2.0)


def test_source_check_needs_both_halves_and_numbers():
    at_290 = np.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    with pytest.raises(rf.MeasurementError):
        diff.check_sources_at_t0([at_290], 1.0)
    with pytest.raises(rf.MeasurementError):
        diff.check_sources_at_t0([at_290, float("nan")], 1.0)
    with pytest.raises(rf.MeasurementError):
        diff.check_sources_at_t0([at_290, at_290], 0.0)

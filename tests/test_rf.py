import numpy as np
import pytest
import skrf

from model import rf
from model.rf import (
    MeasurementError,
    dbm_from_emf,
    emf_from_dbm,
    gain_db,
    iip3_dbm,
    im3_frequencies,
    mu,
    mu_min,
    mu_min_at,
    tone_amplitude,
)


def s_from_abcd(a, b, c, d, z0=50.0):
    denominator = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d), 2 * (a * d - b * c)], [2, (-a + b / z0 - c * z0 + d)]]) / denominator


def pi_pad(loss_db):
    """S-parameters of a matched 50 ohm resistive pi pad: shunt R1, series R2, shunt R1."""
    k = 10 ** (loss_db / 20)
    r1, r2 = 50 * (k + 1) / (k - 1), 25 * (k - 1 / k)
    y, z = 1 / r1, r2
    return s_from_abcd(1 + z * y, z, y * (2 + z * y), 1 + z * y)


def test_mu_of_matched_pad():
    # 6 dB pad: R1 = 150.48, R2 = 37.35 ohm; S11 = S22 = 0, S21 = S12 = 1/k = 0.5012, Delta = -0.2512,
    # so mu = 1 / (|0 - Delta * 0| + |S21|^2) = 1 / |S21|^2 = k^2 = 3.981 (not 1/|S21|)
    s = pi_pad(6.0)
    assert abs(s[0, 0]) < 1e-12 and s[1, 0] == pytest.approx(10 ** (-6 / 20), rel=1e-12)
    assert mu(s[None])[0] == pytest.approx(10 ** (6 / 10), rel=1e-9)


def test_mu_of_lossless_series_reactance_is_one():
    # series X = 50 ohm between 50 ohm ports: S11 = S22 = (1 + 2j) / 5, S21 = S12 = (4 - 2j) / 5,
    # Delta = (-3 + 4j) / 5 and Delta conj(S11) = S22, so mu = (1 - 0.2) / (0 + 0.8) = 1;
    # Delta S11 without the conjugate would give 0.8 / (0.8 + 0.8) = 0.5
    s = s_from_abcd(1, 50j, 0, 1)
    assert s[0, 0] == pytest.approx((1 + 2j) / 5, abs=1e-12)
    assert mu(s[None])[0] == pytest.approx(1.0, abs=1e-12)


def test_mu_of_unilateral_amplifier():
    # S12 = 0: mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22| = 4; swapped ports would give 2
    s = np.array([[[0.5, 0], [10, 0.25]], [[0, 0], [10, 0]]], dtype=complex)
    assert mu(s)[0] == pytest.approx(4.0, rel=1e-12)
    assert mu(s)[1] == np.inf


def test_mu_min_over_a_range():
    s = np.array([pi_pad(6.0), s_from_abcd(1, 50j, 0, 1), [[0.5, 0], [10, 0.25]]], dtype=complex)
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="hz"), s=s)
    assert mu_min(network) == pytest.approx(1.0, abs=1e-12)
    assert mu_min(network, 2.5e9, 3e9) == pytest.approx(4.0, rel=1e-12)
    assert mu_min(s, 0.5e9, 1e9, frequency=[1e9, 2e9, 3e9]) == pytest.approx(10 ** 0.6, rel=1e-9)
    with pytest.raises(MeasurementError):
        mu_min(network, 1.2e9, 1.8e9)


def test_mu_min_names_its_frequency_in_either_order():
    s = np.array([pi_pad(6.0), s_from_abcd(1, 50j, 0, 1), [[0.5, 0], [10, 0.25]]], dtype=complex)
    frequency = skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="hz")
    assert mu_min_at(skrf.Network(frequency=frequency, s=s)) == pytest.approx((1.0, 2e9))
    assert mu_min_at(skrf.Network(frequency=frequency, s=s[::-1])) == pytest.approx((1.0, 2e9))
    assert mu_min_at(skrf.Network(frequency=frequency, s=s), f_low=2.5e9) == pytest.approx((4.0, 3e9))
    with pytest.raises(MeasurementError):
        mu_min_at([1.0, 2.0], [1e9])


def test_tone_amplitude():
    f = 10e6
    t = np.arange(2000) / 1e9
    v = 0.2 + 0.3 * np.sin(2 * np.pi * f * t + 0.4) + 0.05 * np.sin(4 * np.pi * f * t) + 1.7 * np.cos(7 * np.pi * f * t)
    assert tone_amplitude(t, v, f) == pytest.approx(0.3, rel=1e-6)
    assert tone_amplitude(t, v, 3.5 * f) == pytest.approx(1.7, rel=1e-6)
    both_ends = np.arange(2001) / 1e9
    assert tone_amplitude(both_ends, 0.3 * np.sin(2 * np.pi * f * both_ends), f) == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(MeasurementError, match="whole number"):
        tone_amplitude(t, v, 10.05e6)
    jittered = t.copy()
    jittered[500] += 0.01e-9
    with pytest.raises(MeasurementError, match="uniformly"):
        tone_amplitude(jittered, v, f)


def test_gain_and_power():
    assert gain_db(1.0, 0.2) == pytest.approx(20.0, abs=1e-12)
    assert dbm_from_emf(2.0) == pytest.approx(10.0, abs=1e-12)
    assert emf_from_dbm(10.0) == pytest.approx(2.0, rel=1e-12)
    assert dbm_from_emf(emf_from_dbm(-37.0, rs=75), rs=75) == pytest.approx(-37.0, abs=1e-12)


def test_im3_frequencies_in_order():
    assert im3_frequencies(2.440e9, 2.441e9) == (2.439e9, 2.442e9)
    assert im3_frequencies(2.441e9, 2.440e9) == (2.439e9, 2.442e9)


@pytest.mark.parametrize("f1, f2", [(2.440e9, 2.441e9), (2.441e9, 2.440e9)])
def test_iip3_of_a_cubic(f1, f2):
    a1, a3 = 10.0, -100.0
    analytic = dbm_from_emf(2 * np.sqrt(4 / 3 * abs(a1 / a3)))
    t = np.arange(32768) * (1e-6 / 32768)
    levels, fundamentals, products = [-30.0, -25.0], [], []
    for pin in levels:
        # the cubic sees the matched input voltage, half the EMF
        amplitude = emf_from_dbm(pin) / 2
        x = amplitude * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
        y = a1 * x + a3 * x ** 3
        fundamentals.append([tone_amplitude(t, y, f) for f in (f1, f2)])
        products.append([tone_amplitude(t, y, f) for f in im3_frequencies(f1, f2)])
    result = iip3_dbm(levels, fundamentals, products)
    assert result.iip3_dbm == pytest.approx(analytic, abs=0.1)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)
    assert result.fundamental_slope == pytest.approx(1.0, abs=0.01)


def test_iip3_takes_the_worst_case_and_sorts_levels():
    # lower level: smaller fundamental 0.5, larger IM3 0.02: -30 + 20 log10(0.5 / 0.02) / 2 = -16.0206 dBm
    rise, rise3 = 10 ** (10 / 20), 10 ** (30 / 20)
    result = iip3_dbm([-20.0, -30.0], [[0.5 * rise, 1.0 * rise], [1.0, 0.5]], [[0.01 * rise3, 0.02 * rise3], [0.02, 0.01]])
    assert result.iip3_dbm == pytest.approx(-30 + 10 * np.log10(25), abs=1e-9)
    assert result.im3_slope == pytest.approx(3.0, abs=1e-9)
    assert result.fundamental_slope == pytest.approx(1.0, abs=1e-9)


def test_iip3_refuses_wrong_slopes():
    with pytest.raises(MeasurementError, match="IM3 slope 2.000"):
        iip3_dbm([-30.0, -20.0], [[1.0, 1.0], [10 ** 0.5, 10 ** 0.5]], [[0.01, 0.01], [0.1, 0.1]])
    with pytest.raises(MeasurementError, match="fundamental slope 0.500"):
        iip3_dbm([-30.0, -20.0], [[1.0, 1.0], [10 ** 0.25, 10 ** 0.25]], [[0.01, 0.01], [0.01 * 10 ** 1.5, 0.01 * 10 ** 1.5]])


def test_noise_figure_of_source_alone_and_of_a_3db_amplifier():
    source_only = np.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(source_only) == pytest.approx(0.0, abs=1e-9)
    assert rf.noise_figure_db(source_only * np.sqrt(2)) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert rf.noise_figure_db(source_only * 2, rs=200) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_refuses_a_noise_below_the_source():
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(0.5 * np.sqrt(4 * rf.BOLTZMANN * 290 * 50))
    with pytest.raises(rf.MeasurementError):
        rf.noise_figure_db(float("nan"))


def test_source_temperature_from_its_own_output_noise():
    at_290 = np.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.source_temperature_k(3.0 * at_290, 3.0) == pytest.approx(290.0, rel=1e-9)
    assert rf.source_temperature_k(3.0 * at_290 * np.sqrt(317 / 290), 3.0) == pytest.approx(317.0, rel=1e-9)
    assert rf.source_temperature_k(at_290, 0.5) == pytest.approx(1160.0, rel=1e-9)
    assert rf.check_source_at_t0(2.0 * at_290, 2.0) == pytest.approx(290.0, rel=1e-9)


def test_a_source_resistor_off_290_k_is_refused():
    at_317 = np.sqrt(4 * rf.BOLTZMANN * 317 * 50)
    with pytest.raises(rf.MeasurementError):
        rf.check_source_at_t0(2.0 * at_317, 2.0)
    with pytest.raises(rf.MeasurementError):
        rf.check_source_at_t0(float("nan"), 2.0)
    with pytest.raises(rf.MeasurementError):
        rf.check_source_at_t0(1e-9, 0.0)

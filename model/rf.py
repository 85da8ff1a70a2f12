from typing import NamedTuple

import numpy as np
import skrf


class MeasurementError(ValueError):
    """A measurement that cannot be reduced to a figure."""


def s_matrix(network_or_s):
    s = network_or_s.s if isinstance(network_or_s, skrf.Network) else np.asarray(network_or_s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or len(s) == 0:
        raise MeasurementError(f"need 2-port S-parameters of shape (N, 2, 2), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("non-finite S-parameters")
    return s


def mu(network_or_s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|) per frequency."""
    s = s_matrix(network_or_s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network_or_s, f_low=None, f_high=None, frequency=None):
    """Least mu over f_low..f_high (inclusive; default the whole sweep).

    The frequencies come from the network, or from frequency (Hz) for an array.
    """
    values = mu(network_or_s)
    if isinstance(network_or_s, skrf.Network):
        frequency = network_or_s.f
    if f_low is None and f_high is None and frequency is None:
        return float(np.min(values))
    return mu_min_at(values, frequency, f_low, f_high)[0]


def mu_min_at(network_or_values, frequency=None, f_low=None, f_high=None):
    """(least mu, its frequency) over f_low..f_high, from a network or from mu values and frequencies."""
    if isinstance(network_or_values, skrf.Network):
        values, frequency = mu(network_or_values), network_or_values.f
    else:
        values = np.asarray(network_or_values, dtype=float)
    if frequency is None or len(frequency) != len(values):
        raise MeasurementError("a frequency range needs one frequency per S-matrix")
    frequency = np.asarray(frequency, dtype=float)
    low = -np.inf if f_low is None else f_low
    high = np.inf if f_high is None else f_high
    inside = np.flatnonzero((frequency >= low) & (frequency <= high))
    if len(inside) == 0:
        raise MeasurementError(f"no frequency in {low:g} to {high:g} Hz")
    least = inside[np.argmin(values[inside])]
    return float(values[least]), float(frequency[least])


def tone_amplitude(t, v, frequency, tolerance=1e-6):
    """Amplitude of the tone at frequency from a uniformly sampled record.

    The record must span a whole number of periods: N samples at step dt cover N dt.
    A record that holds both end points (N - 1 steps whole) drops its last sample.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise MeasurementError("need matching 1-d time and value records of at least 4 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or not frequency > 0:
        raise MeasurementError("non-finite record or non-positive frequency")
    steps = np.diff(t)
    step = (t[-1] - t[0]) / (len(t) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > tolerance * step:
        raise MeasurementError("the record is not uniformly sampled")
    if frequency * step >= 0.5:
        raise MeasurementError(f"{frequency:g} Hz is above the Nyquist frequency {0.5 / step:g} Hz")
    for count in (len(t), len(t) - 1):
        cycles = frequency * count * step
        periods = round(cycles)
        if periods >= 1 and abs(cycles - periods) <= tolerance * cycles:
            n = np.arange(count)
            return float(2 * np.abs(np.sum(v[:count] * np.exp(-2j * np.pi * periods * n / count))) / count)
    raise MeasurementError(f"the record holds {frequency * len(t) * step:.6f} periods of {frequency:g} Hz, not a whole number")


def gain_db(vout_amplitude, source_emf_amplitude):
    """Voltage gain from the available source voltage (half the EMF of a matched source)."""
    if not source_emf_amplitude != 0:
        raise MeasurementError("zero source EMF")
    return float(20 * np.log10(abs(vout_amplitude) / (abs(source_emf_amplitude) / 2)))


def dbm_from_emf(emf_amplitude, rs=50.0):
    """Available power emf^2 / (8 rs) of a source of that EMF amplitude, in dBm."""
    return float(10 * np.log10(abs(emf_amplitude) ** 2 / (8 * rs) / 1e-3))


def emf_from_dbm(power_dbm, rs=50.0):
    """EMF amplitude of a source whose available power is power_dbm."""
    return float(np.sqrt(8 * rs * 1e-3 * 10 ** (power_dbm / 10)))


def im3_frequencies(f1, f2):
    """(2 f_low - f_high, 2 f_high - f_low), lower first, whichever tone is given first."""
    low, high = sorted((f1, f2))
    if not 0 < low < high or 2 * low - high <= 0:
        raise MeasurementError(f"tones {f1:g} and {f2:g} Hz give no positive IM3 pair")
    return 2 * low - high, 2 * high - low


class Intercept(NamedTuple):
    iip3_dbm: float
    im3_slope: float
    fundamental_slope: float


def iip3_dbm(pin_dbm, fundamental_amplitudes, im3_amplitudes):
    """Two-tone IIP3 at the lower of two input levels, with the IM3 and fundamental slopes.

    pin_dbm: available input power per tone at each level. fundamental_amplitudes
    and im3_amplitudes: at each level, the output amplitudes of the two fundamentals
    and of the two IM3 products, in either order. The worst case is used: the smaller
    fundamental against the larger IM3 product, IIP3 = Pin + (P_fund - P_im3) / 2.
    Refused unless the IM3 slope is 3 +/- 0.5 and the fundamental slope 1 +/- 0.2.
    """
    if len(pin_dbm) != 2 or len(fundamental_amplitudes) != 2 or len(im3_amplitudes) != 2:
        raise MeasurementError("need two input levels")
    levels = []
    for pin, fundamentals, products in zip(pin_dbm, fundamental_amplitudes, im3_amplitudes):
        fundamental, product = min(np.abs(fundamentals)), max(np.abs(products))
        if not (fundamental > 0 and product > 0 and np.isfinite(pin)):
            raise MeasurementError(f"no positive tone amplitudes at {pin} dBm")
        levels.append((float(pin), 20 * np.log10(fundamental), 20 * np.log10(product)))
    (pin_low, fundamental_low, im3_low), (pin_high, fundamental_high, im3_high) = sorted(levels)
    if pin_high - pin_low < 0.1:
        raise MeasurementError("the two input levels must differ by at least 0.1 dB")
    im3_slope = (im3_high - im3_low) / (pin_high - pin_low)
    fundamental_slope = (fundamental_high - fundamental_low) / (pin_high - pin_low)
    if abs(im3_slope - 3) > 0.5 or abs(fundamental_slope - 1) > 0.2:
        raise MeasurementError(
            f"IM3 slope {im3_slope:.3f} dB/dB (3 +/- 0.5 needed), fundamental slope "
            f"{fundamental_slope:.3f} dB/dB (1 +/- 0.2 needed): noise or compression"
        )
    return Intercept(float(pin_low + (fundamental_low - im3_low) / 2), float(im3_slope), float(fundamental_slope))


BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0


def noise_figure_db(input_noise_density, rs=50.0):
    """NF from the equivalent input noise voltage density (V/sqrt(Hz)) referred to the source EMF.

    The source resistor must sit at 290 K, so its own share is exactly 4 k T0 Rs.
    """
    density = float(input_noise_density)
    if not (np.isfinite(density) and density > 0):
        raise MeasurementError(f"input noise density {input_noise_density!r} is not a positive number")
    factor = density**2 / (4 * BOLTZMANN * T0_KELVIN * rs)
    if factor < 1:
        raise MeasurementError(f"noise factor {factor:.4f} below 1: the source resistor is not at 290 K or not in the path")
    return float(10 * np.log10(factor))


def source_temperature_k(source_output_density, gain, rs=50.0):
    """The temperature at which the source resistor made its noise, from its own output noise density
    (V/sqrt(Hz), ngspice's per-device summary) and the voltage gain from the source EMF to the output."""
    density, gain = float(source_output_density), float(gain)
    if not (np.isfinite(density) and density > 0 and np.isfinite(gain) and gain > 0):
        raise MeasurementError(f"source noise {source_output_density!r} or gain {gain!r} is not a positive number")
    return float((density / gain) ** 2 / (4 * BOLTZMANN * rs))


def check_source_at_t0(source_output_density, gain, rs=50.0, tolerance_k=0.5):
    """Refuse a noise figure whose source resistor was not at 290 K."""
    temp_k = source_temperature_k(source_output_density, gain, rs)
    if abs(temp_k - T0_KELVIN) > tolerance_k:
        raise MeasurementError(f"the source resistor made its noise at {temp_k:.2f} K, not at {T0_KELVIN:g} K")
    return temp_k

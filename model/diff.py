"""Mixed-mode figures of the differential amplifier from its single-ended 4-port sweeps.

Ports are numbered as the benches place them: 1 at lgp, 2 at lgn, 3 at outp, 4 at outn. scikit-rf's se2gmm
pairs neighbouring ports (1 with 2, 3 with 4) and takes the first of a pair as the positive side.
"""

from pathlib import Path

import numpy as np
import skrf

from model import rf

PORTS = 4
Z0 = 50.0
DIFFERENTIAL = (0, 1)
COMMON = (2, 3)


class SweepError(ValueError):
    """A 4-port sweep that cannot be used: missing, unreadable, incomplete or off band."""


def names(ports=PORTS):
    return [f"s_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def read_sweep(path, ports=PORTS):
    """An ngspice sweep written by wrdata under wr_singlescale and wr_vecnames, every s_i_j once, any order.

    Each complex vector takes two columns (real, imaginary) under its name; the first column is frequency.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SweepError(f"{path}: no data")
    header = lines[0].split()
    if not header or header[0] != "frequency" or len(header) % 2 != 1:
        raise SweepError(f"{path}: header {lines[0][:60]!r} is not frequency and pairs of columns")
    columns = header[1:]
    vectors = columns[0::2]
    if columns[1::2] != vectors:
        raise SweepError(f"{path}: the columns do not come in real and imaginary pairs")
    wanted = names(ports)
    if sorted(vectors) != sorted(wanted):
        missing = sorted(set(wanted) - set(vectors))
        extra = sorted(set(vectors) - set(wanted))
        raise SweepError(f"{path}: vectors missing {missing}, unexpected or repeated {extra}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(header) for row in rows):
        raise SweepError(f"{path}: rows do not all have {len(header)} columns")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise SweepError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise SweepError(f"{path}: frequencies are not strictly increasing")
    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for index, name in enumerate(vectors):
        row, column = (int(part) for part in name.split("_")[1:])
        s[:, row - 1, column - 1] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=path.name)


def mixed_mode(network):
    """The mixed-mode 4-port (d1, d2, c1, c2) of a single-ended 4-port (p1, n1, p2, n2).

    The differential ports see 2 z0 and the common-mode ports z0 / 2.
    """
    if not isinstance(network, skrf.Network) or network.nports != PORTS:
        raise SweepError(f"need a single-ended 4-port network, got {getattr(network, 'nports', type(network).__name__)}")
    if not np.all(np.isfinite(network.s)):
        raise SweepError("non-finite S-parameters")
    converted = network.copy()
    converted.se2gmm(p=2)
    return converted


def mode(network, ports):
    """The 2-port of one mode (DIFFERENTIAL or COMMON) of a mixed-mode 4-port, with its own z0."""
    index = list(ports)
    return skrf.Network(
        frequency=network.frequency,
        s=network.s[:, index][:, :, index],
        z0=network.z0[:, index],
        name=f"{network.name}:{'dd' if tuple(ports) == DIFFERENTIAL else 'cc'}",
    )


def differential(network):
    """Sdd of a single-ended 4-port: Sdd11 is the balanced input's reflection at 100 ohm."""
    return mode(mixed_mode(network), DIFFERENTIAL)


def common(network):
    """Scc of a single-ended 4-port, at 25 ohm."""
    return mode(mixed_mode(network), COMMON)


def mu_modes(network):
    """Edwards-Sinsky mu of the differential-mode and of the common-mode 2-port, per frequency."""
    mixed = mixed_mode(network)
    return rf.mu(mode(mixed, DIFFERENTIAL)), rf.mu(mode(mixed, COMMON))


def worst_of(results):
    """(key, value, frequency) of the least value in {key: (value, frequency)}; ties go to the lowest key."""
    if not results:
        raise SweepError("nothing to choose from")
    key = min(sorted(results), key=lambda item: results[item][0])
    value, frequency = results[key]
    if not np.isfinite(value):
        raise SweepError(f"non-finite value at {key}")
    return key, value, frequency


def check_sources_at_t0(source_output_densities, gain, rs=Z0, tolerance_k=0.5):
    """Refuse a noise figure unless every source half made its noise at 290 K.

    source_output_densities: each half's own output noise density (V/sqrt(Hz)); gain: the voltage gain from
    the differential source EMF to the output. A noise voltage in series with one half enters as the
    same differential EMF, so in a balanced circuit both halves share that gain.
    """
    densities = list(source_output_densities)
    if len(densities) != 2:
        raise rf.MeasurementError(f"need the noise of both source halves, got {len(densities)}")
    temperatures = []
    for half, density in zip(("p", "n"), densities):
        try:
            temperatures.append(rf.check_source_at_t0(density, gain, rs, tolerance_k))
        except rf.MeasurementError as error:
            raise rf.MeasurementError(f"source half {half}: {error}") from None
    return temperatures

import sys
from pathlib import Path

import numpy as np
import skrf

F_LOW = 2.40e9
F_HIGH = 2.48e9
CODES = tuple(range(16))
TIE_DB = 1e-9
MINIMUM_BAND_POINTS = 9


class SweepError(ValueError):
    """A sweep that cannot be used: missing, unreadable, incomplete or off band."""


def s11(network):
    return network.s[:, 0, 0]


def check(network, name="network", f_low=F_LOW, f_high=F_HIGH):
    """Raise SweepError unless the network holds finite S11 over f_low..f_high.

    The band must lie within the sweep and hold at least MINIMUM_BAND_POINTS
    sweep points (10 MHz steps or finer over 2.40 to 2.48 GHz).
    """
    if not isinstance(network, skrf.Network):
        raise SweepError(f"{name}: not a network but {type(network).__name__}")
    if not f_low < f_high:
        raise SweepError(f"{name}: empty band {f_low:g} to {f_high:g} Hz")
    f = network.f
    if network.s.ndim != 3 or network.nports not in (1, 2) or len(f) == 0:
        raise SweepError(f"{name}: no S11 values ({network.nports} ports, {len(f)} points)")
    if not np.all(np.isfinite(f)) or not np.all(np.isfinite(network.s)):
        raise SweepError(f"{name}: non-finite frequency or S-parameter values (NaN or inf)")
    if np.any(np.diff(f) <= 0):
        raise SweepError(f"{name}: frequencies are not strictly increasing")
    if f[0] > f_low or f[-1] < f_high:
        raise SweepError(
            f"{name}: sweep {f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz does not cover "
            f"{f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz"
        )
    inside = np.count_nonzero((f >= f_low) & (f <= f_high))
    if inside < MINIMUM_BAND_POINTS:
        raise SweepError(f"{name}: only {inside} points in the band, at least {MINIMUM_BAND_POINTS} needed")
    return network


def load(path, f_low=F_LOW, f_high=F_HIGH):
    """Read one .s1p or .s2p Touchstone file and check it."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    if path.suffix.lower() not in (".s1p", ".s2p"):
        raise SweepError(f"{path}: not a .s1p or .s2p file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise SweepError(f"{path}: not a readable Touchstone file ({type(error).__name__}: {error})") from None
    return check(network, str(path), f_low, f_high)


def as_network(sweep, f_low=F_LOW, f_high=F_HIGH):
    if isinstance(sweep, skrf.Network):
        return check(sweep, sweep.name or "network", f_low, f_high)
    return load(sweep, f_low, f_high)


def band_worst_db(network, f_low=F_LOW, f_high=F_HIGH):
    """Largest |S11| in dB over f_low..f_high.

    Taken over the sweep points inside the band and S11 at the two band edges,
    interpolated linearly in real and imaginary part between the neighbouring points.
    """
    check(network, network.name or "network", f_low, f_high)
    f = network.f
    gamma = s11(network)
    inside = gamma[(f >= f_low) & (f <= f_high)]
    edges = np.interp([f_low, f_high], f, gamma.real) + 1j * np.interp([f_low, f_high], f, gamma.imag)
    worst = np.max(np.abs(np.concatenate([inside, edges])))
    return float(20 * np.log10(worst))


def pick_code(sweeps, codes=None, f_low=F_LOW, f_high=F_HIGH):
    """Return (code, worst_db) for the code with the least worst-case |S11| over the band.

    sweeps maps code to a network or a Touchstone path. All 16 codes are required
    unless codes names the ones to choose from. Codes within TIE_DB of the best go
    to the lowest of them.
    """
    codes = CODES if codes is None else tuple(codes)
    if not codes:
        raise SweepError("no codes to pick from")
    unknown = sorted(set(codes) - set(CODES))
    if unknown:
        raise SweepError(f"codes outside 0..15: {unknown}")
    missing = sorted(set(codes) - set(sweeps))
    if missing:
        raise SweepError(f"no sweep for codes {missing}")
    worst = {code: band_worst_db(as_network(sweeps[code], f_low, f_high), f_low, f_high) for code in sorted(set(codes))}
    least = min(worst.values())
    code = min(code for code, value in worst.items() if value <= least + TIE_DB)
    return code, worst[code]


def s11_minimum_hz(network, f_low=None, f_high=None):
    """Frequency of the |S11| minimum within f_low..f_high (default: the whole sweep).

    The discrete minimum of |S11|^2 (a parabola in frequency near a resonance) is
    refined by the vertex of the parabola through it and its two neighbours.
    A minimum on the first or last point of the range is refused.
    """
    if not isinstance(network, skrf.Network):
        raise SweepError(f"network: not a network but {type(network).__name__}")
    f = network.f
    f_low = f[0] if f_low is None else f_low
    f_high = f[-1] if f_high is None else f_high
    name = network.name or "network"
    check(network, name, f_low, f_high)
    window = (f >= f_low) & (f <= f_high)
    x = f[window]
    y = np.abs(s11(network)[window]) ** 2
    k = int(np.argmin(y))
    if k == 0 or k == len(x) - 1:
        raise SweepError(f"{name}: the |S11| minimum lies on the edge of {f_low:g} to {f_high:g} Hz, not inside")
    (x0, x1, x2), (y0, y1, y2) = x[k - 1 : k + 2], y[k - 1 : k + 2]
    numerator = (x1 - x0) ** 2 * (y1 - y2) - (x1 - x2) ** 2 * (y1 - y0)
    denominator = (x1 - x0) * (y1 - y2) - (x1 - x2) * (y1 - y0)
    if denominator == 0:
        return float(x1)
    return float(x1 - 0.5 * numerator / denominator)


def sweep_path(directory, code):
    """DIR/codeNN.s2p or DIR/codeNN.s1p (NN two digits); exactly one of them must exist."""
    found = [path for path in (Path(directory) / f"code{code:02d}{suffix}" for suffix in (".s2p", ".s1p")) if path.is_file()]
    if len(found) > 1:
        raise SweepError(f"{found[0]} and {found[1]}: two sweeps for code {code}")
    return found[0] if found else Path(directory) / f"code{code:02d}.s2p"


def main(arguments=None):
    """python3 -m model.trim DIR: pick the code from DIR/code00.s2p .. DIR/code15.s2p (or .s1p)."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m model.trim DIR", file=sys.stderr)
        return 2
    try:
        code, worst = pick_code({code: sweep_path(arguments[0], code) for code in CODES})
    except SweepError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"s11_band_max_db = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

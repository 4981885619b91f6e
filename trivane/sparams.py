"""Two-port stability from Touchstone files."""

from pathlib import Path

import numpy as np
import skrf

from .spice_data import DataError


def read_touchstone(path):
    """Frequency (Hz) and S (n x 2 x 2) of a two-port Touchstone file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise DataError(f"{path}: not a readable Touchstone file ({error})") from None
    if network.s.shape[1:] != (2, 2) or network.s.shape[0] == 0:
        raise DataError(f"{path}: not a two-port with data")
    if not np.all(np.isfinite(network.s)):
        raise DataError(f"{path}: an S-parameter is not finite")
    return network.f, network.s


def rollett(s):
    """Rollett's K (scikit-rf's stability factor) and |delta| for each frequency of S (n x 2 x 2)."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] == 0:
        raise DataError("S must be a non-empty n x 2 x 2 array")
    network = skrf.Network(f=np.arange(1, s.shape[0] + 1), s=s, f_unit="Hz")
    return network.stability, np.abs(np.linalg.det(s))


def worst_stability(files, f_min=0.1e9, f_max=10e9):
    """Least K and largest |delta| over the files, within f_min to f_max."""
    files = list(files)
    if not files:
        raise DataError("no Touchstone file to judge")
    k_min, delta_max = np.inf, -np.inf
    for path in files:
        frequency, s = read_touchstone(path)
        inside = (frequency >= f_min * (1 - 1e-9)) & (frequency <= f_max * (1 + 1e-9))
        if frequency[inside].min() > f_min * 1.001 or frequency[inside].max() < f_max * 0.999:
            raise DataError(f"{path}: the sweep does not cover {f_min:g} to {f_max:g} Hz")
        k, delta = rollett(s[inside])
        k_min = min(k_min, float(k.min()))
        delta_max = max(delta_max, float(delta.max()))
    return k_min, delta_max

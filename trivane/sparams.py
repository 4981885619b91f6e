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
    """Rollett's K and |delta| for each frequency of S (n x 2 x 2)."""
    s = np.asarray(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    product = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * product)
    k = np.where(product == 0, np.inf, k)
    return k, np.abs(delta)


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

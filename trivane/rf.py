"""Small-signal figures of the LNA: gain, band ripple, input match and noise figure."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND_HZ = (2.402e9, 2.480e9)
CENTRE_HZ = 2.44e9


def _at(frequency, values, target_hz):
    frequency = np.asarray(frequency, dtype=float)
    if target_hz < frequency.min() or target_hz > frequency.max():
        raise ValueError(f"{target_hz:g} Hz lies outside the sweep {frequency.min():g} to {frequency.max():g} Hz")
    return np.interp(target_hz, frequency, values)


def _in_band(frequency, band):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise ValueError(f"fewer than two sweep points in {band[0]:g} to {band[1]:g} Hz")
    if frequency[inside].min() > band[0] * (1 + 1e-6) or frequency[inside].max() < band[1] * (1 - 1e-6):
        raise ValueError("the sweep does not reach both band edges")
    return inside


def voltage_gain_db(v_out, v_emf):
    """Gain from the source's available voltage (half its EMF) to the load, in dB."""
    return 20 * np.log10(np.abs(v_out) / (np.abs(v_emf) / 2))


def gain_at_db(frequency, v_out, v_emf, target_hz=CENTRE_HZ):
    return float(_at(frequency, voltage_gain_db(v_out, v_emf), target_hz))


def ripple_db(frequency, v_out, v_emf, band=BAND_HZ):
    """In-band peak gain less the lowest in-band gain."""
    gain = voltage_gain_db(v_out, v_emf)[_in_band(frequency, band)]
    return float(gain.max() - gain.min())


def s11_from_port(v_port, v_emf):
    """S11 of a port fed from a matched source: the port voltage is (1 + S11) EMF / 2."""
    return 2 * np.asarray(v_port) / np.asarray(v_emf) - 1


def worst_s11_db(frequency, v_port, v_emf, band=BAND_HZ):
    """Largest |S11| in the band, in dB."""
    s11 = s11_from_port(v_port, v_emf)[_in_band(frequency, band)]
    return float(20 * np.log10(np.abs(s11).max()))


def noise_figure_db(frequency, input_noise, source_ohm, target_hz=CENTRE_HZ):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a source resistor held at 290 K."""
    density = float(_at(frequency, np.abs(input_noise), target_hz))
    source_density = np.sqrt(4 * BOLTZMANN * T0 * source_ohm)
    if density < source_density * (1 - 1e-6):
        raise ValueError("input noise below the source resistor's own noise: the source is not at 290 K")
    return float(20 * np.log10(density / source_density))


def best_code(gains_db):
    """Code with the largest gain, and that gain. Ties go to the lower code."""
    gains = np.asarray(gains_db, dtype=float)
    if gains.ndim != 1 or gains.size == 0 or not np.all(np.isfinite(gains)):
        raise ValueError("gains must be a non-empty list of finite numbers")
    code = int(np.argmax(gains))
    return code, float(gains[code])


def peak_position(levels_db):
    """Fractional index of the peak, from a parabola through the largest level and its neighbours.

    A peak on either end of the list cannot be bracketed, so the end itself is returned.
    """
    levels = np.asarray(levels_db, dtype=float)
    if levels.ndim != 1 or levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a list of at least three finite numbers")
    index = int(np.argmax(levels))
    if index in (0, levels.size - 1):
        return float(index)
    below, peak, above = levels[index - 1:index + 2]
    curvature = below - 2 * peak + above
    if curvature == 0:
        return float(index)
    return index + 0.5 * (below - above) / curvature


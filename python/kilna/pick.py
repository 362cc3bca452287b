"""Band picks"""

import numpy as np

TOLERANCE = 1e-6  # relative: 1 kHz at 1 GHz, far under any grid step the benches use


class PickError(ValueError):
    """A band or frequency that the sweep does not hold, or values that have no order."""


def band(frequency, low, high, tolerance=TOLERANCE):
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    if not inside.any():
        span = f"{frequency[0]:g} to {frequency[-1]:g} Hz" if frequency.size else "no point"
        raise PickError(f"no point in the band {low:g} to {high:g} Hz; the sweep holds {span}")
    return inside


def least(frequency, values, low, high):
    return _pick(np.argmin, frequency, values, low, high)


def most(frequency, values, low, high):
    return _pick(np.argmax, frequency, values, low, high)


def _pick(choose, frequency, values, low, high):
    """(frequency, value) of the chosen point in the band."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values)
    if values.shape != frequency.shape:
        raise PickError(f"{values.size} values for {frequency.size} frequencies")
    if np.iscomplexobj(values):
        raise PickError("complex values have no order: pick from magnitudes or dB")
    where = np.flatnonzero(band(frequency, low, high))
    if np.isnan(values[where]).any():
        raise PickError(f"the value at {frequency[where][np.isnan(values[where])][0]:g} Hz is nan")
    index = where[choose(values[where])]
    return frequency[index], values[index]


def at(frequency, values, target, tolerance=TOLERANCE):
    """The value at the sweep's point at target; no interpolation."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency.size:
        raise PickError(f"no point at {target:g} Hz: the sweep is empty")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > tolerance * abs(target):
        raise PickError(f"no point at {target:g} Hz; the nearest is {frequency[index]:g} Hz")
    return np.asarray(values)[index]

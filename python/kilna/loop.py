"""Loop gain by double injection"""

import numpy as np

from .pick import PickError, band


def return_ratio(voltage_run, current_run):
    """T from Tian's double injection at one break point.

    Each run gives (v, i): v is the node on the loop-input side of the probe, i the probe source's current
    (ngspice's branch current, + terminal on that node). voltage_run has the probe's voltage source at 1,
    current_run the current source into the node at 1. T is positive at DC for negative feedback.
    """
    (v1, i1), (v2, i2) = voltage_run, current_run
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v1, i1, v2, i2))
    if not v1.shape == i1.shape == v2.shape == i2.shape:
        raise PickError("the two injection runs differ in length")
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, ratio):
    """(unity frequency, phase margin in degrees) at the first fall of |T| through 1, interpolated in log f."""
    frequency, ratio = np.asarray(frequency, dtype=float), np.asarray(ratio, dtype=complex)
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if magnitude[0] < 1 or not falls.size:
        raise PickError("the loop gain does not fall through 1 in the sweep")
    index = falls[0]
    weight = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    unity = np.exp(np.log(frequency[index]) + weight * np.log(frequency[index + 1] / frequency[index]))
    return unity, 180 + phase[index] + weight * (phase[index + 1] - phase[index])


def modulus_margin(frequency, ratio, low, high):
    """Least |1 + T| over low to high."""
    inside = band(frequency, low, high)
    return float(np.min(np.abs(1 + np.asarray(ratio, dtype=complex)[inside])))

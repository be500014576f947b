import math
import numbers

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)


class MeasureError(ValueError):
    pass


# CHECKS

def real_values(values, what):
    """Return values as a 1-D float array, refusing a non-zero imaginary part or a non-finite value."""
    array = np.asarray(values)
    if array.dtype.kind not in "iufc":
        raise MeasureError(f"{what}: not numbers")
    if array.ndim != 1:
        raise MeasureError(f"{what}: expected one row of values, got shape {array.shape}")
    if np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise MeasureError(f"{what}: complex values where real ones are expected")
        array = array.real
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: non-finite value at index {int(np.argmin(np.isfinite(array)))}")
    return array


def sweep(freq_hz, values, what, least=2):
    """Return the checked frequencies and values of one sweep."""
    freq_hz = real_values(freq_hz, f"{what} frequencies")
    values = np.asarray(values)
    if values.dtype.kind not in "iufc":
        raise MeasureError(f"{what}: not numbers")
    if values.ndim != 1 or len(values) != len(freq_hz):
        raise MeasureError(f"{what}: {values.size} values against {len(freq_hz)} frequencies")
    if len(freq_hz) < least:
        raise MeasureError(f"{what}: {len(freq_hz)} points, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: non-finite value at index {int(np.argmin(np.isfinite(values)))}")
    if freq_hz[0] <= 0:
        raise MeasureError(f"{what}: first frequency {freq_hz[0]:g} Hz is not positive")
    if np.any(np.diff(freq_hz) <= 0):
        index = int(np.argmax(np.diff(freq_hz) <= 0))
        raise MeasureError(f"{what}: frequencies not strictly increasing at index {index + 1}")
    return freq_hz, values


def finite_number(value):
    return isinstance(value, numbers.Real) and math.isfinite(value)


def inside(freq_hz, at_hz, what):
    if not finite_number(at_hz):
        raise MeasureError(f"{what}: target frequency {at_hz!r} is not a finite number")
    if not freq_hz[0] <= at_hz <= freq_hz[-1]:
        raise MeasureError(f"{what}: {at_hz:g} Hz lies outside the sweep, {freq_hz[0]:g} to {freq_hz[-1]:g} Hz")


def decibels(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{what}: zero magnitude at index {int(np.argmax(magnitude == 0))}")
    return 20 * np.log10(magnitude)


# MEASUREMENTS

def magnitude_at(freq_hz, response, at_hz):
    """Return |H| at at_hz, interpolated linearly in dB over log f between the neighbouring points."""
    freq_hz, response = sweep(freq_hz, response, "response")
    inside(freq_hz, at_hz, "response")
    gain_db = np.interp(math.log10(at_hz), np.log10(freq_hz), decibels(response, "response"))
    return float(10 ** (gain_db / 20))


def bandwidth_3db(freq_hz, response):
    """Return the frequency where |H| first falls 3 dB under its value at the lowest frequency.

    The crossing is interpolated linearly in dB over log f between the first point under the
    threshold and the point before it.
    """
    freq_hz, response = sweep(freq_hz, response, "response")
    gain_db = decibels(response, "response")
    threshold_db = gain_db[0] - HALF_POWER_DB
    below = np.flatnonzero(gain_db < threshold_db)
    if len(below) == 0:
        raise MeasureError(f"response never falls 3 dB below its {gain_db[0]:.3f} dB at {freq_hz[0]:g} Hz "
                           f"up to {freq_hz[-1]:g} Hz")
    after = int(below[0])
    before = after - 1
    log_f = np.log10(freq_hz)
    fraction = (gain_db[before] - threshold_db) / (gain_db[before] - gain_db[after])
    return float(10 ** (log_f[before] + fraction * (log_f[after] - log_f[before])))


def lower(first, second):
    """Return the lower of two figures."""
    for value in (first, second):
        if not finite_number(value):
            raise MeasureError(f"cannot compare {value!r}, which is not a finite number")
    return min(first, second)


def dnl_lsb(gains):
    """Return the DNL of each step in LSB from the gains ordered by code, one value fewer than gains.

    The LSB is the end-point step, (last gain - first gain) / (codes - 1).
    """
    gains = real_values(gains, "gains")
    if len(gains) < 3:
        raise MeasureError(f"gains: {len(gains)} codes, at least 3 needed for a DNL")
    lsb = (gains[-1] - gains[0]) / (len(gains) - 1)
    if lsb == 0 or not math.isfinite(lsb):
        raise MeasureError(f"gains: LSB of {lsb:g}, the first and last codes give no step")
    return np.diff(gains) / lsb - 1


def density_at(freq_hz, density, at_hz):
    """Return a noise density at at_hz, interpolated linearly in log density over log f."""
    freq_hz, density = sweep(freq_hz, real_values(density, "density"), "density")
    inside(freq_hz, at_hz, "density")
    if np.any(density <= 0):
        raise MeasureError(f"density: value {density[np.argmax(density <= 0)]:g} is not positive")
    return float(10 ** np.interp(math.log10(at_hz), np.log10(freq_hz), np.log10(density)))

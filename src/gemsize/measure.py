import math
import numbers

import numpy as np

HALF_POWER_DB = 10 * math.log10(2)
CYCLE_TOLERANCE = 1e-6  # of one cycle, for a tone window
WINDOW_TOLERANCE = 1e-9  # relative, for a record as long as its window


class MeasureError(ValueError):
    pass


# CHECKS

def real_values(values, what):
    """Return values as a 1-D float array, refusing a non-zero imaginary part or a non-finite value."""
    try:
        array = np.asarray(values)
    except ValueError:
        raise MeasureError(f"{what}: rows of unequal length") from None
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
    increasing(freq_hz, what, "frequencies")
    return freq_hz, values


def record(time_s, values, what):
    """Return the checked times and values of one transient record."""
    time_s = real_values(time_s, f"{what} times")
    values = real_values(values, what)
    if len(values) != len(time_s):
        raise MeasureError(f"{what}: {len(values)} values against {len(time_s)} times")
    if len(time_s) < 2:
        raise MeasureError(f"{what}: {len(time_s)} points, at least 2 needed")
    if time_s[0] < 0:
        raise MeasureError(f"{what}: first time {time_s[0]:g} s is negative")
    increasing(time_s, what, "times")
    return time_s, values


def increasing(axis, what, name):
    if np.any(np.diff(axis) <= 0):
        index = int(np.argmax(np.diff(axis) <= 0))
        raise MeasureError(f"{what}: {name} not strictly increasing at index {index + 1}")


def levels(amplitudes, fundamentals, what):
    """Return the checked input amplitudes and output fundamentals of a level sweep, sorted by input
    amplitude, and the order that sorts them."""
    amplitudes = real_values(amplitudes, f"{what} amplitudes")
    fundamentals = real_values(fundamentals, f"{what} fundamentals")
    if len(fundamentals) != len(amplitudes):
        raise MeasureError(f"{what}: {len(fundamentals)} fundamentals against {len(amplitudes)} amplitudes")
    for name, array in (("amplitude", amplitudes), ("fundamental", fundamentals)):
        if np.any(array <= 0):
            raise MeasureError(f"{what}: {name} {array[np.argmax(array <= 0)]:g} V is not positive")
    order = np.argsort(amplitudes, kind="stable")
    amplitudes, fundamentals = amplitudes[order], fundamentals[order]
    if np.any(np.diff(amplitudes) == 0):
        raise MeasureError(f"{what}: amplitude {amplitudes[np.argmax(np.diff(amplitudes) == 0)]:g} V is given twice")
    return amplitudes, fundamentals, order


def finite_number(value):
    return isinstance(value, numbers.Real) and math.isfinite(value)


def positive_number(value, what):
    if not finite_number(value) or value <= 0:
        raise MeasureError(f"{what} {value!r} is not a positive finite number")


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


# TRANSIENT TONES

def tone(time_s, values, freq_hz, window_s):
    """Return the complex amplitude X at freq_hz over the last window_s of a record, so that the values
    follow Re(X exp(j 2 pi freq_hz t)).

    The record is taken as piecewise linear, starting from a value interpolated at the window edge, and
    each segment is integrated exactly against the exponential.
    """
    time_s, values = record(time_s, values, "record")
    positive_number(freq_hz, "tone: frequency")
    positive_number(window_s, "tone: window")
    cycles = freq_hz * window_s
    if round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
        raise MeasureError(f"tone: a {window_s:g} s window holds {cycles:.9g} cycles of {freq_hz:g} Hz, "
                           f"not a whole number")
    span_s = time_s[-1] - time_s[0]
    if span_s < window_s * (1 - WINDOW_TOLERANCE):
        raise MeasureError(f"record: {span_s:g} s long, shorter than the {window_s:g} s window "
                           f"({freq_hz * span_s:.6g} cycles of {freq_hz:g} Hz)")

    # last window from its edge
    start_s = max(time_s[-1] - window_s, time_s[0])
    after = int(np.searchsorted(time_s, start_s, side="right"))
    times = np.concatenate(([start_s], time_s[after:]))
    points = np.concatenate(([np.interp(start_s, time_s, values)], values[after:]))

    # exact segment integrals
    omega = 2 * math.pi * freq_hz
    step_s = np.diff(times)
    middle_s = (times[:-1] + times[1:]) / 2
    half_angle = omega * step_s / 2
    mean = (points[:-1] + points[1:]) / 2
    rise = np.diff(points)
    even = np.sinc(half_angle / math.pi)
    # The odd weight, (sin x - x cos x) / x^2, cancels for short steps and loses its relative precision.
    # It is used as it is, because the rise it multiplies shrinks with the step.
    odd = (np.sin(half_angle) - half_angle * np.cos(half_angle)) / half_angle ** 2
    segments = step_s * np.exp(-1j * omega * middle_s) * (mean * even - 0.5j * rise * odd)
    return complex(2 * np.sum(segments) / window_s)


# COMPRESSION AND INTERCEPT

def compression_point(amplitudes, fundamentals, drop_db=1.0):
    """Return the input and output amplitudes where the gain has fallen drop_db under that of the lowest
    input amplitude.

    The gain, as a ratio to that reference, is interpolated linearly in the square of the input amplitude
    between the first level at least drop_db down and the level before it, which is exact for a cubic.
    The output amplitude is the input amplitude times the reference gain reduced by drop_db.
    """
    amplitudes, fundamentals, _ = levels(amplitudes, fundamentals, "compression")
    if len(amplitudes) < 3:
        raise MeasureError(f"compression: {len(amplitudes)} levels, at least 3 needed")
    positive_number(drop_db, "compression: drop")

    reference_gain = fundamentals[0] / amplitudes[0]
    ratio = fundamentals / amplitudes / reference_gain
    target = 10 ** (-drop_db / 20)
    below = np.flatnonzero(ratio <= target)
    if len(below) == 0:
        deepest = int(np.argmin(ratio))
        raise MeasureError(f"compression: gain never falls {drop_db:g} dB below its value at {amplitudes[0]:g} V, "
                           f"the largest drop is {-20 * math.log10(ratio[deepest]):.4f} dB at "
                           f"{amplitudes[deepest]:g} V")

    after = int(below[0])
    before = after - 1
    square = amplitudes ** 2
    fraction = (ratio[before] - target) / (ratio[before] - ratio[after])
    input_amplitude = math.sqrt(square[before] + fraction * (square[after] - square[before]))
    return input_amplitude, input_amplitude * reference_gain * target


def intercept_point(amplitudes, fundamentals, products, slope=3.0, slope_tolerance=0.3):
    """Return the input third-order intercept amplitude from two levels of a two-tone run.

    products holds, for each level, the IM3 amplitudes at 2 f1 - f2 and 2 f2 - f1, and the larger is
    used. The IM3 slope between the levels must lie within slope_tolerance of slope, and the intercept
    is extrapolated from the lower level.
    """
    amplitudes, fundamentals, order = levels(amplitudes, fundamentals, "intercept")
    if len(amplitudes) != 2:
        raise MeasureError(f"intercept: {len(amplitudes)} levels, exactly 2 needed")
    try:
        products = np.asarray(products)
    except ValueError:
        raise MeasureError("intercept: products are not a pair for each level") from None
    if products.shape != (2, 2):
        raise MeasureError(f"intercept: products of shape {products.shape}, expected a pair for each of 2 levels")
    products = real_values(products.ravel(), "intercept products").reshape(2, 2)[order]
    if np.any(products <= 0):
        raise MeasureError(f"intercept: product {products[products <= 0][0]:g} V is not positive")
    if not finite_number(slope):
        raise MeasureError(f"intercept: slope {slope!r} is not a finite number")
    if not finite_number(slope_tolerance) or slope_tolerance < 0:
        raise MeasureError(f"intercept: slope tolerance {slope_tolerance!r} is not a finite number of 0 or more")

    worst = products.max(axis=1)
    measured = math.log(worst[1] / worst[0]) / math.log(amplitudes[1] / amplitudes[0])
    if abs(measured - slope) > slope_tolerance:
        raise MeasureError(f"intercept: IM3 slope of {measured:.4f} dB/dB between {amplitudes[0]:g} V and "
                           f"{amplitudes[1]:g} V is not within {slope_tolerance:g} of {slope:g}, so the levels "
                           f"are outside the small-signal region")
    return float(amplitudes[0] * math.sqrt(fundamentals[0] / worst[0]))


# PULSE SETTLING

def pulse_arrivals(time_s, values, threshold=1e-3):
    """Return the arrival times of a positive-going pulse train.

    The baseline is the first value and the height is the largest rise above it. A pulse arrives at the
    last sample before its rise through half height that lies within threshold x height of the baseline,
    searched back to the previous rise.
    """
    time_s, values = record(time_s, values, "pulses")
    if not finite_number(threshold) or not 0 <= threshold < 0.5:
        raise MeasureError(f"pulses: threshold {threshold!r} is not a number from 0 up to 0.5")
    baseline = values[0]
    height = values.max() - baseline
    if height <= 0:
        raise MeasureError(f"pulses: no positive-going pulse, the record never rises above its first value "
                           f"{baseline:g} V")

    middle = baseline + height / 2
    quiet = np.abs(values - baseline) <= threshold * height
    rises = np.flatnonzero((values[:-1] < middle) & (values[1:] >= middle))
    arrivals_s = []
    earliest = 0
    for rise in rises:
        candidates = np.flatnonzero(quiet[earliest:rise + 1])
        if len(candidates) == 0:
            raise MeasureError(f"pulses: the rise after {time_s[rise]:g} s has no sample within {threshold:g} x "
                               f"{height:g} V of the baseline {baseline:g} V since the previous rise")
        arrivals_s.append(time_s[earliest + candidates[-1]])
        earliest = rise + 1
    return np.array(arrivals_s)


def settling_residues(time_s, values, arrivals_s):
    """Return, for each pulse but the last, the output left when the next pulse arrives as a fraction of
    the pulse's peak.

    Both are taken from the baseline, the output at the first arrival, and the peak is the largest
    excursion from it between the two arrivals, so an inverted output reads the same.
    """
    time_s, values = record(time_s, values, "output")
    arrivals_s = real_values(arrivals_s, "arrivals")
    if len(arrivals_s) < 2:
        raise MeasureError(f"arrivals: {len(arrivals_s)} given, at least 2 needed")
    if np.any(np.diff(arrivals_s) <= 0):
        index = int(np.argmax(np.diff(arrivals_s) <= 0))
        raise MeasureError(f"arrivals: {arrivals_s[index + 1]:g} s does not follow {arrivals_s[index]:g} s")
    for arrival_s in (arrivals_s[0], arrivals_s[-1]):
        if not time_s[0] <= arrival_s <= time_s[-1]:
            raise MeasureError(f"arrivals: {arrival_s:g} s lies outside the record, {time_s[0]:g} to {time_s[-1]:g} s")

    at_arrivals = np.interp(arrivals_s, time_s, values)
    baseline = at_arrivals[0]
    residues = []
    for index in range(len(arrivals_s) - 1):
        start_s, end_s = arrivals_s[index], arrivals_s[index + 1]
        between = values[(time_s > start_s) & (time_s < end_s)]
        peak = np.abs(np.concatenate((between, at_arrivals[index:index + 2])) - baseline).max()
        if peak == 0:
            raise MeasureError(f"output: no excursion from the baseline {baseline:g} V between the arrivals "
                               f"at {start_s:g} s and {end_s:g} s")
        residues.append(abs(at_arrivals[index + 1] - baseline) / peak)
    return np.array(residues)

# ------------------------------------------------------------------------------------------------
# measure.py: filter figures from simulated vectors
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
from scipy import interpolate, optimize

HALF_POWER_DB = 10 * math.log10(2)
SAMPLES_PER_PERIOD = 256


class MeasurementError(ValueError):
    """A figure could not be taken from the vectors given."""


# ------------------------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------------------------
def _axis(values, name):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name} needs at least two points, got shape {array.shape}")
    if np.iscomplexobj(array):
        if np.any(array.imag != 0):
            raise MeasurementError(f"{name} is complex")
        array = array.real
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def _values(values, axis, name):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasurementError(f"{name} is not one vector, got shape {array.shape}")
    if array.size != axis.size:
        raise MeasurementError(f"{name} has {array.size} points against {axis.size} on its axis")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _frequency_response(frequency, response):
    frequency = _axis(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasurementError("frequency must be positive")
    response = _values(response, frequency, "response")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasurementError("response is zero at some frequency")
    return frequency, response, magnitude


def _number(value, name, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise MeasurementError(f"{name} must be a positive finite number, got {value!r}")
    return number


def _inside(value, axis, name):
    if not axis[0] <= value <= axis[-1]:
        raise MeasurementError(f"{name} {value:.6g} lies outside the record {axis[0]:.6g} to {axis[-1]:.6g}")


def _spline(frequency, magnitude):
    """Gain in dB against ln f as a cubic spline through the sweep points."""
    return interpolate.CubicSpline(np.log(frequency), 20 * np.log10(magnitude))


def _db_at(frequency, magnitude, at):
    return float(_spline(frequency, magnitude)(np.log(at)))


# ------------------------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------------------------
def gain_at(frequency, response, at):
    """Gain |H(at)|, interpolated in dB against ln f by a cubic spline through the sweep points."""
    frequency, response, magnitude = _frequency_response(frequency, response)
    at = _number(at, "frequency")
    _inside(at, frequency, "frequency")
    return 10 ** (_db_at(frequency, magnitude, at) / 20)


def corner_frequency(frequency, response, reference=10e3):
    """-3 dB corner: the first frequency above the reference where |H(fc)| = |H(reference)| / sqrt(2).

    The gain in dB is interpolated against ln f by a cubic spline through the sweep points, and fc
    is its root between the two points that bracket the level. At 100 points a decade this puts fc
    within 1e-5 of the exact crossing.
    """
    frequency, response, magnitude = _frequency_response(frequency, response)
    reference = _number(reference, "reference frequency")
    _inside(reference, frequency, "reference frequency")
    spline = _spline(frequency, magnitude)
    level = float(spline(math.log(reference))) - HALF_POWER_DB
    decibels = 20 * np.log10(magnitude)

    above = np.flatnonzero(frequency > reference)
    below = above[decibels[above] < level]
    if below.size == 0:
        raise MeasurementError(f"the response never falls 3 dB below its gain at {reference:.6g} Hz "
                               f"up to {frequency[-1]:.6g} Hz")
    index = below[0]
    low = max(math.log(reference), math.log(frequency[index - 1]))
    root = optimize.brentq(lambda u: float(spline(u)) - level, low, math.log(frequency[index]), xtol=1e-12)
    return math.exp(root)


def group_delay(frequency, response, at):
    """Group delay tau = -d(phi)/d(omega) of the unwrapped phase, interpolated at one frequency.

    The slope is the second-order finite difference on the sweep points (numpy.gradient), so the
    frequency must lie strictly inside the sweep.
    """
    frequency, response, magnitude = _frequency_response(frequency, response)
    if not np.iscomplexobj(response):
        raise MeasurementError("group delay needs the complex response")
    at = _number(at, "frequency")
    if not frequency[0] < at < frequency[-1]:
        raise MeasurementError(f"frequency {at:.6g} Hz is not inside the sweep {frequency[0]:.6g} "
                               f"to {frequency[-1]:.6g} Hz")
    phase = np.unwrap(np.angle(response))
    delay = -np.gradient(phase, 2 * np.pi * frequency)
    return float(np.interp(math.log(at), np.log(frequency), delay))


def attenuation(frequency, response, at=4.5e6, reference=10e3):
    """Attenuation A = 20 log10(|H(reference)| / |H(at)|) in dB, positive below the passband."""
    frequency, response, magnitude = _frequency_response(frequency, response)
    at = _number(at, "frequency")
    reference = _number(reference, "reference frequency")
    _inside(at, frequency, "frequency")
    _inside(reference, frequency, "reference frequency")
    return _db_at(frequency, magnitude, reference) - _db_at(frequency, magnitude, at)


def butterworth(frequency, corner, gain, order=3):
    """Ideal Butterworth magnitude |H(f)| = gain / sqrt(1 + (f / corner)^(2 order))."""
    frequency = np.asarray(frequency, dtype=float)
    corner = _number(corner, "corner frequency")
    gain = _number(gain, "gain")
    return gain / np.sqrt(1 + (frequency / corner) ** (2 * order))


def response_error(frequency, response, corner, gain, start=10e3, order=3):
    """Largest deviation max |20 log10(|H(f)| / |H_bw(f)|)| in dB from start to the corner.

    H_bw is the ideal Butterworth of the given order with the measured corner and passband gain.
    The sweep points inside the range are used, with both ends interpolated as in gain_at.
    """
    frequency, response, magnitude = _frequency_response(frequency, response)
    corner = _number(corner, "corner frequency")
    gain = _number(gain, "gain")
    start = _number(start, "start frequency")
    if start >= corner:
        raise MeasurementError(f"start {start:.6g} Hz is not below the corner {corner:.6g} Hz")
    _inside(start, frequency, "start frequency")
    _inside(corner, frequency, "corner frequency")
    inside = frequency[(frequency > start) & (frequency < corner)]
    points = np.concatenate(([start], inside, [corner]))
    measured = _spline(frequency, magnitude)(np.log(points))
    ideal = 20 * np.log10(butterworth(points, corner, gain, order))
    return float(np.max(np.abs(measured - ideal)))


# ------------------------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------------------------
def integrated_noise(frequency, density, start, stop):
    """Integrated noise V = sqrt(integral from start to stop of S(f)^2 df) in uVrms.

    S is the spectral density in V/sqrt(Hz). S^2 is taken as a power law a f^b between sweep points
    (linear in log-log), and each piece is integrated in closed form, which is exact for white and
    1/f noise alike.
    """
    frequency = _axis(frequency, "frequency")
    if frequency[0] <= 0:
        raise MeasurementError("frequency must be positive")
    density = _values(density, frequency, "noise density")
    if np.iscomplexobj(density):
        if np.any(density.imag != 0):
            raise MeasurementError("noise density is complex")
        density = density.real
    density = density.astype(float)
    if np.any(density <= 0):
        raise MeasurementError("noise density is zero or negative at some frequency")
    start = _number(start, "start frequency")
    stop = _number(stop, "stop frequency")
    if stop <= start:
        raise MeasurementError(f"the band {start:.6g} to {stop:.6g} Hz is empty")
    _inside(start, frequency, "start frequency")
    _inside(stop, frequency, "stop frequency")

    inside = frequency[(frequency > start) & (frequency < stop)]
    points = np.concatenate(([start], inside, [stop]))
    power = np.exp(np.interp(np.log(points), np.log(frequency), 2 * np.log(density)))
    low, high = points[:-1], points[1:]
    exponent = np.log(power[1:] / power[:-1]) / np.log(high / low)
    span = np.log(high / low)
    growth = exponent + 1
    flat = np.abs(growth * span) < 1e-9
    safe = np.where(flat, 1.0, growth)
    pieces = np.where(flat, power[:-1] * low * span,
                      power[:-1] * low / safe * np.expm1(safe * span))
    return float(math.sqrt(np.sum(pieces)) * 1e6)


# ------------------------------------------------------------------------------------------------
# Transient records
# ------------------------------------------------------------------------------------------------
def _periods(time, signal, frequency, start, stop, align="start"):
    """The signal resampled uniformly over the most whole periods that fit in [start, stop].

    The periods begin at start, or end at stop where align is "end".
    """
    time = _axis(time, "time")
    signal = _values(signal, time, "signal")
    if np.iscomplexobj(signal):
        raise MeasurementError("signal is complex")
    frequency = _number(frequency, "frequency")
    start = time[0] if start is None else _number(start, "start time", positive=False)
    stop = time[-1] if stop is None else _number(stop, "stop time", positive=False)
    _inside(start, time, "start time")
    _inside(stop, time, "stop time")
    count = math.floor((stop - start) * frequency + 1e-9)
    if count < 1:
        raise MeasurementError(f"the window {start:.6g} s to {stop:.6g} s holds no whole period "
                               f"of {frequency:.6g} Hz")
    if align == "end":
        start = max(time[0], stop - count / frequency)
    length = count * SAMPLES_PER_PERIOD
    grid = start + np.arange(length) / (SAMPLES_PER_PERIOD * frequency)
    inside = np.count_nonzero((time >= start) & (time <= start + count / frequency))
    if inside < 4 * count:
        raise MeasurementError(f"the window holds {inside} samples for {count} periods, too few to resample")
    return grid, np.interp(grid, time, signal.astype(float)), count


def _harmonics(time, signal, frequency, start, stop, orders):
    grid, samples, count = _periods(time, signal, frequency, start, stop, align="end")
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    orders = list(orders)
    if not orders or min(orders) < 1 or max(orders) * count >= spectrum.size - 1:
        raise MeasurementError(f"harmonic orders {orders} do not fit the resampled record")
    return np.abs(spectrum[[order * count for order in orders]]), samples


def harmonics(time, signal, frequency, start=None, stop=None, orders=range(1, 10)):
    """Amplitudes |X(k f0)| of the harmonics k of a tone over whole periods.

    The record is resampled uniformly at M = 256 N points over the N whole periods that fit in
    [start, stop], ending at stop, and X(k f0) = (2 / M) sum x_m exp(-j 2 pi k N m / M) is read at
    bin k N of the FFT.
    """
    return _harmonics(time, signal, frequency, start, stop, orders)[0]


def thd(time, signal, frequency, start=None, stop=None, orders=range(2, 10)):
    """Total harmonic distortion THD = 10 log10(sum_k |X(k f0)|^2 / |X(f0)|^2) in dBc, k = 2 to 9.

    The harmonics are taken over the whole periods that fit in [start, stop], as in harmonics().
    The fundamental must reach half the peak of the window's AC part, since a record without the
    tone would otherwise give a low and passing figure.
    """
    orders = list(orders)
    if not orders or min(orders) < 2:
        raise MeasurementError("THD sums harmonics of order 2 and above")
    amplitudes, samples = _harmonics(time, signal, frequency, start, stop, [1] + orders)
    fundamental = amplitudes[0]
    peak = np.max(np.abs(samples - np.mean(samples)))
    if not fundamental >= 0.5 * peak or fundamental == 0:
        raise MeasurementError(f"the record carries no dominant tone at {frequency:.6g} Hz "
                               f"(fundamental {fundamental:.3g} against a peak of {peak:.3g})")
    distortion = np.sum(amplitudes[1:] ** 2)
    if distortion <= 0:
        raise MeasurementError("the harmonics are exactly zero, so THD has no finite value")
    return 10 * math.log10(distortion / fundamental ** 2)


def tone(time, signal, frequency, start, stop):
    """Amplitude A and phase phi of x(t) = A cos(2 pi f t + phi) over whole periods from start.

    With the N whole periods that fit in [start, stop] resampled at M points,
    a = (2 / M) sum x cos(w t), b = (2 / M) sum x sin(w t), A = sqrt(a^2 + b^2) and
    phi = atan2(-b, a) in radians, with t the absolute time of the record.
    """
    if start is None or stop is None:
        raise MeasurementError("the tone window needs both start and stop")
    grid, samples, count = _periods(time, signal, frequency, start, stop)
    omega = 2 * math.pi * float(frequency)
    cosine = 2 * np.mean(samples * np.cos(omega * grid))
    sine = 2 * np.mean(samples * np.sin(omega * grid))
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def mean_current(time, current, start, stop):
    """Mean current I = (1 / (t2 - t1)) integral from t1 to t2 of i(t) dt, by trapezoids."""
    time = _axis(time, "time")
    current = _values(current, time, "current")
    if np.iscomplexobj(current):
        raise MeasurementError("current is complex")
    start = _number(start, "start time", positive=False)
    stop = _number(stop, "stop time", positive=False)
    if stop <= start:
        raise MeasurementError(f"the window {start:.6g} s to {stop:.6g} s is empty")
    _inside(start, time, "start time")
    _inside(stop, time, "stop time")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the window holds fewer than two samples")
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current.astype(float))
    return float(np.trapezoid(values, points) / (stop - start))


def settle_time(time, signals, targets, tolerances, hold):
    """First time t_s after which |x_i(t) - target_i| <= tolerance_i for every signal i to the end.

    t_s is interpolated linearly between the last sample outside a band and the next one. The
    settled stretch must last at least hold seconds before the record ends, since a record that
    ends just as the signals arrive shows no settling.
    """
    time = _axis(time, "time")
    signals, targets, tolerances = list(signals), list(targets), list(tolerances)
    if not signals:
        raise MeasurementError("no signal to settle")
    if not len(signals) == len(targets) == len(tolerances):
        raise MeasurementError(f"{len(signals)} signals need as many targets and tolerances, "
                               f"got {len(targets)} and {len(tolerances)}")
    hold = _number(hold, "hold time", positive=False)
    if hold < 0:
        raise MeasurementError("the hold time is negative")

    settled = time[0]
    for index, (signal, target, tolerance) in enumerate(zip(signals, targets, tolerances)):
        values = _values(signal, time, f"signal {index}")
        target = _number(target, f"target of signal {index}", positive=False)
        tolerance = _number(tolerance, f"tolerance of signal {index}", positive=False)
        if tolerance <= 0:
            raise MeasurementError(f"signal {index} has target {target} and tolerance {tolerance}")
        error = np.abs(values - target) - tolerance
        outside = np.flatnonzero(error > 0)
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == time.size - 1:
            raise MeasurementError(f"signal {index} is outside {target:.6g} +- {tolerance:.6g} "
                                   f"at the end of the record")
        fraction = error[last] / (error[last] - error[last + 1])
        settled = max(settled, time[last] + fraction * (time[last + 1] - time[last]))
    if time[-1] - settled < hold:
        raise MeasurementError(f"the signals settle at {settled:.6g} s and stay only "
                               f"{time[-1] - settled:.6g} s of the {hold:.6g} s asked")
    return float(settled)

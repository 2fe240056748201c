# ------------------------------------------------------------------------------------------------
# test_measure.py: known answers of the measurement functions
# ------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from waitra import measure
from waitra.measure import MeasurementError


def butterworth_response(frequency, corner, gain=0.5):
    """Complex third-order Butterworth H(s) = gain / ((s + 1)(s^2 + s + 1)), s = j f / corner."""
    s = 1j * np.asarray(frequency) / corner
    return gain / ((s + 1) * (s * s + s + 1))


def butterworth_delay(frequency, corner):
    """Closed-form group delay of the same filter, the sum over its three poles."""
    w = 2 * np.pi * frequency
    wc = 2 * np.pi * corner
    poles = wc * np.array([-1, complex(-0.5, math.sqrt(3) / 2), complex(-0.5, -math.sqrt(3) / 2)])
    return float(np.sum((-poles.real) / (poles.real ** 2 + (w - poles.imag) ** 2)))


def sweep(points=100, start=1e3, stop=100e6):
    count = int(round(math.log10(stop / start) * points)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


# ------------------------------------------------------------------------------------------------
# Corner frequency
# ------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", [0.62e6, 1.5e6, 3.7e6])
def test_corner_of_butterworth(corner):
    frequency = sweep()
    found = measure.corner_frequency(frequency, butterworth_response(frequency, corner))
    assert found == pytest.approx(corner, rel=1e-5)


def test_corner_ignores_passband_gain():
    frequency = sweep()
    low = measure.corner_frequency(frequency, butterworth_response(frequency, 1.5e6, gain=0.05))
    high = measure.corner_frequency(frequency, butterworth_response(frequency, 1.5e6, gain=3.0))
    assert low == pytest.approx(1.5e6, rel=1e-5)
    assert high == pytest.approx(1.5e6, rel=1e-5)


def test_corner_on_coarse_sweep():
    frequency = sweep(points=10)
    found = measure.corner_frequency(frequency, butterworth_response(frequency, 1.5e6))
    assert found == pytest.approx(1.5e6, rel=2e-3)


def test_corner_takes_first_crossing():
    frequency = sweep()
    notch = 1 - 0.6 / (1 + ((frequency - 200e3) / 20e3) ** 2)
    response = butterworth_response(frequency, 1.5e6) * notch
    found = measure.corner_frequency(frequency, response)
    assert 150e3 < found < 200e3


def test_corner_of_single_pole_is_its_pole():
    frequency = sweep()
    response = 1 / (1 + 1j * frequency / 0.8e6)
    expected = 0.8e6 * math.sqrt(1 + 2 * (10e3 / 0.8e6) ** 2)
    assert measure.corner_frequency(frequency, response) == pytest.approx(expected, rel=1e-5)


def test_corner_fails_when_response_never_falls():
    frequency = sweep(stop=1e6)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.corner_frequency(frequency, butterworth_response(frequency, 1.5e6))


@pytest.mark.parametrize("garble", ["nan", "short", "reversed", "zero", "none", "reference", "matrix", "empty"])
def test_corner_fails_on_garbled_input(garble):
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    reference = 10e3
    if garble == "nan":
        response[40] = np.nan
    elif garble == "short":
        response = response[:-1]
    elif garble == "reversed":
        frequency = frequency[::-1]
    elif garble == "zero":
        response[10] = 0
    elif garble == "none":
        response = None
    elif garble == "reference":
        reference = 500.0
    elif garble == "matrix":
        response = np.vstack([response, response])
    elif garble == "empty":
        frequency, response = np.array([]), np.array([])
    with pytest.raises(MeasurementError):
        measure.corner_frequency(frequency, response, reference)


# ------------------------------------------------------------------------------------------------
# Gain, group delay, attenuation
# ------------------------------------------------------------------------------------------------
def test_gain_at_passband():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    assert measure.gain_at(frequency, response, 10e3) == pytest.approx(0.5, rel=1e-6)
    assert measure.gain_at(frequency, response, 1.5e6) == pytest.approx(0.5 / math.sqrt(2), rel=1e-5)


@pytest.mark.parametrize("corner, at", [(1.5e6, 100e3), (1.44e6, 100e3), (1.5e6, 1e6)])
def test_group_delay_of_butterworth(corner, at):
    frequency = sweep(points=100)
    found = measure.group_delay(frequency, butterworth_response(frequency, corner), at)
    assert found == pytest.approx(butterworth_delay(at, corner), rel=1e-4)


def test_group_delay_near_low_frequency_limit():
    frequency = sweep()
    found = measure.group_delay(frequency, butterworth_response(frequency, 1.5e6), 10e3)
    assert found == pytest.approx(2 / (2 * math.pi * 1.5e6), rel=1e-3)


def test_group_delay_sign():
    frequency = sweep()
    lag = butterworth_response(frequency, 1.5e6)
    assert measure.group_delay(frequency, lag, 100e3) > 0
    assert measure.group_delay(frequency, np.conj(lag), 100e3) < 0


def test_group_delay_of_pure_delay_across_wraps():
    frequency = np.linspace(1e3, 10e6, 20001)
    response = np.exp(-2j * np.pi * frequency * 250e-9)
    assert measure.group_delay(frequency, response, 4.5e6) == pytest.approx(250e-9, rel=1e-9)


@pytest.mark.parametrize("garble", ["real", "edge", "outside", "nan"])
def test_group_delay_fails(garble):
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    at = 100e3
    if garble == "real":
        response = np.abs(response)
    elif garble == "edge":
        at = frequency[0]
    elif garble == "outside":
        at = 1e9
    elif garble == "nan":
        response[5] = complex(np.nan, 0)
    with pytest.raises(MeasurementError):
        measure.group_delay(frequency, response, at)


def test_attenuation_of_butterworth():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    expected = 10 * math.log10(1 + 3 ** 6)
    assert measure.attenuation(frequency, response, 4.5e6, 10e3) == pytest.approx(expected, abs=1e-4)


def test_attenuation_sign_and_order():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    forward = measure.attenuation(frequency, response, 4.5e6, 10e3)
    backward = measure.attenuation(frequency, response, 10e3, 4.5e6)
    assert forward > 28
    assert backward == pytest.approx(-forward)


def test_attenuation_fails_outside_sweep():
    frequency = sweep(stop=3e6)
    with pytest.raises(MeasurementError):
        measure.attenuation(frequency, butterworth_response(frequency, 1.5e6), 4.5e6)


# ------------------------------------------------------------------------------------------------
# Response error against the ideal Butterworth
# ------------------------------------------------------------------------------------------------
def bumps(frequency, first, second):
    """Gain bumps in dB of the given heights at the sweep points nearest 300 kHz and 900 kHz."""
    low = frequency[np.argmin(np.abs(frequency - 300e3))]
    high = frequency[np.argmin(np.abs(frequency - 900e3))]
    shape = (first * np.exp(-np.log(frequency / low) ** 2 / 0.01)
             + second * np.exp(-np.log(frequency / high) ** 2 / 0.01))
    return 10 ** (shape / 20)


def test_response_error_of_ideal_is_zero():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    assert measure.response_error(frequency, response, 1.5e6, 0.5) < 1e-6


@pytest.mark.parametrize("first, second, expected", [
    (0.30, -0.20, 0.30), (-0.20, 0.30, 0.30), (0.20, -0.30, 0.30), (-0.30, 0.20, 0.30)])
def test_response_error_takes_largest_either_sign(first, second, expected):
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6) * bumps(frequency, first, second)
    found = measure.response_error(frequency, response, 1.5e6, 0.5)
    assert found == pytest.approx(expected, abs=1e-6)


def test_response_error_of_wrong_corner():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    found = measure.response_error(frequency, response, 1.6e6, 0.5)
    expected = 10 * math.log10((1 + (1.6 / 1.5) ** 6) / 2)
    assert found == pytest.approx(expected, abs=1e-4)


def test_response_error_of_wrong_gain():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    assert measure.response_error(frequency, response, 1.5e6, 0.25) == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_response_error_ignores_stop_band():
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6) * bumps(frequency, 0, 0)
    response = response * np.where(frequency > 2e6, 2.0, 1.0)
    assert measure.response_error(frequency, response, 1.5e6, 0.5) < 1e-6


@pytest.mark.parametrize("garble", ["start", "corner", "gain"])
def test_response_error_fails(garble):
    frequency = sweep()
    response = butterworth_response(frequency, 1.5e6)
    corner, gain, start = 1.5e6, 0.5, 10e3
    if garble == "start":
        start = 2e6
    elif garble == "corner":
        corner = 1e9
    elif garble == "gain":
        gain = float("nan")
    with pytest.raises(MeasurementError):
        measure.response_error(frequency, response, corner, gain, start)


# ------------------------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------------------------
def test_white_noise():
    frequency = sweep(points=50, start=5e3, stop=3e6)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(1.5e6 - 10e3) * 1e6
    assert measure.integrated_noise(frequency, density, 10e3, 1.5e6) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise():
    frequency = sweep(points=50, start=5e3, stop=3e6)
    density = np.sqrt(1e-12 / frequency)
    expected = math.sqrt(1e-12 * math.log(1.5e6 / 10e3)) * 1e6
    assert measure.integrated_noise(frequency, density, 10e3, 1.5e6) == pytest.approx(expected, rel=1e-9)


def test_filtered_noise():
    frequency = sweep(points=50, start=5e3, stop=3e6)
    corner = 1.5e6
    density = 20e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 20e-9 * math.sqrt(corner * (math.atan(1.5e6 / corner) - math.atan(10e3 / corner))) * 1e6
    assert measure.integrated_noise(frequency, density, 10e3, 1.5e6) == pytest.approx(expected, rel=1e-4)


def test_noise_band_edges_matter():
    frequency = sweep(points=50, start=5e3, stop=3e6)
    density = np.full(frequency.size, 10e-9)
    narrow = measure.integrated_noise(frequency, density, 10e3, 0.75e6)
    wide = measure.integrated_noise(frequency, density, 10e3, 1.5e6)
    assert wide / narrow == pytest.approx(math.sqrt((1.5e6 - 10e3) / (0.75e6 - 10e3)), rel=1e-9)


@pytest.mark.parametrize("garble", ["swapped", "outside", "zero", "negative", "nan", "short", "empty"])
def test_noise_fails(garble):
    frequency = sweep(points=50, start=5e3, stop=3e6)
    density = np.full(frequency.size, 10e-9)
    start, stop = 10e3, 1.5e6
    if garble == "swapped":
        start, stop = stop, start
    elif garble == "outside":
        stop = 5e6
    elif garble == "zero":
        density[20] = 0
    elif garble == "negative":
        density = -density
    elif garble == "nan":
        density[3] = np.nan
    elif garble == "short":
        density = density[1:]
    elif garble == "empty":
        frequency, density = [], []
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, density, start, stop)


# ------------------------------------------------------------------------------------------------
# THD and tones
# ------------------------------------------------------------------------------------------------
def uneven_time(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    return np.unique(np.concatenate(([0.0, stop], rng.uniform(0, stop, count))))


@pytest.mark.parametrize("level", [-40, -60, -75])
def test_thd_of_third_harmonic(level):
    frequency = 300e3
    time = uneven_time(20e-6, 4000)
    signal = 1.0 + 0.075 * np.cos(2 * np.pi * frequency * time + 0.4)
    signal += 0.075 * 10 ** (level / 20) * np.cos(3 * 2 * np.pi * frequency * time)
    found = measure.thd(time, signal, frequency, start=5e-6)
    assert found == pytest.approx(level, abs=0.05)


def test_thd_sums_harmonics_two_to_nine():
    frequency = 300e3
    time = np.linspace(0, 20e-6, 8001)
    omega = 2 * np.pi * frequency
    signal = np.cos(omega * time) + 0.01 * np.cos(2 * omega * time) + 0.01 * np.sin(9 * omega * time)
    signal += 0.5 * np.cos(10 * omega * time)
    expected = 10 * math.log10(2 * 0.01 ** 2)
    assert measure.thd(time, signal, frequency) == pytest.approx(expected, abs=0.01)


def test_thd_uses_whole_periods_only():
    frequency = 300e3
    time = np.linspace(0, 10.5 / frequency, 20001)
    omega = 2 * np.pi * frequency
    signal = np.cos(omega * time) + 1e-3 * np.cos(3 * omega * time) + 0.3
    assert measure.thd(time, signal, frequency) == pytest.approx(-60, abs=0.01)


def test_thd_ignores_start_transient():
    frequency = 300e3
    time = np.linspace(0, 20e-6, 8001)
    omega = 2 * np.pi * frequency
    signal = np.cos(omega * time) + 1e-3 * np.cos(2 * omega * time)
    signal += np.where(time < 4e-6, 0.3 * np.exp(-time / 0.5e-6), 0.0)
    assert measure.thd(time, signal, frequency, start=5e-6) == pytest.approx(-60, abs=0.01)


@pytest.mark.parametrize("garble", ["short", "nan", "reversed", "silent", "start", "sparse", "empty"])
def test_thd_fails(garble):
    frequency = 300e3
    time = np.linspace(0, 20e-6, 8001)
    signal = np.cos(2 * np.pi * frequency * time)
    start = None
    if garble == "short":
        start = 18e-6
    elif garble == "nan":
        signal[100] = np.nan
    elif garble == "reversed":
        time = time[::-1].copy()
    elif garble == "silent":
        signal = 1e-3 * np.cos(2 * np.pi * 1.234e6 * time)
    elif garble == "start":
        start = 30e-6
    elif garble == "sparse":
        time = np.linspace(0, 20e-6, 13)
        signal = np.cos(2 * np.pi * frequency * time)
    elif garble == "empty":
        time, signal = np.array([]), np.array([])
    with pytest.raises(MeasurementError):
        measure.thd(time, signal, frequency, start=start)


def test_tone_amplitude_and_phase():
    frequency = 100e3
    time = uneven_time(60e-6, 6000)
    signal = 0.2 + 0.3 * np.cos(2 * np.pi * frequency * time - 0.7)
    amplitude, phase = measure.tone(time, signal, frequency, 10e-6, 40e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-4)
    assert phase == pytest.approx(-0.7, abs=1e-4)


def test_tone_phase_sign():
    frequency = 100e3
    time = np.linspace(0, 50e-6, 10001)
    lead = measure.tone(time, np.sin(2 * np.pi * frequency * time), frequency, 0, 50e-6)[1]
    assert lead == pytest.approx(-math.pi / 2, abs=1e-6)


def test_tone_rejects_other_tone_over_whole_periods():
    frequency = 100e3
    time = np.linspace(0, 50e-6, 20001)
    omega = 2 * np.pi * frequency
    signal = np.cos(omega * time) + 0.5 * np.cos(1.5 * omega * time)
    amplitude, _ = measure.tone(time, signal, frequency, 0, 25e-6)
    assert amplitude == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("garble", ["missing", "short", "outside", "nan", "mismatched"])
def test_tone_fails(garble):
    frequency = 100e3
    time = np.linspace(0, 50e-6, 10001)
    signal = np.cos(2 * np.pi * frequency * time)
    start, stop = 0.0, 50e-6
    if garble == "missing":
        stop = None
    elif garble == "short":
        start, stop = 10e-6, 19e-6
    elif garble == "outside":
        stop = 60e-6
    elif garble == "nan":
        signal[4] = np.nan
    elif garble == "mismatched":
        signal = signal[:-3]
    with pytest.raises(MeasurementError):
        measure.tone(time, signal, frequency, start, stop)


# ------------------------------------------------------------------------------------------------
# Mean current
# ------------------------------------------------------------------------------------------------
def test_mean_current_of_ramp_and_offset():
    time = uneven_time(10e-6, 500)
    current = 1.2e-3 + 0.1e-3 * (time - 5e-6) / 5e-6
    assert measure.mean_current(time, current, 5e-6, 10e-6) == pytest.approx(1.25e-3, rel=1e-9)


def test_mean_current_of_window_only():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 10e-3, 1e-3)
    assert measure.mean_current(time, current, 6e-6, 10e-6) == pytest.approx(1e-3, rel=1e-12)


@pytest.mark.parametrize("garble", ["empty", "reversed", "outside", "nan", "complex", "few", "no_record"])
def test_mean_current_fails(garble):
    time = np.linspace(0, 10e-6, 1001)
    current = np.full(time.size, 1e-3)
    start, stop = 5e-6, 10e-6
    if garble == "empty":
        start = stop
    elif garble == "reversed":
        start, stop = stop, start
    elif garble == "outside":
        stop = 12e-6
    elif garble == "nan":
        current[500] = np.nan
    elif garble == "complex":
        current = current + 1j
    elif garble == "few":
        start, stop = 5.001e-6, 5.0015e-6
    elif garble == "no_record":
        time, current = None, None
    with pytest.raises(MeasurementError):
        measure.mean_current(time, current, start, stop)


# ------------------------------------------------------------------------------------------------
# Settle time
# ------------------------------------------------------------------------------------------------
def test_settle_of_exponential():
    time = np.linspace(0, 50e-6, 50001)
    signal = 1.0 - np.exp(-time / 2e-6)
    found = measure.settle_time(time, [signal], [1.0], [0.01], hold=5e-6)
    assert found == pytest.approx(2e-6 * math.log(100), rel=1e-4)


def test_settle_of_ringing_from_above():
    time = np.linspace(0, 50e-6, 50001)
    signal = 0.5 + 0.2 * np.exp(-time / 3e-6) * np.cos(2 * np.pi * 1e6 * time)
    found = measure.settle_time(time, [signal], [0.5], [0.002], hold=5e-6)
    assert 3e-6 * math.log(100) - 1e-6 < found <= 3e-6 * math.log(100)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settle_takes_latest_signal(order):
    time = np.linspace(0, 50e-6, 50001)
    fast = 1.9 - 0.5 * np.exp(-time / 1e-6)
    slow = 0.6 * (1 - np.exp(-time / 4e-6))
    signals = [fast, slow]
    targets = [1.9, 0.6]
    tolerances = [0.02, 0.006]
    pick = list(order)
    found = measure.settle_time(time, [signals[i] for i in pick], [targets[i] for i in pick],
                                [tolerances[i] for i in pick], hold=5e-6)
    assert found == pytest.approx(4e-6 * math.log(100), rel=1e-4)


def test_settle_already_inside():
    time = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(time, [np.full(101, 1.0)], [1.0], [0.01], hold=1e-6) == 0.0


@pytest.mark.parametrize("garble", ["never", "late", "tolerance", "nan", "mismatched", "none", "count"])
def test_settle_fails(garble):
    time = np.linspace(0, 50e-6, 5001)
    signals = [1.0 - np.exp(-time / 2e-6)]
    targets, tolerances, hold = [1.0], [0.01], 5e-6
    if garble == "never":
        targets = [1.2]
    elif garble == "late":
        signals = [1.0 - np.exp(-time / 10e-6)]
    elif garble == "tolerance":
        tolerances = [0.0]
    elif garble == "nan":
        signals[0][-1] = np.nan
    elif garble == "mismatched":
        signals = [signals[0][:-1]]
    elif garble == "none":
        signals = [None]
    elif garble == "count":
        targets = [1.0, 0.5]
    with pytest.raises(MeasurementError):
        measure.settle_time(time, signals, targets, tolerances, hold)

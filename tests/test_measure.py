import numpy as np
import pytest
from scipy.optimize import brentq

from klavo.measure import (MeasureError, cutoff, fit_lowpass, level_db, fit_lowpass_points, fitted_cutoff, integrated_noise,
                           thd_db, tone_phasors, window_mean, worst)

SWEEP = np.logspace(4, 8, 401)


def lowpass(frequency, f0, q, gain=1.0, coupling=None):
    s = 1j * frequency / f0
    response = gain / (s**2 + s / q + 1)
    if coupling:
        response = response * (1j * frequency / coupling) / (1 + 1j * frequency / coupling)
    return response


def exact_cutoff(f0, q):
    level = np.abs(lowpass(np.array([50e3]), f0, q))[0] * 10 ** (-3 / 20)
    return brentq(lambda f: np.abs(lowpass(np.array([f]), f0, q))[0] - level, 50e3, 100 * f0, xtol=1e-6)


# cutoff

@pytest.mark.parametrize("f0", [0.4e6, 1e6, 2e6])
def test_cutoff_of_butterworth(f0):
    found = cutoff(SWEEP, lowpass(SWEEP, f0, 1 / np.sqrt(2)))
    assert found == pytest.approx(exact_cutoff(f0, 1 / np.sqrt(2)), rel=2e-4)
    assert found == pytest.approx(f0, rel=5e-3)


def test_cutoff_takes_the_falling_edge_after_a_peak():
    response = lowpass(SWEEP, 1e6, 2.0)
    assert cutoff(SWEEP, response) == pytest.approx(exact_cutoff(1e6, 2.0), rel=2e-4)


def test_cutoff_from_magnitude_equals_complex():
    response = lowpass(SWEEP, 1e6, 0.7, coupling=300)
    assert cutoff(SWEEP, np.abs(response)) == cutoff(SWEEP, response)


def test_cutoff_is_relative_to_the_reference():
    response = 0.25 * lowpass(SWEEP, 1e6, 0.7)
    assert cutoff(SWEEP, response) == pytest.approx(exact_cutoff(1e6, 0.7), rel=2e-4)


def test_cutoff_of_highpass_fails():
    s = 1j * SWEEP / 1e6
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(SWEEP, s**2 / (s**2 + s / 0.7 + 1))


# pass-band level

@pytest.mark.parametrize("gain", [0.5, 1.0, 2.0])
def test_level_of_a_known_gain(gain):
    level = level_db(SWEEP, lowpass(SWEEP, 1e6, 0.7, gain=gain))
    assert level == pytest.approx(20 * np.log10(np.abs(lowpass(np.array([50e3]), 1e6, 0.7, gain=gain))[0]),
                                  abs=1e-3)


def test_level_tells_loss_from_gain():
    assert level_db(SWEEP, lowpass(SWEEP, 1e6, 0.7, gain=0.5)) == pytest.approx(-6.02, abs=0.02)
    assert level_db(SWEEP, lowpass(SWEEP, 1e6, 0.7, gain=2.0)) == pytest.approx(6.02, abs=0.02)


def test_level_needs_the_reference():
    with pytest.raises(MeasureError):
        level_db(np.logspace(5, 8, 101), lowpass(np.logspace(5, 8, 101), 1e6, 0.7))


def test_level_of_a_garbled_sweep_fails():
    with pytest.raises(MeasureError):
        level_db(SWEEP[::-1], lowpass(SWEEP, 1e6, 0.7))


def test_cutoff_needs_the_reference():
    sweep = np.logspace(5, 8, 301)
    with pytest.raises(MeasureError, match="does not reach"):
        cutoff(sweep, lowpass(sweep, 1e6, 0.7))


def test_cutoff_needs_the_edge():
    sweep = np.logspace(4, np.log10(5e5), 101)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(sweep, lowpass(sweep, 1e6, 0.7))


def test_cutoff_rejects_unsorted_frequency():
    with pytest.raises(MeasureError, match="rising"):
        cutoff(SWEEP[::-1], lowpass(SWEEP[::-1], 1e6, 0.7))


# second-order fit

@pytest.mark.parametrize("f0", [0.5e6, 1e6, 2e6])
@pytest.mark.parametrize("q", [0.6, 0.7, 0.8])
def test_fit_recovers_f0_and_q(f0, q):
    fit = fit_lowpass(SWEEP, lowpass(SWEEP, f0, q, gain=0.9, coupling=300))
    assert fit.f0 == pytest.approx(f0, rel=5e-3)
    assert fit.q == pytest.approx(q, rel=1e-2)
    assert fit.gain == pytest.approx(0.9, rel=1e-2)


def test_fit_keeps_the_sign_of_the_gain():
    fit = fit_lowpass(SWEEP, lowpass(SWEEP, 1e6, 0.7, gain=-1.0))
    assert fit.gain == pytest.approx(-1.0, rel=1e-3)
    assert fit.q == pytest.approx(0.7, rel=1e-3)


def test_fit_needs_the_phase():
    with pytest.raises(MeasureError, match="complex"):
        fit_lowpass(SWEEP, np.abs(lowpass(SWEEP, 1e6, 0.7)))


def test_fit_needs_points_in_its_window():
    sweep = np.array([1e4, 5e4, 3e5, 3e6, 3e7])
    with pytest.raises(MeasureError, match="five are needed"):
        fit_lowpass(sweep, lowpass(sweep, 1e6, 0.7))


# THD

def distorted(time, fundamental, amplitudes, phase=0.3):
    return 0.1 + sum(a * np.sin(2 * np.pi * k * fundamental * time + k * phase)
                     for k, a in enumerate(amplitudes, 1))


def uneven_time(stop, count, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time * stop / time[-1]


def test_thd_of_second_and_third():
    fundamental = 100e3
    time = uneven_time(8 / fundamental, 8 * 400)
    value = distorted(time, fundamental, [0.25, 0.25 * 0.01, 0.25 * 0.02])

    # a start-up burst of fifth harmonic in the first three periods, outside the window
    value = value + np.where(time < 3 / fundamental, 0.05 * np.sin(2 * np.pi * 5 * fundamental * time), 0)
    expected = 20 * np.log10(np.hypot(0.01, 0.02))
    assert thd_db(time, value, fundamental, 5) == pytest.approx(expected, abs=0.05)


def test_thd_counts_ninth_not_tenth():
    fundamental = 100e3
    time = np.linspace(0, 4 / fundamental, 4 * 500 + 1)
    ninth = [0.5] + [0] * 7 + [0.005]
    tenth = [0.5] + [0] * 8 + [0.005]
    assert thd_db(time, distorted(time, fundamental, ninth), fundamental, 4) == pytest.approx(-40, abs=0.05)
    assert thd_db(time, distorted(time, fundamental, tenth), fundamental, 4) < -100


def test_thd_ignores_repeated_time_points():
    fundamental = 100e3
    time = np.linspace(0, 3 / fundamental, 1201)
    time = np.sort(np.concatenate((time, time[::100])))
    value = distorted(time, fundamental, [0.5, 0, 0.005])
    assert thd_db(time, value, fundamental, 3) == pytest.approx(-40, abs=0.05)


def test_thd_needs_the_periods():
    fundamental = 100e3
    time = np.linspace(0, 4.5 / fundamental, 2000)
    with pytest.raises(MeasureError, match="fewer than the 5 asked"):
        thd_db(time, distorted(time, fundamental, [0.5, 0.01]), fundamental, 5)


def test_thd_needs_a_fundamental():
    fundamental = 100e3
    time = np.linspace(0, 2 / fundamental, 1000)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_db(time, np.full_like(time, 0.6), fundamental, 2)


# integrated noise

def test_noise_of_white_density():
    frequency = np.logspace(3, 7, 161)
    density = np.full_like(frequency, 20e-9)
    expected = 20e-9 * np.sqrt(1e6 - 1e4)
    assert integrated_noise(frequency, density, 1e4, 1e6) == pytest.approx(expected, rel=1e-9)


def test_noise_of_flicker_density_between_points():
    frequency = np.logspace(3, 7, 401)
    density = 100e-9 * np.sqrt(1e3 / frequency)
    f1, f2 = 12.3e3, 876e3
    expected = np.sqrt(100e-9**2 * 1e3 * np.log(f2 / f1))
    assert integrated_noise(frequency, density, f1, f2) == pytest.approx(expected, rel=1e-3)


def test_noise_needs_the_band():
    frequency = np.logspace(4.5, 7, 101)
    with pytest.raises(MeasureError, match="does not cover"):
        integrated_noise(frequency, np.full_like(frequency, 1e-9), 1e4, 1e6)


def test_noise_rejects_negative_density():
    frequency = np.logspace(3, 7, 41)
    density = np.full_like(frequency, 1e-9)
    density[10] = -1e-9
    with pytest.raises(MeasureError, match="negative"):
        integrated_noise(frequency, density, 1e4, 1e6)


# worst case

@pytest.mark.parametrize("values, largest, expected", [
    ([1.0, 3.0, 2.0], True, (3.0, 1)),
    ([2.0, 3.0, 1.0], True, (3.0, 1)),
    ([3.0, 1.0, 2.0], False, (1.0, 1)),
    ([2.0, 1.0, 3.0], False, (1.0, 1)),
    ([-5.0, 4.0], True, (4.0, 1)),
    ([4.0, -5.0], False, (-5.0, 1)),
    ([2.0, 2.0], True, (2.0, 0)),
])
def test_worst(values, largest, expected):
    assert worst(values, largest) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_rejects_bad_input(values):
    with pytest.raises(MeasureError):
        worst(values)


# tones of a transient and the three-point fit

TONES = np.array([100e3, 705e3, 1405e3])


def test_tone_phasors_recover_three_tones():
    time = np.sort(np.concatenate([np.linspace(0, 1e-3, 40001), [0.5e-3]]))
    amplitudes, phases = np.array([0.25, 0.02, 0.01]), np.array([0.3, -1.1, 2.0])
    value = sum(a * np.sin(2 * np.pi * f * time + p) for a, f, p in zip(amplitudes, TONES, phases))
    for end in (0.4e-3, 1e-3):
        found = tone_phasors(time, value, TONES, 200e-6, end)
        assert np.abs(found) == pytest.approx(amplitudes, rel=1e-4)
        assert np.angle(found) == pytest.approx(phases, abs=1e-4)


def test_tone_phasors_need_whole_periods():
    time = np.linspace(0, 1e-3, 20001)
    with pytest.raises(MeasureError, match="whole number"):
        tone_phasors(time, np.sin(2 * np.pi * 1e6 * time), [100e3, 702.5e3], 200e-6, 1e-3)


def test_tone_phasors_need_the_window_inside():
    time = np.linspace(0, 1e-3, 20001)
    with pytest.raises(MeasureError, match="outside"):
        tone_phasors(time, np.sin(2 * np.pi * 1e6 * time), TONES, 200e-6, 1.1e-3)


# mean over a window

def test_window_mean_weighs_by_time():
    # samples ten times denser on the positive half of each period
    coarse = np.arange(0, 100e-6, 100e-9)
    dense = (coarse[np.sin(2 * np.pi * 100e3 * coarse) > 0][:, None] + np.arange(1, 10) * 10e-9).ravel()
    time = np.unique(np.concatenate((coarse, dense, [100e-6])))
    value = 2e-3 + 0.05 * np.sin(2 * np.pi * 100e3 * time)
    assert window_mean(time, value, 50e-6, 100e-6) == pytest.approx(2e-3, abs=1e-5)
    assert np.mean(value[time >= 50e-6]) > 10e-3


def test_window_mean_needs_the_window_inside():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError, match="outside"):
        window_mean(time, np.zeros_like(time), 0.5e-3, 1.1e-3)
    with pytest.raises(MeasureError, match="end after"):
        window_mean(time, np.zeros_like(time), 0.5e-3, 0.4e-3)


@pytest.mark.parametrize("f0, q", [(0.6e6, 0.64), (1e6, 0.7), (1.2e6, 0.76)])
def test_three_point_fit_gives_the_cutoff(f0, q):
    fit = fit_lowpass_points(TONES, lowpass(TONES, f0, q, gain=0.95), 1e6)
    assert fit.f0 == pytest.approx(f0, rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fitted_cutoff(fit) == pytest.approx(exact_cutoff(f0, q), rel=2e-4)


def test_three_point_fit_needs_the_phase_and_the_points():
    with pytest.raises(MeasureError, match="zero or not finite"):
        fit_lowpass_points(TONES, np.array([1.0, np.nan, 0.3]), 1e6)
    with pytest.raises(MeasureError, match="two complex points"):
        fit_lowpass_points(TONES[:1], lowpass(TONES[:1], 1e6, 0.7), 1e6)

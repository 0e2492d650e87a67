"""Figures of the filter from simulated arrays."""

from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

REFERENCE_HZ = 50e3
HARMONICS = range(2, 10)
SAMPLES_PER_PERIOD = 256


class MeasureError(ValueError):
    """An input from which the figure can't be taken."""


class LowPassFit(NamedTuple):
    f0: float
    q: float
    gain: float
    rms_error: float


def _sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or response.shape != frequency.shape or frequency.size < 2:
        raise MeasureError("frequency and response must be 1-D arrays of the same length, with two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive and rising")
    return frequency, response


def worst(values, largest=True):
    """(value, index) of the largest or smallest value; the first one wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("there is nothing to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to compare is not finite")
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), index


def _db_sweep(frequency, response, reference):
    """(frequency, log10 frequency, |H| in dB) of a sweep that reaches the reference."""
    frequency, response = _sweep(frequency, response)
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the response is exactly zero at some frequency")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not reach "
                           f"the {reference:.4g} Hz reference")
    return frequency, np.log10(frequency), 20 * np.log10(magnitude)


def cutoff(frequency, response, reference=REFERENCE_HZ, drop_db=3.0):
    """Frequency above the reference where |H| first falls drop_db below |H| at the reference.

    Points are interpolated linearly in dB against log frequency.
    """
    frequency, log_frequency, level_db = _db_sweep(frequency, response, reference)
    reference_db = np.interp(np.log10(reference), log_frequency, level_db)
    threshold = reference_db - drop_db

    # the reference point leads, so a crossing inside its own segment counts
    start = np.searchsorted(frequency, reference, side="right")
    x = np.concatenate(([np.log10(reference)], log_frequency[start:]))
    y = np.concatenate(([reference_db], level_db[start:]))
    below = np.nonzero(y <= threshold)[0]
    if below.size == 0:
        raise MeasureError(f"|H| never falls {drop_db:g} dB below its {reference:.4g} Hz level "
                           f"up to {frequency[-1]:.4g} Hz")
    k = below[0]
    crossing = x[k - 1] + (threshold - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1])
    return float(10 ** crossing)


def level_db(frequency, response, reference=REFERENCE_HZ):
    """|H| in dB at the reference frequency, interpolated in dB against log frequency."""
    _, log_frequency, level = _db_sweep(frequency, response, reference)
    return float(np.interp(np.log10(reference), log_frequency, level))


def fit_lowpass(frequency, response, f0=None, low=0.2, high=3.0):
    """Fit K w0^2 / (s^2 + s w0/Q + w0^2) to a complex response between low*f0 and high*f0.

    f0 defaults to the cutoff. The result's rms_error is relative to |H|.
    """
    frequency, response = _sweep(frequency, response)
    if not np.iscomplexobj(response):
        raise MeasureError("the fit needs the complex response, not its magnitude")
    if f0 is None:
        f0 = cutoff(frequency, response)
    window = (frequency >= low * f0) & (frequency <= high * f0)
    if np.count_nonzero(window) < 5:
        raise MeasureError(f"only {np.count_nonzero(window)} points lie between {low:g} f0 and {high:g} f0 "
                           f"(f0 = {f0:.4g} Hz); five are needed")
    s = 1j * frequency[window] / f0
    h = response[window]

    # linear start (Levy): h (s^2 + c1 s + c0) = d0
    matrix = np.column_stack([h * s, h, -np.ones_like(h)])
    target = -h * s**2
    weight = 1 / np.abs(target)
    stacked = np.vstack([(matrix * weight[:, None]).real, (matrix * weight[:, None]).imag])
    c1, c0, d0 = np.linalg.lstsq(stacked, np.concatenate([(target * weight).real, (target * weight).imag]),
                                 rcond=None)[0]
    if c0 > 0 and c1 > 0:
        start = [0.5 * np.log(c0), np.log(np.sqrt(c0) / c1), d0 / c0]
    else:
        start = [0.0, np.log(0.7), float(np.real(h[0]))]

    def model(parameters):
        w = np.exp(parameters[0])
        q = np.exp(parameters[1])
        return parameters[2] * w**2 / (s**2 + s * w / q + w**2)

    def residual(parameters):
        error = (model(parameters) - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, start, method="lm", xtol=1e-14, ftol=1e-14)
    if not solution.success:
        raise MeasureError(f"the second-order fit did not converge: {solution.message}")
    rms_error = float(np.sqrt(np.mean(np.abs(model(solution.x) - h) ** 2 / np.abs(h) ** 2)))
    return LowPassFit(f0=float(f0 * np.exp(solution.x[0])), q=float(np.exp(solution.x[1])),
                      gain=float(solution.x[2]), rms_error=rms_error)


def _transient(time, value):
    """Time and value of a transient as float arrays, checked."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape or time.size < 4:
        raise MeasureError("time and value must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the transient holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time points run backwards")
    return time, value


def harmonics(time, value, fundamental, periods, count=HARMONICS.stop - 1):
    """Phasors b_1 ... b_count over the last whole periods of a transient.

    A term a sin(k w t + phi) gives b_k = a exp(j phi), with t as the
    transient's own time.
    """
    time, value = _transient(time, value)
    if fundamental <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("the fundamental must be positive and the periods a whole number")
    periods = int(periods)

    span = periods / fundamental
    start = time[-1] - span
    held = (time[-1] - time[0]) * fundamental
    if start < time[0] - 1e-9 * span:
        raise MeasureError(f"the transient holds {held:.3g} periods of {fundamental:.4g} Hz, "
                           f"fewer than the {periods} asked")

    # ngspice repeats time points at breakpoints, and the spline needs them unique
    keep = np.concatenate((np.diff(time) > 0, [True]))
    spline = CubicSpline(time[keep], value[keep])
    size = periods * SAMPLES_PER_PERIOD
    spectrum = np.fft.rfft(spline(start + span * np.arange(size) / size)) / size
    order = np.arange(1, count + 1)
    # the FFT's phase counts from the window's start, so it is turned back to t = 0
    return 2j * spectrum[order * periods] * np.exp(-2j * np.pi * order * fundamental * start)


def thd_db(time, value, fundamental, periods):
    """THD in dB (harmonics 2 to 9) over the last whole periods of a transient."""
    power = np.abs(harmonics(time, value, fundamental, periods)) ** 2
    if power[0] == 0:
        raise MeasureError("the transient holds no fundamental")
    harmonic_power = power[1:].sum()
    if harmonic_power == 0:
        return float("-inf")
    return float(10 * np.log10(harmonic_power / power[0]))


def tone_phasors(time, value, frequencies, span, end):
    """Phasors of several tones over the window [end - span, end] of a transient.

    The window must hold whole periods of every tone. A term a sin(2 pi f t + phi)
    gives a exp(j phi), with t as the transient's own time.
    """
    time, value = _transient(time, value)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(frequencies <= 0) or span <= 0:
        raise MeasureError("the tones and the window must be positive")
    cycles = frequencies * span
    if np.any(np.abs(cycles - np.round(cycles)) > 1e-6 * cycles):
        raise MeasureError(f"a {span:.4g} s window holds no whole number of periods of every tone")
    start = end - span
    if start < time[0] - 1e-9 * span or end > time[-1] + 1e-9 * span:
        raise MeasureError(f"the window {start:.4g} to {end:.4g} s lies outside the transient")

    keep = np.concatenate((np.diff(time) > 0, [True]))
    spline = CubicSpline(time[keep], value[keep])
    size = int(np.ceil(frequencies.max() * span)) * 64
    grid = start + span * np.arange(size) / size
    samples = spline(grid)
    return np.array([2j * np.mean(samples * np.exp(-2j * np.pi * f * grid)) for f in frequencies])


def window_mean(time, value, start, stop):
    """Mean of a transient over [start, stop] in time, however its time points are spread."""
    time, value = _transient(time, value)
    if stop <= start:
        raise MeasureError("the window must end after it starts")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the transient")
    keep = np.concatenate((np.diff(time) > 0, [True]))
    grid = np.linspace(start, stop, 1025)
    return float(np.mean(np.interp(grid, time[keep], value[keep])))


def fit_lowpass_points(frequency, response, f0_guess):
    """Fit K w0^2 / (s^2 + s w0/Q + w0^2) to a few complex points, such as tones of a transient."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 2 or response.shape != frequency.shape:
        raise MeasureError("the fit needs two complex points or more, one a frequency")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("a point of the response is zero or not finite")
    s = 1j * frequency / f0_guess

    def model(parameters):
        w = np.exp(parameters[0])
        return parameters[2] * w**2 / (s**2 + s * w / np.exp(parameters[1]) + w**2)

    def residual(parameters):
        error = (model(parameters) - response) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, [0.0, np.log(0.7), float(np.abs(response[0]))], method="lm",
                             xtol=1e-14, ftol=1e-14)
    if not solution.success:
        raise MeasureError(f"the second-order fit did not converge: {solution.message}")
    rms_error = float(np.sqrt(np.mean(np.abs(model(solution.x) - response) ** 2 / np.abs(response) ** 2)))
    return LowPassFit(f0=float(f0_guess * np.exp(solution.x[0])), q=float(np.exp(solution.x[1])),
                      gain=float(solution.x[2]), rms_error=rms_error)


def fitted_cutoff(fit):
    """The -3 dB cutoff of a fitted second-order response, taken as cutoff() takes a sweep's."""
    frequency = fit.f0 * np.logspace(-2.5, 1, 3501)
    s = 1j * frequency / fit.f0
    return cutoff(frequency, fit.gain / (s**2 + s / fit.q + 1))


def integrated_noise(frequency, density, f1, f2):
    """rms over f1 to f2 of a density in V/sqrt(Hz), by the trapezoid rule on the power density."""
    frequency, density = _sweep(frequency, density)
    density = np.real_if_close(density)
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasureError("a noise density must be real and not negative")
    if not 0 < f1 < f2:
        raise MeasureError(f"the band {f1:.4g} to {f2:.4g} Hz is empty")
    slack = 1e-9 * f2
    if frequency[0] > f1 + slack or frequency[-1] < f2 - slack:
        raise MeasureError(f"the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                           f"{f1:.4g} to {f2:.4g} Hz")

    power = density.astype(float) ** 2
    inside = (frequency > f1) & (frequency < f2)
    points = np.concatenate(([f1], frequency[inside], [f2]))
    levels = np.concatenate(([np.interp(f1, frequency, power)], power[inside], [np.interp(f2, frequency, power)]))
    return float(np.sqrt(np.trapezoid(levels, points)))

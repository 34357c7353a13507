"""Cutoff, group delay and distortion measurements"""
import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


def _check_sweep(frequency, response):
    frequency = np.real(np.asarray(frequency, dtype=complex))
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or frequency.size != response.size:
        raise MeasureError("sweep needs at least three points and equal lengths")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    if not np.all(np.isfinite(response)):
        raise MeasureError("response holds NaN or infinity")
    return frequency, response


def cutoff(frequency, response, reference_hz=None):
    """First frequency where the gain falls 3.01 dB below its value at reference_hz (default: first point)."""
    frequency, response = _check_sweep(frequency, response)
    gain_db = 20 * np.log10(np.abs(response))
    reference = gain_db[0] if reference_hz is None else np.interp(np.log(reference_hz), np.log(frequency), gain_db)
    target = reference - 10 * np.log10(2)
    below = np.nonzero(gain_db < target)[0]
    below = below[frequency[below] > (reference_hz or frequency[0])]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB")
    index = below[0]

    # interpolate in log frequency
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    g0, g1 = gain_db[index - 1], gain_db[index]
    return float(np.exp(f0 + (target - g0) * (f1 - f0) / (g1 - g0)))


def group_delay(frequency, response):
    """Group delay in seconds at each point, from the unwrapped phase."""
    frequency, response = _check_sweep(frequency, response)
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * frequency)


def delay_variation_pct(frequency, response, upper_hz):
    """Peak-to-peak group delay from the first point up to upper_hz, in percent of the low-frequency delay."""
    frequency, response = _check_sweep(frequency, response)
    delay = group_delay(frequency, response)
    band = frequency <= upper_hz
    if band.sum() < 3:
        raise MeasureError("fewer than three points up to the upper frequency")
    reference = delay[0]
    if reference <= 0:
        raise MeasureError("low-frequency group delay is not positive; check the phase sign")
    return float(100 * (delay[band].max() - delay[band].min()) / reference)


def worst(values, sense):
    """Worst of several figures: 'max' for an upper limit, 'min' for a lower one."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figures to pick from")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


def thd_pct(time, signal, fundamental_hz, periods, harmonics=9):
    """THD of the last whole periods of a transient, resampled uniformly.

    The simulator's time step varies, so the window is resampled through a
    cubic spline; straight lines between coarse points would add harmonics.
    """
    time = np.real(np.asarray(time, dtype=float))
    signal = np.real(np.asarray(signal, dtype=float))
    if time.size != signal.size or time.size < 16:
        raise MeasureError("transient too short or lengths differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("transient shorter than the periods asked for")
    keep = np.concatenate([[True], np.diff(time) > 0])
    time, signal = time[keep], signal[keep]
    window = time >= time[-1] - span * 1.05
    if window.sum() < 8 * periods:
        raise MeasureError("too few time points in the window")
    samples = 64 * periods * 2
    uniform = np.linspace(time[-1] - span, time[-1], samples, endpoint=False)
    spline = CubicSpline(time[window], signal[window])
    spectrum = np.fft.rfft(spline(uniform)) / samples
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < spectrum.size]
    amplitudes = np.abs(spectrum[bins])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def loop_gain(probe_a, probe_b, probe_current):
    """Return ratio of a loop broken by a 0 V probe, from two injections (Middlebrook).

    probe_a and probe_b are the voltages on the driving and the driven side of
    the probe in the run that injects 1 V between them (b = a + 1); probe_current
    is the current through the probe from b to a in the run that injects 1 A
    into b. The result is positive at low frequency for negative feedback.
    """
    probe_a, probe_b, probe_current = (np.asarray(value, dtype=complex)
                                       for value in (probe_a, probe_b, probe_current))
    if not (probe_a.size == probe_b.size == probe_current.size) or probe_a.size < 3:
        raise MeasureError("loop runs differ in length or are too short")
    voltage_ratio = -probe_a / probe_b
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Phase margin in degrees and crossover frequency of a return ratio."""
    frequency, gain = _check_sweep(frequency, gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the first point; no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError("loop gain is not positive at low frequency; check the probe's sense")
    f0, f1 = np.log(frequency[index - 1]), np.log(frequency[index])
    m0, m1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (0 - m0) / (m1 - m0)
    crossover = float(np.exp(f0 + share * (f1 - f0)))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return float(180 + phase_at), crossover

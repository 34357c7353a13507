"""Cutoff, group delay and distortion measurements"""
import numpy as np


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
    """THD of the last whole periods of a transient, resampled uniformly."""
    time = np.real(np.asarray(time, dtype=float))
    signal = np.real(np.asarray(signal, dtype=float))
    if time.size != signal.size or time.size < 16:
        raise MeasureError("transient too short or lengths differ")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    span = periods / fundamental_hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError("transient shorter than the periods asked for")
    samples = 64 * periods * 2
    uniform = np.linspace(time[-1] - span, time[-1], samples, endpoint=False)
    spectrum = np.fft.rfft(np.interp(uniform, time, signal)) / samples
    bins = [periods * order for order in range(1, harmonics + 1) if periods * order < spectrum.size]
    amplitudes = np.abs(spectrum[bins])
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])

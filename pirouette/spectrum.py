import numpy as np

from pirouette.measure import MeasureError, _number, _waveform


# INPUT CHECKS

def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise MeasureError(f"{name} must be a positive whole number, got {value!r}")
    return int(value)


def _last_cycles(time, value, frequency, cycles):
    """Time points of the last whole cycles, with the window's start added by interpolation."""
    time, value = _waveform(time, value)
    frequency = _number("frequency", frequency)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency:g}")
    cycles = _count("cycles", cycles)
    span = cycles / frequency
    start = time[-1] - span
    if start < time[0] - 1e-6 * span:
        raise MeasureError(f"the record holds {(time[-1] - time[0]) * frequency:.2f} cycles, fewer than {cycles}")
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_value = np.concatenate(([np.interp(start, time, value)], value[inside]))
    return window_time, window_value, start, span


# CYCLE MEANS AND DRIFT

def cycle_means(time, value, frequency, cycles):
    """Mean of value over each of the last whole cycles, oldest first."""
    window_time, window_value, start, span = _last_cycles(time, value, frequency, cycles)
    period = span / cycles
    means = []
    for cycle in range(cycles):
        first, last = start + cycle * period, start + (cycle + 1) * period
        inside = (window_time > first) & (window_time < last)
        points = np.concatenate(([first], window_time[inside], [last]))
        means.append(np.trapezoid(np.interp(points, window_time, window_value), points) / period)
    return np.array(means)


def drift(time, value, frequency, cycles):
    """Slope of the cycle means over the last whole cycles, in units of value per second."""
    cycles = _count("cycles", cycles)
    if cycles < 2:
        raise MeasureError("drift needs at least 2 cycles")
    means = cycle_means(time, value, frequency, cycles)
    return float(np.polyfit(np.arange(cycles) / frequency, means, 1)[0])


# TONES

def tone_amplitudes(time, value, frequency, harmonics=3, cycles=10):
    """Peak amplitude of value at frequency and its first harmonics, over the last whole cycles.

    A steady drift is taken out first, from the cycle means, so that only the periodic part is
    left. The Fourier integral is exact for the straight segments between the simulator's own
    time points, because a resampled grid would alias the pump's short pulses into the low
    harmonics and a trapezoid sum leaks the DC level into them on an uneven grid.
    """
    harmonics = _count("harmonics", harmonics)
    window_time, window_value, start, span = _last_cycles(time, value, frequency, cycles)
    if cycles > 1:
        window_value = window_value - drift(time, value, frequency, cycles) * (window_time - start)

    amplitudes = []
    for harmonic in range(1, harmonics + 1):
        coefficient = _segment_integral(window_time - start, window_value, 2 * np.pi * harmonic * frequency)
        amplitudes.append(float(abs(coefficient) * 2 / span))
    return np.array(amplitudes)


def _segment_integral(time, value, omega):
    """Integral of the piecewise-linear value times exp(-j omega t)."""
    step = np.diff(time)
    slope = np.diff(value) / step
    factor = -1j * omega
    first = np.exp(factor * time[:-1])
    last = np.exp(factor * time[1:])
    parts = value[:-1] * (last - first) / factor + slope * (step * last / factor - (last - first) / factor ** 2)
    return np.sum(parts)


# FM SIDEBANDS

def fm_sideband_dbc(gain, amplitudes, frequency):
    """Narrowband FM sideband of each control tone, in dBc.

    A tone of amplitude A at n times frequency on a control of gain K (Hz/V) gives sidebands of
    K A / (2 n frequency) relative to the carrier.
    """
    gain = _number("gain", gain)
    frequency = _number("frequency", frequency)
    if gain <= 0 or frequency <= 0:
        raise MeasureError(f"gain and frequency must be positive, got {gain:g} and {frequency:g}")
    try:
        amplitudes = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"amplitudes are not numeric: {error}") from None
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise MeasureError("amplitudes must be a non-empty list, one for each harmonic")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise MeasureError("amplitudes must be finite and not negative")

    order = np.arange(1, amplitudes.size + 1)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(gain * amplitudes / (2 * order * frequency))


def worst_spur(gain, amplitudes, frequency):
    """Highest sideband over the harmonics, in dBc, and its harmonic number."""
    levels = fm_sideband_dbc(gain, amplitudes, frequency)
    worst = int(np.argmax(levels))
    return float(levels[worst]), worst + 1

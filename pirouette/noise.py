import math

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 50e6)


class NoiseError(ValueError):
    """A noise estimate could not be formed from its inputs."""


def _curve(frequencies, values, name):
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or frequencies.shape != values.shape:
        raise NoiseError(f"{name} needs matching frequency and value arrays of two points or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(values))):
        raise NoiseError(f"{name} holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"{name} needs positive, increasing frequencies")
    return frequencies, values


# INTEGRATION

def integrate_power_law(frequencies, density, low, high):
    """Integral of a density between low and high, exact for a power law between the points."""
    frequencies, density = _curve(frequencies, density, "the density")
    if np.any(density <= 0):
        raise NoiseError("the density must be positive to integrate on log axes")
    if not frequencies[0] <= low < high <= frequencies[-1] * (1 + 1e-12):
        raise NoiseError(f"the curve spans {frequencies[0]:.3g} to {frequencies[-1]:.3g} Hz, "
                         f"not {low:.3g} to {high:.3g} Hz")
    grid = np.unique(np.concatenate([[low, high], frequencies[(frequencies > low) & (frequencies < high)]]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(density)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def jitter_from_phase_noise(frequencies, dbc_per_hz, carrier_hz, band=BAND):
    """rms jitter in seconds from single-sideband phase noise L(f) in dBc/Hz."""
    frequencies, dbc_per_hz = _curve(frequencies, dbc_per_hz, "the phase noise")
    if not carrier_hz > 0:
        raise NoiseError(f"the carrier must be positive, got {carrier_hz}")
    variance = 2 * integrate_power_law(frequencies, 10 ** (dbc_per_hz / 10), *band)
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def jitter_from_phase_density(frequencies, density, carrier_hz, band=BAND):
    """rms jitter in seconds from a single-sided phase density S_phi(f) in rad^2/Hz."""
    return math.sqrt(integrate_power_law(frequencies, density, *band)) / (2 * math.pi * carrier_hz)


def to_dbc(density):
    return 10 * np.log10(np.asarray(density) / 2)


# OSCILLATOR
# Impulse sensitivity in rad/C from charge kicks, and the core's differential noise current at
# bias points across the cycle. The cyclostationary white part goes as the mean of h^2 S_i, and
# the flicker part as the square of the mean of h times its amplitude.

def kick_sensitivities(time, differential, kicks, charge, frequency_window=1.2e-9, settle=0.8e-9):
    """Phase of each kick on the cycle (rad, from the rising zero crossing) and its phase shift per
    coulomb, from the zero crossings of the kicked tank's differential voltage."""
    time = np.asarray(time, dtype=float)
    differential = np.asarray(differential, dtype=float)
    if time.shape != differential.shape or time.size < 10 or not np.all(np.isfinite(differential)):
        raise NoiseError("the kick waveform needs matching, finite time and voltage arrays")
    if not charge > 0:
        raise NoiseError("the kick charge must be positive")
    rises = _zero_crossings(time, differential, +1)
    falls = _zero_crossings(time, differential, -1)
    crossings = np.sort(np.concatenate([rises, falls]))
    if crossings.size < 20:
        raise NoiseError("the kick waveform holds too few zero crossings")

    phases, sensitivities = [], []
    for kick in kicks:
        before = crossings[(crossings > kick - frequency_window) & (crossings < kick - 0.05e-9)]
        after = crossings[(crossings > kick + settle) & (crossings < kick + settle + frequency_window)]
        if before.size < 3 or after.size < 3:
            raise NoiseError(f"too few zero crossings around the kick at {kick:.4g} s")
        # common half period, one offset for the crossings after the kick
        index_before = np.searchsorted(crossings, before)
        index_after = np.searchsorted(crossings, after)
        index = np.concatenate([index_before, index_after]).astype(float)
        shifted = np.concatenate([np.zeros(before.size), np.ones(after.size)])
        design = np.column_stack([np.ones(index.size), index, shifted])
        (_, half, delay), *_ = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)
        period = 2 * half
        last_rise = rises[rises <= kick]
        if last_rise.size == 0:
            raise NoiseError(f"no rising crossing before the kick at {kick:.4g} s")
        phases.append(2 * math.pi * ((kick - last_rise[-1]) / period % 1.0))
        sensitivities.append(-2 * math.pi * delay / period / charge)
    return np.array(phases), np.array(sensitivities)


def _zero_crossings(time, value, direction):
    sign = np.sign(value)
    k = np.flatnonzero((sign[:-1] * direction < 0) & (sign[1:] * direction >= 0))
    return time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def oscillator_density(frequencies, phases, sensitivities, bias_phases, white, flicker_amplitude, tanks=2):
    """Free-running phase density S_phi(f), rad^2/Hz, single-sided.

    white[k] is the differential noise current density (A^2/Hz) at bias_phases[k], and
    flicker_amplitude(f)[k] its excess over white at offset f, in A/sqrt(Hz).
    """
    frequencies = np.asarray(frequencies, dtype=float)
    order = np.argsort(phases)
    phases = np.asarray(phases)[order]
    sensitivities = np.asarray(sensitivities)[order]
    h = np.interp(bias_phases, phases, sensitivities, period=2 * math.pi)
    white_term = float(np.mean(h ** 2 * np.asarray(white)))
    density = []
    for f in frequencies:
        coherent = float(np.mean(h * flicker_amplitude(f))) ** 2
        density.append(tanks * (white_term + coherent) / (2 * math.pi * f) ** 2)
    return np.array(density)


def tank_loss_current(frequency, inductance, quality, temperature):
    """Differential noise current density of the tank's loss, A^2/Hz."""
    conductance = 1 / (quality * 2 * math.pi * frequency * inductance)
    return 4 * BOLTZMANN * temperature * conductance


# LOOP SHAPING

def shaped_densities(loop, frequencies, oscillator, control, resistor, edge_jitter_density, carrier_hz):
    """Output phase density of each source in lock, rad^2/Hz.

    oscillator is the free-running S_phi, control the open-loop vd noise (V^2/Hz) of pump, filter
    and bias, resistor the part of it that R1 gives, and edge_jitter_density the time-jitter
    density (s^2/Hz) of the detector's inputs.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    error = np.abs(loop.error_transfer(frequencies)) ** 2
    transfer = np.abs(loop.jitter_transfer(frequencies)) ** 2
    to_phase = (loop.kvco / frequencies) ** 2 * error
    pump = np.clip(np.asarray(control) - np.asarray(resistor), 0.0, None)
    return {
        "oscillator": np.asarray(oscillator) * error,
        "pump": pump * to_phase,
        "R1": np.asarray(resistor) * to_phase,
        "detector": (2 * math.pi * carrier_hz) ** 2 * edge_jitter_density * transfer,
    }


def resistor_density(loop, frequencies, temperature):
    """vd noise of both R1, each behind its own C1 and loaded by C2, V^2/Hz."""
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    shape = 1 / (1 + s * loop.c2 * loop.r1 + loop.c2 / loop.c1)
    return 2 * 4 * BOLTZMANN * temperature * loop.r1 * np.abs(shape) ** 2


def edge_density(sigma, reference_hz, edges=2):
    """Single-sided density (s^2/Hz) of white edge jitter sampled once a reference cycle."""
    if not sigma >= 0:
        raise NoiseError(f"edge jitter must not be negative, got {sigma}")
    return edges * 2 * sigma ** 2 / reference_hz

import numpy as np
import pytest

from pirouette.measure import MeasureError
from pirouette.spectrum import cycle_means, drift, fm_sideband_dbc, tone_amplitudes, worst_spur

F_REF = 100e6


def grid(cycles=12, extra=3000, seed=1):
    """Uneven time points, as a simulator leaves them."""
    even = np.linspace(0, cycles / F_REF, 200 * cycles + 1)
    scattered = np.random.default_rng(seed).uniform(0, cycles / F_REF, extra)
    return np.unique(np.concatenate([even, scattered]))


# TONES

def test_tone_amplitudes_known_answer():
    time = grid()
    value = 0.9 + 2e-3 * np.sin(2 * np.pi * F_REF * time + 0.4) + 0.5e-3 * np.cos(4 * np.pi * F_REF * time)
    amplitudes = tone_amplitudes(time, value, F_REF, harmonics=3, cycles=10)
    assert amplitudes == pytest.approx([2e-3, 0.5e-3, 0.0], abs=1e-6)


def test_tone_amplitudes_ignore_a_steady_drift():
    time = grid()
    value = 1e-3 * np.sin(2 * np.pi * F_REF * time) + 5e4 * time
    assert tone_amplitudes(time, value, F_REF, harmonics=1, cycles=8)[0] == pytest.approx(1e-3, rel=1e-3)


def test_tone_amplitudes_of_a_narrow_pulse_train():
    # 200 ps pulses of 10 mV every period: the first harmonic is 2 A d sinc(d)
    time = grid(extra=20000)
    duty = 0.02
    value = np.where((time * F_REF) % 1 < duty, 10e-3, 0.0)
    expected = 2 * 10e-3 * duty * np.sinc(duty)
    assert tone_amplitudes(time, value, F_REF, harmonics=1, cycles=10)[0] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("bad", [
    dict(frequency=0.0), dict(frequency=-F_REF), dict(cycles=20), dict(cycles=0), dict(harmonics=0),
    dict(cycles=2.5),
])
def test_tone_amplitudes_refuse_bad_requests(bad):
    time = grid()
    arguments = dict(frequency=F_REF, harmonics=3, cycles=10)
    arguments.update(bad)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, np.sin(2 * np.pi * F_REF * time), **arguments)


def test_tone_amplitudes_refuse_a_garbled_record():
    time = grid()
    value = np.sin(2 * np.pi * F_REF * time)
    value[50] = np.inf
    with pytest.raises(MeasureError):
        tone_amplitudes(time, value, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time[::-1], value, F_REF)
    with pytest.raises(MeasureError):
        tone_amplitudes(time, value[:-1], F_REF)


# CYCLE MEANS AND DRIFT

def test_cycle_means_and_drift_known_answer():
    time = grid()
    value = 0.2 + 3e-3 * np.sin(2 * np.pi * F_REF * time) + 2e4 * time
    means = cycle_means(time, value, F_REF, 4)
    # the ramp's mean over each of the last four cycles
    centres = (np.arange(8, 12) + 0.5) / F_REF
    assert means == pytest.approx(0.2 + 2e4 * centres, abs=1e-6)
    assert drift(time, value, F_REF, 6) == pytest.approx(2e4, rel=1e-3)
    assert drift(time, -value, F_REF, 6) == pytest.approx(-2e4, rel=1e-3)


def test_drift_needs_two_cycles():
    time = grid()
    with pytest.raises(MeasureError):
        drift(time, time, F_REF, 1)


# SIDEBANDS

def test_sideband_known_answer():
    # 100 MHz/V and 1 mV at 100 MHz: beta = 1e-3, sidebands at beta / 2
    assert fm_sideband_dbc(100e6, [1e-3], F_REF)[0] == pytest.approx(20 * np.log10(5e-4))
    # the same amplitude at the second harmonic is 6 dB lower
    levels = fm_sideband_dbc(100e6, [1e-3, 1e-3], F_REF)
    assert levels[0] - levels[1] == pytest.approx(20 * np.log10(2))


@pytest.mark.parametrize("amplitudes, level, harmonic", [
    ([1e-3, 0.1e-3, 0.1e-3], 20 * np.log10(5e-4), 1),
    ([0.1e-3, 0.1e-3, 3e-3], 20 * np.log10(100e6 * 3e-3 / (6 * F_REF)), 3),
])
def test_worst_spur_in_either_position(amplitudes, level, harmonic):
    assert worst_spur(100e6, amplitudes, F_REF) == pytest.approx((level, harmonic))


@pytest.mark.parametrize("gain, amplitudes", [(0.0, [1e-3]), (-1e8, [1e-3]), (1e8, []), (1e8, [np.nan]),
                                              (1e8, [-1e-3]), (1e8, "garbled"), (1e8, [[1e-3]])])
def test_sideband_refuses_bad_input(gain, amplitudes):
    with pytest.raises(MeasureError):
        fm_sideband_dbc(gain, amplitudes, F_REF)

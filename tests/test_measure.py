import math

import numpy as np
import pytest

from pirouette.measure import (
    MeasureError,
    cmrr_db,
    crossings,
    edge_errors,
    frequency,
    hold_error,
    iq_error_deg,
    lead_deg,
    peak_error,
    settling_time,
)

F_VCO = 3.2e9


def sampled(cycles=20, points=60, frequency_hz=F_VCO):
    return np.arange(cycles * points + 1) / (points * frequency_hz)


def tone(time, lead=0.0, frequency_hz=F_VCO):
    return np.sin(2 * np.pi * frequency_hz * time + np.radians(lead))


# CROSSINGS

def test_crossings_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 3.0, -3.0, 1.0])
    assert crossings(time, value) == pytest.approx([0.25, 2.75])
    assert crossings(time, value, edge="fall") == pytest.approx([1.5])
    assert crossings(time, value, edge="both") == pytest.approx([0.25, 1.5, 2.75])


def test_crossings_fall_is_half_a_period_after_rise():
    time = sampled(cycles=4)
    period = 1 / F_VCO
    rising = crossings(time, tone(time, lead=-90.0))
    falling = crossings(time, tone(time, lead=-90.0), edge="fall")
    assert rising == pytest.approx(np.arange(4) * period + period / 4, abs=1e-15)
    assert falling == pytest.approx(np.arange(4) * period + 3 * period / 4, abs=1e-15)


def test_crossings_at_a_level():
    time = sampled(cycles=2, points=600)
    edges = crossings(time, tone(time), level=0.5)
    assert edges[0] == pytest.approx(1 / (12 * F_VCO), rel=1e-4)


def test_crossings_without_a_crossing_is_empty():
    time = np.linspace(0, 1, 11)
    assert crossings(time, time + 1).size == 0


@pytest.mark.parametrize("edge", ["rising", "", None, "RISE"])
def test_crossings_rejects_unknown_edge(edge):
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [-1.0, 1.0], edge=edge)


@pytest.mark.parametrize(
    "time, value",
    [
        (None, [1.0, 2.0]),
        ([0.0, 1.0], None),
        ([], []),
        ([0.0, 1.0, 2.0], [1.0, 2.0]),
        ([0.0, 1.0, 1.0], [1.0, -1.0, 1.0]),
        ([0.0, 2.0, 1.0], [1.0, -1.0, 1.0]),
        ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0]),
        ([0.0, math.inf, 2.0], [1.0, -1.0, 1.0]),
        ([0.0, 1.0], ["a", "b"]),
    ],
)
def test_crossings_rejects_bad_waveforms(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value)


# FREQUENCY

def test_frequency_of_a_sampled_sine():
    time = sampled()
    assert frequency(time, tone(time)) == pytest.approx(F_VCO, rel=1e-4)


def test_frequency_after_start_ignores_the_first_tone():
    time = np.linspace(0, 20e-9, 20001)
    switch = 10e-9
    phase = np.where(time < switch, 1e9 * time, 1e9 * switch + 2e9 * (time - switch))
    value = np.sin(2 * np.pi * phase)
    assert frequency(time, value, start=switch) == pytest.approx(2e9, rel=1e-4)
    assert frequency(time, value) < 1.9e9


def test_frequency_needs_three_crossings():
    time = np.linspace(0, 2.5e-9, 2501)
    value = -np.cos(2 * np.pi * 1e9 * time)
    assert frequency(time, value) == pytest.approx(1e9, rel=1e-4)
    with pytest.raises(MeasureError):
        frequency(time, value, start=1.5e-9)
    with pytest.raises(MeasureError):
        frequency(time, value, level=2.0)


# PHASE

def test_cos_leads_sin_by_90():
    time = sampled()
    assert lead_deg(time, tone(time, 90.0), tone(time)) == pytest.approx(90.0, abs=0.01)
    assert lead_deg(time, tone(time), tone(time, 90.0)) == pytest.approx(-90.0, abs=0.01)


@pytest.mark.parametrize("lead", [30.0, -30.0, 150.0, -150.0, 5.0])
def test_lead_deg_keeps_the_sign(lead):
    time = sampled()
    assert lead_deg(time, tone(time, lead), tone(time)) == pytest.approx(lead, abs=0.01)


def test_lead_deg_of_opposite_phases_is_180():
    time = sampled()
    assert abs(lead_deg(time, tone(time, 180.0), tone(time))) == pytest.approx(180.0, abs=0.01)


def test_lead_deg_after_start():
    time = sampled()
    start = 10 / F_VCO
    b = np.where(time < start, tone(time, -45.0), tone(time, -90.0))
    assert lead_deg(time, tone(time), b, start=start) == pytest.approx(90.0, abs=0.01)


def test_lead_deg_rejects_other_frequency():
    time = sampled()
    with pytest.raises(MeasureError):
        lead_deg(time, tone(time), tone(time, frequency_hz=1.1 * F_VCO))


def test_lead_deg_needs_two_cycles():
    time = sampled(cycles=1)
    with pytest.raises(MeasureError):
        lead_deg(time, tone(time, 90.0), tone(time))


def test_lead_deg_rejects_mismatched_lengths():
    time = sampled()
    with pytest.raises(MeasureError):
        lead_deg(time, tone(time, 90.0), tone(time)[:-1])


def test_iq_error_is_zero_in_quadrature():
    time = sampled()
    assert iq_error_deg(time, tone(time, 90.0), tone(time)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("lead", [93.0, 87.0])
def test_iq_error_on_both_sides(lead):
    time = sampled()
    assert iq_error_deg(time, tone(time, lead), tone(time)) == pytest.approx(3.0, abs=0.01)


def test_iq_error_when_i_lags_q():
    time = sampled()
    assert iq_error_deg(time, tone(time), tone(time, 90.0)) == pytest.approx(180.0, abs=0.01)


# TUNING GAINS

def test_cmrr_picks_the_worst_point_in_either_order():
    assert cmrr_db([1e9, 1e9, 1e9], [1e7, 1e5, 1e6]) == pytest.approx(40.0)
    assert cmrr_db([1e9, 1e9, 1e9], [1e5, 1e6, 1e7]) == pytest.approx(40.0)
    assert cmrr_db([1e9, 2e9], [1e7, 1e7]) == pytest.approx(40.0)
    assert cmrr_db([2e9, 1e9], [1e7, 1e7]) == pytest.approx(40.0)


def test_cmrr_uses_magnitudes():
    assert cmrr_db([-2e9], [2e7]) == pytest.approx(40.0)
    assert cmrr_db([2e9], [-2e6]) == pytest.approx(60.0)


def test_cmrr_with_zero_common_mode_gain():
    assert cmrr_db([1e9, 1e9], [0.0, 1e7]) == pytest.approx(40.0)
    assert cmrr_db([1e9, 1e9], [1e7, 0.0]) == pytest.approx(40.0)
    assert cmrr_db([1e9, 1e9], [0.0, 0.0]) == math.inf


@pytest.mark.parametrize(
    "kdm, kcm",
    [
        ([0.0, 1e9], [1e7, 1e7]),
        ([1e9], [1e7, 1e7]),
        ([], []),
        (None, [1e7]),
        ([1e9], [math.nan]),
        ([math.inf], [1e7]),
    ],
)
def test_cmrr_rejects_bad_gains(kdm, kcm):
    with pytest.raises(MeasureError):
        cmrr_db(kdm, kcm)


# LOOP EDGES

REF_PERIOD = 10e-9
REF = np.arange(8) * REF_PERIOD + 1e-9


def test_edge_errors_sign_and_pairing():
    offsets = np.array([1.0, -2.0, 0.5, 0.0, 3.0, -4.0, 0.25, -0.25]) * 1e-9
    times, errors = edge_errors(REF, REF + offsets)
    assert times == pytest.approx(REF)
    assert errors == pytest.approx(offsets, abs=1e-18)


def test_edge_errors_ignore_feedback_edges_beyond_the_record():
    fb = np.concatenate(([REF[0] - REF_PERIOD], REF + 1e-9, [REF[-1] + REF_PERIOD + 1e-9]))
    _, errors = edge_errors(REF, fb)
    assert errors == pytest.approx(np.full(REF.size, 1e-9), abs=1e-18)


def test_edge_errors_rejects_missing_feedback_edge():
    fb = np.delete(REF + 1e-9, 4)
    with pytest.raises(MeasureError):
        edge_errors(REF, fb)


def test_edge_errors_rejects_extra_feedback_edge():
    fb = np.sort(np.append(REF + 1e-9, REF[3] + 4e-9))
    with pytest.raises(MeasureError):
        edge_errors(REF, fb)


def test_edge_errors_rejects_feedback_that_stops_early():
    with pytest.raises(MeasureError):
        edge_errors(REF, REF[:-2] + 1e-9)


def test_edge_errors_rejects_half_period_offset():
    ref = np.arange(8) * 8.0
    assert edge_errors(ref, ref + 3.0)[1] == pytest.approx(np.full(8, 3.0))
    with pytest.raises(MeasureError):
        edge_errors(ref, ref + 4.0)
    with pytest.raises(MeasureError):
        edge_errors(ref, np.append(ref[:-1] + 1.0, ref[-1] + 5.0))


@pytest.mark.parametrize(
    "ref, fb",
    [
        ([], REF),
        (REF, []),
        (REF[:1], REF[:1]),
        (REF[::-1], REF),
        (REF, np.append(REF[:-1], math.nan)),
    ],
)
def test_edge_errors_rejects_bad_trains(ref, fb):
    with pytest.raises(MeasureError):
        edge_errors(ref, fb)


# SETTLING

STEP_TIME = 4.5
TIMES = np.arange(16, dtype=float)


def test_settling_time_after_the_last_excursion():
    errors = np.array([0, 0, 0, 0, 0, 5, -4, 3, -0.5, 1.5, 0.8, -0.2, 0.1, 0, 0, 0], dtype=float)
    assert settling_time(TIMES, errors, 1.0, STEP_TIME) == pytest.approx(10 - STEP_TIME)
    assert settling_time(TIMES, errors, 2.0, STEP_TIME) == pytest.approx(8 - STEP_TIME)


def test_settling_time_ignores_errors_before_the_step():
    errors = np.array([9, 9, 9, 9, 9, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    assert settling_time(TIMES, errors, 1.0, STEP_TIME) == pytest.approx(5 - STEP_TIME)


def test_settling_time_of_an_exponential():
    tau = 1e-6
    times = np.arange(0, 20e-6, 1e-9)
    errors = np.where(times < 1e-6, 0.0, 100e-12 * np.exp(-(times - 1e-6) / tau))
    expected = tau * math.log(100 / 1)
    assert settling_time(times, errors, 1e-12, 1e-6) == pytest.approx(expected, abs=2e-9)


def test_settling_time_rejects_unsettled_record():
    errors = np.array([0, 0, 0, 0, 0, 5, -4, 3, -0.5, 0.5, 0.8, -0.2, 0.1, 0, 0, 1.5], dtype=float)
    with pytest.raises(MeasureError):
        settling_time(TIMES, errors, 1.0, STEP_TIME)


@pytest.mark.parametrize(
    "times, errors, tolerance, step_time",
    [
        (TIMES, np.zeros(16), 1.0, 15.0),
        (TIMES, np.zeros(15), 1.0, STEP_TIME),
        (TIMES, np.zeros(16), 0.0, STEP_TIME),
        (TIMES, np.zeros(16), math.nan, STEP_TIME),
        (TIMES[::-1], np.zeros(16), 1.0, STEP_TIME),
        (None, None, 1.0, STEP_TIME),
    ],
)
def test_settling_time_rejects_bad_input(times, errors, tolerance, step_time):
    with pytest.raises(MeasureError):
        settling_time(times, errors, tolerance, step_time)


def test_hold_error_takes_the_worst_of_the_window():
    window = [0.1, -0.3, 0.2]
    assert hold_error([5.0] + window, cycles=3) == pytest.approx(0.3)
    assert hold_error([5.0] + window[::-1], cycles=3) == pytest.approx(0.3)
    assert hold_error([-0.4, 0.1, 0.2], cycles=3) == pytest.approx(0.4)
    assert hold_error([0.1, 0.2, -0.4], cycles=3) == pytest.approx(0.4)


def test_hold_error_default_is_twenty_cycles():
    errors = np.concatenate(([7.0], np.full(20, 0.5)))
    assert hold_error(errors) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        hold_error(errors[2:])


@pytest.mark.parametrize("errors, cycles", [([], 1), ([1.0], 0), ([1.0], 1.5), ([math.nan, 1.0], 2), (None, 1)])
def test_hold_error_rejects_bad_input(errors, cycles):
    with pytest.raises(MeasureError):
        hold_error(errors, cycles)


def test_peak_error_keeps_the_sign():
    times = np.arange(6, dtype=float)
    assert peak_error(times, [9, 0, 3, -5, 1, 0], 0.5) == (5.0, -1.0)
    assert peak_error(times, [-9, 0, -3, 5, 1, 0], 0.5) == (5.0, 1.0)
    assert peak_error(times, [0, 0, -5, 3, 1, 0], 0.5) == (5.0, -1.0)
    assert peak_error(times, [0, 0, 5, -3, 1, 0], 0.5) == (5.0, 1.0)


def test_peak_error_needs_samples_after_the_step():
    with pytest.raises(MeasureError):
        peak_error(np.arange(6, dtype=float), np.ones(6), 5.0)
    with pytest.raises(MeasureError):
        peak_error(np.arange(6, dtype=float), np.ones(5), 0.5)

import math

import numpy as np
import pytest

from pirouette.model import (PRESENT_COUNTING, BandFit, Controls, CountSchedule, LinearLoop, LoopParameters,
                             PhaseDomainLoop, TuningCurves, accepted_lock_points, cold_lock_time, count, fit_band,
                             held_average_frequency, held_level, loop_figures, relock_time,
                             wake_relock_time, worst_wake_relock, scheduled_cold_lock_time,
                             scheduled_trim, search_band, step_response, trim_band, trim_code, trim_from_counts, worst)
from pirouette.noise import (integrate_power_law, jitter_from_phase_noise, kick_sensitivities, oscillator_density,
                             resistor_density)

PERIOD = 10e-9
TT_CENTRES = (2.988e9, 3.041e9, 3.097e9, 3.155e9, 3.217e9, 3.282e9, 3.351e9, 3.424e9)   # vco bench, vd = 0


@pytest.fixture
def smooth(tmp_path):
    """Eight bands at the tt centres, about 105 MHz/V at vd = 0 and flattening towards the ends."""
    width = 1.35
    rows = [(band, vd, centre + 105e6 * width * math.tanh(vd / width))
            for band, centre in enumerate(TT_CENTRES) for vd in np.linspace(-0.7, 0.7, 7)]
    return write_curves(tmp_path / "smooth.csv", rows)


def running(band=4, **overrides):
    values = dict(band=band, icp=3, hold=1, detector_reset=True, pump_enabled=False, oscillator_enabled=True,
                  divider_reset=True)
    values.update(overrides)
    return Controls(**values)


def closed(band=4, icp=3):
    return running(band, icp=icp, hold=0, detector_reset=False, pump_enabled=True, divider_reset=False)


def write_curves(path, rows):
    path.write_text("band,vd,f_hz\n" + "".join(f"{b},{v},{f}\n" for b, v, f in rows))
    return path


def straight_rows(gain=100e6, centre=3.2e9, step=60e6):
    return [(band, vd, centre + (band - 4) * step + gain * vd) for band in range(8)
            for vd in np.linspace(-0.7, 0.7, 7)]


# TUNING CURVES

def test_curves_pass_through_their_points_and_clip(smooth):
    curves = TuningCurves.from_csv(smooth)
    vd, f = curves.points(2)
    assert curves.frequency(2, vd[3]) == pytest.approx(f[3], rel=1e-12)
    assert curves.frequency(2, 5.0) == pytest.approx(f[-1], rel=1e-12)
    assert curves.frequency(2, -5.0) == pytest.approx(f[0], rel=1e-12)


def test_straight_curve_gives_its_gain(tmp_path):
    curves = TuningCurves.from_csv(write_curves(tmp_path / "t.csv", straight_rows(gain=100e6)))
    assert curves.gain(4, 0.1) == pytest.approx(100e6, rel=1e-9)
    assert curves.frequency(5, -0.2) == pytest.approx(3.26e9 - 20e6, rel=1e-12)


@pytest.mark.parametrize("bad", ["nan", "", "x"])
def test_curves_refuse_garbled_values(tmp_path, bad):
    rows = straight_rows()
    rows[10] = (rows[10][0], rows[10][1], bad)
    with pytest.raises(ValueError):
        TuningCurves.from_csv(write_curves(tmp_path / "t.csv", rows))


def test_curves_refuse_missing_band_column_and_file(tmp_path):
    with pytest.raises(ValueError):
        TuningCurves.from_csv(write_curves(tmp_path / "a.csv", [r for r in straight_rows() if r[0] != 7]))
    (tmp_path / "b.csv").write_text("band,vd\n0,0.1\n")
    with pytest.raises(ValueError):
        TuningCurves.from_csv(tmp_path / "b.csv")
    (tmp_path / "c.csv").write_text("band,vd,f_hz\n")
    with pytest.raises(ValueError):
        TuningCurves.from_csv(tmp_path / "c.csv")
    with pytest.raises(ValueError):
        TuningCurves.from_csv(tmp_path / "missing.csv")


# CYCLE-BY-CYCLE LOOP

def test_divider_first_edge_and_period(smooth):
    curves = TuningCurves.from_csv(smooth)
    loop = PhaseDomainLoop(LoopParameters.typical(oscillator_start=0.0), curves, vd=0.0)
    f = curves.frequency(4, 0.0)
    loop.advance(0.0, running(4))
    edges = []
    for k in range(1, 4):
        edges += loop.advance(k * PERIOD, running(4, divider_reset=False))
    assert edges[0] == pytest.approx(PERIOD + 16 / f, abs=1e-15)
    assert np.diff(edges) == pytest.approx(32 / f, abs=1e-15)


def test_oscillator_start_delays_the_divider(smooth):
    curves = TuningCurves.from_csv(smooth)
    loop = PhaseDomainLoop(LoopParameters.typical(oscillator_start=3e-9), curves)
    edges = loop.advance(0.0, running(4, divider_reset=False))
    assert edges == pytest.approx([3e-9 + 16 / curves.frequency(4, 0.0)], abs=1e-15)


def test_frequency_offset_and_drift_move_the_edges(smooth):
    curves = TuningCurves.from_csv(smooth)
    parameters = LoopParameters.typical(oscillator_start=0.0)
    loop = PhaseDomainLoop(parameters, curves, frequency_offset_hz=10e6)
    edges = loop.advance(0.0, running(4, divider_reset=False))
    assert edges[0] == pytest.approx(16 / (curves.frequency(4, 0.0) + 10e6), abs=1e-15)

    drift = 1e15
    loop = PhaseDomainLoop(parameters, curves, drift_hz_per_s=drift)
    first = loop.advance(0.0, running(4, divider_reset=False))[0]
    f0 = curves.frequency(4, 0.0)
    # 16 cycles of f0 t + drift t^2 / 2
    expected = (-f0 + math.sqrt(f0 ** 2 + 2 * drift * 16)) / drift
    assert first == pytest.approx(expected, abs=1e-15)


def test_hold_relaxes_with_its_time_constant(smooth):
    curves = TuningCurves.from_csv(smooth)
    parameters = LoopParameters.typical()
    for hold, target in ((2, 0.3), (3, -0.3), (1, 0.0)):
        loop = PhaseDomainLoop(parameters, curves, vd=0.1)
        for k in range(25):
            loop.advance(k * PERIOD, running(4, hold=hold, pump_enabled=True, detector_reset=False))
        assert loop.vd == pytest.approx(target + (0.1 - target) * math.exp(-1), abs=1e-9)


def test_reference_ahead_pumps_up_by_the_filter_charge(smooth):
    curves = TuningCurves.from_csv(smooth)
    p = LoopParameters.typical()
    loop = PhaseDomainLoop(p, curves)
    controls = Controls(band=4, icp=3, hold=0, detector_reset=False, pump_enabled=True)
    width = 0.2e-9
    loop.advance(0.0, controls, period=width)
    # no fb, so UP stays on for the whole period: vd = (i T + C1 d(T)) / (C1 + C2)
    current = 2 * 0.75 * 200e-6
    tau = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2)
    difference = current * tau / p.c2 * (1 - math.exp(-width / tau))
    assert loop.vd == pytest.approx((current * width + p.c1 * difference) / (p.c1 + p.c2), rel=1e-9)
    assert loop.vd > 0.04


def test_missing_reference_pumps_down(smooth):
    curves = TuningCurves.from_csv(smooth)
    loop = PhaseDomainLoop(LoopParameters.typical(oscillator_start=0.0), curves)
    for k in range(3):
        loop.advance(None, closed())
    assert loop.vd < -0.05
    assert loop.detector == -1


def test_pump_idle_unless_released(smooth):
    curves = TuningCurves.from_csv(smooth)
    for controls in (running(4, divider_reset=False, pump_enabled=True),
                     running(4, hold=0, divider_reset=False, pump_enabled=False, detector_reset=False),
                     running(4, hold=0, divider_reset=False, pump_enabled=True, detector_reset=True)):
        loop = PhaseDomainLoop(LoopParameters.typical(), curves, vd=0.2)
        for k in range(4):
            loop.advance(None if k == 2 else k * PERIOD, controls)
        if controls.hold == 0:
            assert loop.vd == pytest.approx(0.2, abs=1e-12)


def test_loop_locks_from_an_offset(smooth):
    curves = TuningCurves.from_csv(smooth)
    loop = PhaseDomainLoop(LoopParameters.typical(oscillator_start=0.0), curves, vd=0.0)
    for k in range(400):
        loop.advance(k * PERIOD, closed(4))
    lock = float(np.interp(3.2e9, [curves.frequency(4, v) for v in (-0.3, 0.0)], [-0.3, 0.0]))
    assert abs(loop.phase_error_s) < 0.5e-12
    assert loop.vd == pytest.approx(lock, abs=0.01)
    assert curves.frequency(4, loop.vd) == pytest.approx(3.2e9, rel=1e-6)


@pytest.mark.parametrize("lag", [0.3e-9, -0.3e-9])
def test_phase_error_sign_is_reference_minus_fb(lag, smooth):
    curves = TuningCurves.from_csv(smooth)
    loop = PhaseDomainLoop(LoopParameters.typical(oscillator_start=0.0), curves, vd=0.0)
    first = loop.advance(None, running(4, divider_reset=False))[0]
    second = first + 32 / curves.frequency(4, 0.0)
    edges = loop.advance(second + lag, running(4, divider_reset=False))
    assert edges == pytest.approx([second], abs=1e-15)
    assert loop.phase_error_s == pytest.approx(lag, abs=1e-15)


@pytest.mark.parametrize("controls", [Controls(band=8), Controls(icp=-1), Controls(hold=4), Controls(band=1.5)])
def test_refuses_controls_out_of_range(controls, smooth):
    loop = PhaseDomainLoop(LoopParameters.typical(), TuningCurves.from_csv(smooth))
    with pytest.raises(ValueError):
        loop.advance(0.0, controls)


def test_refuses_nan_and_bad_parameters(smooth):
    curves = TuningCurves.from_csv(smooth)
    with pytest.raises(ValueError):
        PhaseDomainLoop(LoopParameters.typical(), curves, vd=float("nan"))
    with pytest.raises(ValueError):
        LoopParameters.typical(c1=-1e-12)
    with pytest.raises(ValueError):
        LoopParameters.typical(r1=float("nan"))
    loop = PhaseDomainLoop(LoopParameters.typical(), curves)
    with pytest.raises(ValueError):
        loop.advance(float("nan"), Controls())
    loop.advance(0.0, Controls())
    with pytest.raises(ValueError):
        loop.advance(25e-9, Controls())


# LINEAR LOOP
# Textbook third-order loop with b = 3: C1 = 8 C2, so the zero at 1 / (R1 C1) and the pole at
# 1 / (R1 Cs), Cs = C1 C2 / (C1 + C2) = C1 / 9, sit a factor 3 either side of wc = 3 / (R1 C1).
# R1 = 10 k and C1 = 24 p give wc = 12.5 Mrad/s (1.989 MHz). At wc, |G| = 2 Icp Kvco b / (N Ctot wc^2)
# with Ctot = 27 p, which is 1 for Icp Kvco = 22500 A Hz/V (250 uA, 90 MHz/V, N = 32).
# Margin without the sampling lag: atan(3) - atan(1/3) = 53.130 deg; the lag takes wc Tref / 2 =
# 0.0625 rad (3.581 deg) more, 49.549 deg.

def textbook(**overrides):
    values = dict(icp=250e-6, kvco=90e6, r1=10e3, c1=24e-12, c2=3e-12, pulse_gain=1.0, ratio=32,
                  reference_hz=100e6, sampling_lag=False)
    values.update(overrides)
    return LinearLoop(**values)


def test_textbook_crossover_and_margin():
    assert textbook().crossover_hz() == pytest.approx(12.5e6 / (2 * math.pi), rel=1e-4)
    assert textbook().phase_margin_deg() == pytest.approx(53.130, abs=0.01)
    assert textbook(sampling_lag=True).phase_margin_deg() == pytest.approx(49.549, abs=0.05)


def test_halved_pulse_gain_moves_the_crossover():
    # half the charge gain: |G| falls by 2, so wc falls below 1.989 MHz and the margin changes
    half = textbook(pulse_gain=0.5)
    assert half.crossover_hz() < 0.75 * textbook().crossover_hz()
    assert half.phase_margin_deg() != pytest.approx(53.13, abs=1)


def test_second_order_bandwidth():
    # with C2 vanishing, G = K (1 + s tau) / s^2, K = 2 Icp Kvco / (N C1) = 5.859e13, tau = R1 C1.
    # wn = sqrt(K) = 7.6547 Mrad/s, zeta = tau wn / 2 = 0.91856, and the -3 dB frequency is
    # wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) = 2.357 wn = 18.04 Mrad/s, 2.871 MHz.
    loop = textbook(c2=1e-18)
    wn = math.sqrt(2 * 250e-6 * 90e6 / (32 * 24e-12))
    zeta = 10e3 * 24e-12 * wn / 2
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    assert expected == pytest.approx(2.871e6, rel=2e-3)
    assert loop.bandwidth_hz() == pytest.approx(expected, rel=1e-3)


def test_first_cut_values_match_the_review():
    # tt first cut: code 3, 103 MHz/V, the sampling lag; 3.8 MHz at the static current
    loop = LinearLoop(icp=200e-6, kvco=103e6, r1=12.07e3, c1=23.6e-12, c2=1.2e-12)
    assert loop.bandwidth_hz() == pytest.approx(3.83e6, rel=0.01)
    assert 2.5e6 < LinearLoop(icp=200e-6, kvco=103e6, r1=12.07e3, c1=23.6e-12, c2=1.2e-12,
                              pulse_gain=0.75).bandwidth_hz() < 3.0e6


@pytest.mark.parametrize("field, value", [("c1", -24e-12), ("c2", 0.0), ("icp", float("nan")), ("kvco", -1.0)])
def test_linear_loop_refuses_bad_values(field, value):
    with pytest.raises(ValueError):
        textbook(**{field: value})


def test_worst_picks_in_both_orders():
    low = {"bw": 2.9e6}
    high = {"bw": 4.1e6}
    assert worst([low, high], "bw") is low
    assert worst([high, low], "bw") is low
    assert worst([low, high], "bw", lowest=False) is high
    assert worst([high, low], "bw", lowest=False) is high
    with pytest.raises(ValueError):
        worst([], "bw")
    with pytest.raises(ValueError):
        worst([{"bw": float("nan")}], "bw")


# CONTROLLER ALGORITHM

def band_fits(slope=100e6, curvature=0.0):
    return [BandFit(centre=3.2e9 + (band - 4) * 60e6 + 10e6, slope=slope, curvature=curvature) for band in range(8)]


def test_count_and_trim_code():
    p = LoopParameters.typical()
    assert count(3.2e9, 2048, p) == 2048
    assert count(3.2e9 + 1.5625e6 * 0.99, 2048, p) == 2048
    assert count(3.2e9 + 1.5625e6 * 1.01, 2048, p) == 2049
    # 100 MHz/V over +/-0.3 V is 38.4 counts; a target of 173 asks for 4.5 -> code 4 (round half even)
    assert trim_code(38, 173) == 4
    assert trim_code(58, 173) == 2
    assert trim_code(10, 173) is None
    assert trim_code(0, 173) is None


def test_trim_follows_the_local_slope():
    # slope 16 counts a held step, curvature -2: at the centre the local difference is 32 counts,
    # 169 / 32 = 5.28, code 4
    lock, code = trim_from_counts(2030, 2048, 2062, 169)
    assert lock == pytest.approx(0.0)
    assert code == 4
    # centre 8 counts low: -2 u^2 + 16 u - 8 = 0 at u = 0.536, local 2 (16 - 4 u) = 27.71, 6.10, code 5
    lock, code = trim_from_counts(2022, 2040, 2054, 169)
    assert lock == pytest.approx((16 - math.sqrt(192)) / 4, rel=1e-9)
    assert code == 5
    # opposite curvature: 2 u^2 + 16 u - 8 = 0 at u = 0.472, local 2 (16 + 4 u) = 35.78, 4.72, code 4
    lock, code = trim_from_counts(2026, 2040, 2058, 169)
    assert lock == pytest.approx((math.sqrt(320) - 16) / 4, rel=1e-9)
    assert code == 4
    assert trim_from_counts(2046, 2048, 2050, 169) == (0.0, None)
    assert trim_from_counts(2046, 2048, 2050, 169, clip=True) == (0.0, 7)
    with pytest.raises(ValueError):
        trim_from_counts(2060, 2048, 2030, 169)


def test_search_and_trim_find_the_lock_point():
    p = LoopParameters.typical()
    fits = band_fits()
    # band 4 sits at 3.21 GHz, 256.8 counts in 256 cycles, so the search keeps it
    assert search_band(fits, p) == 4
    lock, code = trim_band(fits[4], 0.3, p, 173)
    assert lock == pytest.approx(-0.1, abs=0.01)
    # 2073 - 2035 = 38 counts, 173 / 38 = 4.55, code 4
    assert code == 4


def test_fit_band_and_lock_points():
    fit = fit_band(3.17e9, 3.2e9, 3.23e9 - 2e6, 0.3)
    assert fit.slope == pytest.approx((3.228e9 - 3.17e9) / 0.6)
    assert fit.curvature == pytest.approx(-2e6 / 0.18)
    assert fit.frequency(fit.vd_at(3.21e9)) == pytest.approx(3.21e9, rel=1e-12)
    points = accepted_lock_points(band_fits(), 4, count=3)
    assert points == pytest.approx([-0.3, 0.0, 0.3], abs=1e-9)


def test_loop_figures_report_each_lock_point():
    p = LoopParameters.typical()
    rows = loop_figures(band_fits(curvature=-40e6), 4, 0.3, p, 173)
    gains = sorted({round(row["kvco"]) for row in rows})
    # the local slope falls away from vd = 0 on a curve that bends down at both ends
    assert max(gains) == pytest.approx(100e6 + 2 * 40e6 * 0.3, rel=0.02)
    assert min(row["bw"] for row in rows) < max(row["bw"] for row in rows)


def test_relock_and_step_response_settle():
    p = LoopParameters.typical()
    fits = band_fits()
    relock = relock_time(p, fits, 4, 3, -0.25)
    assert relock is not None and 0.3e-6 < relock < 3e-6
    times, errors, step = step_response(p, fits, 4, 3, -0.1)
    after = errors[times > step]
    assert after[0] == pytest.approx(-1e-9, abs=5e-12)
    assert abs(after[-1]) < 1e-12



def test_held_level_follows_the_controller_rounding():
    assert held_level(1.0) == (64, 1)
    assert held_level(-1.0) == (64, -1)
    assert held_level(101.5 / 128) == (51, 1)
    assert held_level(3.0) == (127, 1)


def test_wake_relock_from_the_lock_point_is_fast_and_a_far_start_is_slower():
    p = LoopParameters.typical()
    fits = band_fits()
    near = wake_relock_time(p, fits, 4, 3, 0.2, 0.2, 0.3e-9, 10)
    far = wake_relock_time(p, fits, 4, 3, 0.2, 0.0, 0.3e-9, 10)
    assert near is not None and far is not None
    assert 0.1e-6 < near < far
    with pytest.raises(ValueError):
        wake_relock_time(p, fits, 4, 3, 0.2, 0.2, -20e-9, 10)


def test_worst_wake_relock_names_its_case():
    p = LoopParameters.typical()
    time, (start_vd, lock_vd, residue) = worst_wake_relock(p, band_fits(), 4, 0.3, 137, 0.0, 0.3e-9, 10)
    assert time is not None and time < 2e-6
    assert abs(start_vd - lock_vd) < 0.02
    assert -0.1e-9 < residue < 0.7e-9

# COUNTING SCHEDULES

def test_present_schedule_repeats_the_cold_lock():
    p = LoopParameters.typical()
    fits = band_fits()
    assert scheduled_cold_lock_time(p, fits, 0.3, 173, PRESENT_COUNTING) == cold_lock_time(p, fits, 0.3, 173)
    # band 4 at 3.155 GHz locks at +0.45 V, so band 5 is trimmed as well and kept (-0.15 V)
    shifted = [BandFit(centre=fit.centre - 55e6, slope=fit.slope, curvature=0.0) for fit in fits]
    result = scheduled_cold_lock_time(p, shifted, 0.3, 173)
    assert result[1] == 5
    assert result == cold_lock_time(p, shifted, 0.3, 173)


def test_cycle_counts_read_the_same_counts_in_shorter_windows():
    p = LoopParameters.typical()
    fits = band_fits()
    fast = CountSchedule(count_ratio=1, search_window=8, trim_window=64, band_settle=0.2e-6)
    before, band, code = cold_lock_time(p, fits, 0.3, 173)
    after, fast_band, fast_code = scheduled_cold_lock_time(p, fits, 0.3, 173, fast)
    assert (fast_band, fast_code) == (band, code)
    # 3 x (2.56 - 0.08) us of search, 3 x (20.48 - 0.64) us of trim and 0.8 us less before the first count
    assert before - after == pytest.approx(7.44e-6 + 59.52e-6 + 0.8e-6, abs=1e-12)


def test_held_average_frequency_is_the_mean_over_the_window():
    fit = BandFit(centre=3.2e9, slope=100e6, curvature=-40e6)
    tau, settle, window = 0.25e-6, 0.2e-6, 0.64e-6
    times = np.linspace(settle, settle + window, 20001)
    vd = -0.3 + 0.6 * np.exp(-times / tau)
    mean = np.trapezoid([fit.frequency(v) for v in vd], times) / window
    assert held_average_frequency(fit, -0.3, 0.3, settle, window, tau) == pytest.approx(mean, rel=1e-9)
    assert held_average_frequency(fit, 0.3, 0.3, settle, window, tau) == fit.frequency(0.3)


def test_short_settling_reads_a_smaller_difference():
    p = LoopParameters.typical(hold_time_constant=0.25e-6)
    fit = band_fits()[4]
    settled = CountSchedule(count_ratio=1, search_window=8, trim_window=64, hold_residue=True)
    hurried = CountSchedule(count_ratio=1, search_window=8, trim_window=64, trim_settle=0.2e-6, hold_residue=True)
    _, code, taken, level = scheduled_trim(fit, 0.3, 0.0, True, settled, p, 173)
    _, hurried_code, hurried_taken, _ = scheduled_trim(fit, 0.3, 0.0, True, hurried, p, 173)
    assert code == trim_band(fit, 0.3, p, 173)[1]
    assert hurried_code > code
    assert taken - hurried_taken == pytest.approx(1.6e-6)
    assert level == -0.3


@pytest.mark.parametrize("field", ["count_ratio", "search_window", "trim_window"])
def test_schedule_refuses_empty_windows(field):
    with pytest.raises(ValueError):
        CountSchedule(**{field: 0})
    with pytest.raises(ValueError):
        CountSchedule(trim_settle=float("nan"))

# NOISE INTEGRATION
# Flat L = -100 dBc/Hz over 10 kHz to 50 MHz: sigma_phi^2 = 2e-10 (50e6 - 1e4) = 9.998e-3 rad^2,
# sigma_phi = 0.09999 rad, 4.9729 ps at 3.2 GHz. A 1/f^2 curve of -100 dBc/Hz at 1 MHz:
# 2e-10 (1e6)^2 (1/1e4 - 1/50e6) = 1.99960e-2 rad^2, 0.14141 rad, 7.0332 ps.

def test_jitter_of_a_flat_curve():
    f = np.logspace(3, 9, 25)
    jitter = jitter_from_phase_noise(f, np.full(f.size, -100.0), 3.2e9)
    assert jitter == pytest.approx(4.9729e-12, rel=1e-4)


def test_jitter_of_a_falling_curve():
    f = np.logspace(3, 9, 7)
    dbc = -100 - 20 * np.log10(f / 1e6)
    assert jitter_from_phase_noise(f, dbc, 3.2e9) == pytest.approx(7.0332e-12, rel=1e-4)


def test_integral_of_one_over_f():
    f = np.array([1e3, 1e6, 1e9])
    assert integrate_power_law(f, 1e-6 / f, 1e4, 1e8) == pytest.approx(1e-6 * math.log(1e4), rel=1e-9)


@pytest.mark.parametrize("frequencies, values", [
    ([1e3, 1e9], [-100.0, float("nan")]),
    ([], []),
    ([1e9, 1e3], [-100.0, -100.0]),
    ([1e5, 1e9], [-100.0, -100.0]),
])
def test_jitter_refuses_bad_curves(frequencies, values):
    with pytest.raises(ValueError):
        jitter_from_phase_noise(frequencies, values, 3.2e9)


def test_kick_sensitivity_of_a_known_oscillator():
    f0 = 3.2e9
    kicks = [2e-9 + k * 2.51e-9 for k in range(12)]
    charge = 10e-15
    amplitude = 7e11

    def sensitivity(theta):
        return amplitude * np.cos(theta - 0.5)

    time = np.arange(0, 34e-9, 1e-12)
    phase = np.zeros(time.size)
    expected = []
    for kick in kicks:
        theta = (2 * np.pi * f0 * kick + phase[np.searchsorted(time, kick)]) % (2 * np.pi)
        expected.append((theta, sensitivity(theta)))
        phase[time >= kick] += sensitivity(theta) * charge
    wave = np.sin(2 * np.pi * f0 * time + phase)
    phases, values = kick_sensitivities(time, wave, kicks, charge)
    for (theta, h), got_theta, got in zip(expected, phases, values):
        assert got_theta == pytest.approx(theta, abs=0.02)
        assert got == pytest.approx(h, abs=0.02 * amplitude)


def test_oscillator_density_of_a_flat_sensitivity():
    # h = 1e12 rad/C everywhere and 1e-22 A^2/Hz: S_phi = 2 tanks x 1e24 x 1e-22 / (2 pi f)^2
    f = np.array([1e6])
    density = oscillator_density(f, [0.0, 3.0], [1e12, 1e12], [0.0, 1.0], [1e-22, 1e-22],
                                 lambda offset: np.zeros(2))
    assert density[0] == pytest.approx(2 * 1e2 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_resistor_density_at_low_frequency():
    loop = textbook()
    # both R1: 2 x 4kT R1, divided by (1 + C2 / C1)^2 = (9/8)^2 at low frequency
    value = resistor_density(loop, [1.0], 300.0)[0]
    assert value == pytest.approx(2 * 4 * 1.380649e-23 * 300 * 10e3 / (9 / 8) ** 2, rel=1e-6)

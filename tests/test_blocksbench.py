import math
import re
from pathlib import Path

import numpy as np
import pytest

from pirouette import blocksbench, cosim, loopbench, model
from pirouette.blocksbench import BenchError


# FILTER FIT

def half_impedance(frequencies, r1, c1, c2):
    s = 2j * np.pi * np.asarray(frequencies)
    return model.LinearLoop(icp=1, kvco=1, r1=r1, c1=c1, c2=c2).filter_impedance(s)


def test_filter_fit_recovers_its_values():
    f = np.logspace(5, 8, 16)
    fit = blocksbench.fit_filter(f, half_impedance(f, 11.6e3, 24.3e-12, 1.1e-12))
    assert fit.r1 == pytest.approx(11.6e3, rel=1e-4)
    assert fit.c1 == pytest.approx(24.3e-12, rel=1e-4)
    assert fit.c2 == pytest.approx(1.1e-12, rel=1e-4)


def test_filter_fit_tells_c1_from_c2():
    # swapped sizes give a different curve, and the fit follows it
    f = np.logspace(5, 8, 16)
    fit = blocksbench.fit_filter(f, half_impedance(f, 12e3, 12e-12, 2.4e-12))
    assert fit.c1 == pytest.approx(12e-12, rel=1e-3)
    assert fit.c2 == pytest.approx(2.4e-12, rel=1e-3)


def test_filter_fit_refuses_a_curve_it_cannot_follow():
    f = np.logspace(5, 8, 16)
    with pytest.raises(BenchError):
        blocksbench.fit_filter(f, 2j * np.pi * f * 1e-6)
    with pytest.raises(BenchError):
        blocksbench.fit_filter(f[:4], half_impedance(f[:4], 12e3, 24e-12, 1e-12))
    bad = half_impedance(f, 12e3, 24e-12, 1e-12)
    bad[3] = np.nan
    with pytest.raises(BenchError):
        blocksbench.fit_filter(f, bad)


# STEP FIGURES AND COMPARISON

def decay(tau=0.3e-6, static=5e-12, step=1e-9, cycles=400):
    times = 30e-9 + 10e-9 * np.arange(cycles)
    errors = np.full(cycles, static)
    after = times > 40e-9
    errors[after] += -step * np.exp(-(times[after] - times[after][0]) / tau)
    return times, errors


def test_step_figures_of_a_known_decay():
    times, errors = decay()
    settle, peak = blocksbench.step_figures(times, errors, 35e-9)
    # 1 ns exp(-t / 0.3 us) falls inside 20 ps at t = 0.3 us ln 50 = 1.1736 us. On the 10 ns grid the
    # first sample inside is 1.18 us after the first stepped edge at 50 ns, which is 15 ns after 35 ns.
    assert settle == pytest.approx(1.18e-6 + 15e-9, abs=1e-12)
    assert peak == pytest.approx(1e-9 - 5e-12, rel=1e-9)


def test_step_figures_ignore_a_static_error():
    times, errors = decay(static=0.0)
    shifted = blocksbench.step_figures(times, errors + 15e-12, 35e-9)[0]
    assert shifted == pytest.approx(blocksbench.step_figures(times, errors, 35e-9)[0], abs=10e-9)


def test_compare_in_both_orders():
    assert blocksbench.compare((1.2e-6, 1.0e-9), (1.0e-6, 0.8e-9)) == pytest.approx(
        {"settle_error_pct": 20.0, "peak_error_pct": 25.0})
    assert blocksbench.compare((1.0e-6, 0.8e-9), (1.2e-6, 1.0e-9)) == pytest.approx(
        {"settle_error_pct": 100 * 0.2 / 1.2, "peak_error_pct": 20.0})
    with pytest.raises(BenchError):
        blocksbench.compare((1e-6, 1e-9), (0.0, 1e-9))


def test_read_phase_error(tmp_path):
    times, errors = decay()
    good = tmp_path / "good.csv"
    good.write_text("time_s,error_s\n" + "".join(f"{t:.9e},{e:.6e}\n" for t, e in zip(times, errors)))
    read_times, read_errors = blocksbench.read_phase_error(good)
    assert read_times == pytest.approx(times)
    assert read_errors == pytest.approx(errors)

    with pytest.raises(BenchError):
        blocksbench.read_phase_error(tmp_path / "missing.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(good.read_text().replace("e-12", "x", 1))
    with pytest.raises(BenchError):
        blocksbench.read_phase_error(garbled)
    nan = tmp_path / "nan.csv"
    lines = good.read_text().splitlines()
    lines[10] = f"{times[9]:.9e},nan"
    nan.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        blocksbench.read_phase_error(nan)
    short = tmp_path / "short.csv"
    short.write_text("time_s,error_s\n1e-9,0\n")
    with pytest.raises(BenchError):
        blocksbench.read_phase_error(short)
    wrong = tmp_path / "wrong.csv"
    wrong.write_text(good.read_text().replace("error_s", "err", 1))
    with pytest.raises(BenchError):
        blocksbench.read_phase_error(wrong)


# WAVEFORM HELPERS

def test_edge_slew_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    value = np.clip((time - 0.4e-9) * 1.8 / 100e-12, 0, 1.8)
    assert blocksbench.edge_slew(time, value, [0.45e-9], 0.9) == pytest.approx(1.8e10, rel=1e-6)
    with pytest.raises(BenchError):
        blocksbench.edge_slew(time, 1.8 - value, [0.45e-9], 0.9)


def test_header_values(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 105\n.param vdd=1.71\n.param coil_q=10\n")
    corner = loopbench.Corner(folder=tmp_path, header=header, netlist=header, name="ss", vdd=1.71)
    assert blocksbench.coil_q(corner) == 10.0
    assert blocksbench.temperature_k(corner) == pytest.approx(378.15)
    header.write_text(".param vdd=1.71\n")
    with pytest.raises(BenchError):
        blocksbench.coil_q(corner)


def test_kick_train_walks_across_the_cycle():
    phases = [(t * 3.2e9) % 1.0 for t in blocksbench.kick_times()]
    assert len(phases) == blocksbench.KICKS
    assert max(phases) - min(phases) > 0.9
    assert np.max(np.diff(np.sort(phases))) < 0.1


# OPERATING POINT RETRIES

def test_operating_point_retries_only_the_varactor_overflow(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, folder, name, timeout=None):
        seen.append(text)
        if len(seen) < 3:
            raise blocksbench.ngspice.NgspiceError("Error: 2944.65 out of range for cosh")
        return "log"

    monkeypatch.setattr(blocksbench.ngspice, "run", fake_run)
    assert blocksbench.run_operating_point(".options method=trap {options}\n", tmp_path, "deck") == "log"
    assert seen == [f".options method=trap {options}\n" for options in blocksbench.OPERATING_POINT_OPTIONS[:3]]


def test_operating_point_gives_up(monkeypatch, tmp_path):
    def overflow(text, folder, name, timeout=None):
        raise blocksbench.ngspice.NgspiceError("Error: 2944.65 out of range for cosh")

    monkeypatch.setattr(blocksbench.ngspice, "run", overflow)
    with pytest.raises(BenchError):
        blocksbench.run_operating_point(".options {options}\n", tmp_path, "deck")

    def other(text, folder, name, timeout=None):
        raise blocksbench.ngspice.NgspiceError("timestep too small")

    monkeypatch.setattr(blocksbench.ngspice, "run", other)
    with pytest.raises(blocksbench.ngspice.NgspiceError):
        blocksbench.run_operating_point(".options {options}\n", tmp_path, "deck")


def test_figures_of_the_recorded_settling_run():
    # tests/cases/phase_error_tt.csv: the loop bench's settling run at tt with the 1 ns step at 80.45 ns
    times, errors = blocksbench.read_phase_error(Path(__file__).parent / "cases" / "phase_error_tt.csv")
    settle, peak = blocksbench.step_figures(times, errors, 80.45e-9)
    assert settle == pytest.approx(0.6636e-6, abs=2e-9)
    assert peak == pytest.approx(993.2e-12, abs=0.5e-12)


# CALIBRATION AS THE CONTROLLER RUNS IT

def synthetic_tuning(monkeypatch, offset):
    """Bands 42 MHz apart about offset at vd = 0, 85 MHz/V and -30 MHz/V^2; returns the points run."""
    seen = []

    def run_all(folder, jobs):
        seen.extend((band, vd) for band, vd, *_ in jobs)
        return [offset + 42e6 * band + 85e6 * vd - 30e6 * vd * vd for band, vd, *_ in jobs]

    monkeypatch.setattr(blocksbench.vcobench, "run_all", run_all)
    return seen


def corner_at(tmp_path):
    return loopbench.Corner(folder=tmp_path, header=tmp_path, netlist=tmp_path, name="tt", vdd=1.8)


def test_calibration_searches_and_trims_one_band(monkeypatch, tmp_path):
    seen = synthetic_tuning(monkeypatch, 3.0e9)
    band, points = blocksbench.calibrate(corner_at(tmp_path))
    # band 4 counts 253 and is kept, band 6 counts 260 and band 5 counts 256, so the search ends on 5
    assert band == 5
    assert seen == [(4, 0.0), (6, 0.0), (5, 0.0), (5, -0.3), (5, 0.3)]
    fits = points.fits()
    assert fits[5].slope == pytest.approx(85e6)
    assert fits[5].curvature == pytest.approx(-30e6)
    assert fits[4].centre == pytest.approx(3.168e9)
    with pytest.raises(blocksbench.MissingBand):
        fits[4].gain(0.0)
    with pytest.raises(blocksbench.MissingBand):
        fits[3].centre


def test_calibration_keeps_the_nearer_neighbour(monkeypatch, tmp_path):
    seen = synthetic_tuning(monkeypatch, 3.01e9)
    band, _ = blocksbench.calibrate(corner_at(tmp_path))
    # the search ends on band 4, whose lock point lies near +0.29 V, and band 5 locks near -0.22 V
    assert band == 5
    assert set(seen) == {(4, 0.0), (6, 0.0), (5, 0.0), (4, -0.3), (4, 0.3), (5, -0.3), (5, 0.3)}
    assert len(seen) == len(set(seen))


def test_calibration_fails_beyond_the_lock_range(monkeypatch, tmp_path):
    # band 7 is the highest and still locks near +0.6 V
    synthetic_tuning(monkeypatch, 2.866e9)
    with pytest.raises(loopbench.CalibrationError):
        blocksbench.calibrate(corner_at(tmp_path))
    synthetic_tuning(monkeypatch, 2.6e9)
    with pytest.raises(ValueError):
        blocksbench.calibrate(corner_at(tmp_path))


def test_model_steps_run_the_bands_they_read(monkeypatch, tmp_path):
    seen = synthetic_tuning(monkeypatch, 3.0e9)
    points = blocksbench.TuningPoints(tmp_path)
    assert blocksbench.with_runs(points, lambda fits: fits[2].centre) == pytest.approx(3.084e9)
    assert seen == [(2, 0.0)]
    assert blocksbench.with_runs(points, lambda fits: fits[2].gain(0.1)) == pytest.approx(85e6 - 6e6)
    assert seen == [(2, 0.0), (2, -0.3), (2, 0.3)]


def test_band_fits_survive_the_report():
    fits = [blocksbench.NotRun(band=0), blocksbench.CentreOnly(band=1, centre=3.1e9),
            model.BandFit(centre=3.2e9, slope=85e6, curvature=-30e6)]
    entries = [blocksbench.fit_to_report(fit) for fit in fits]
    assert entries[:2] == [None, {"centre": 3.1e9}]
    assert [blocksbench.fit_from_report(band, entry) for band, entry in enumerate(entries)] == fits


# OPERATING POINT CHECK

PUMP_LIKE = (".options method=trap {options}\n.control\ntran 1.000e-11 1.38e-07 0 1.000e-11\n"
             "wrdata pump.txt v(a)\nrusage all\n.endc\n")


def test_operating_point_check_keeps_the_operating_point_only():
    check = blocksbench.operating_point_check(PUMP_LIKE, 10e-12)
    assert "tran 1.000e-11 2.000e-11 0 1.000e-11" in check
    assert "wrdata check_pump.txt v(a)" in check and "{options}" in check
    with pytest.raises(BenchError):
        blocksbench.operating_point_check(".control\nac dec 5 1 10\n.endc\n", 10e-12)


def test_operating_point_check_spares_the_long_run(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, folder, name, timeout=None):
        seen.append((name, text.splitlines()[0]))
        if "gmin" not in text:
            # the short run names the missing output first and leaves the overflow in its log
            (folder / f"{name}.log").write_text("Error: -2015.47 out of range for cosh\n")
            raise blocksbench.ngspice.NgspiceError("ngspice reported an error: Error: incomplete or empty netlist")
        return "Total analysis time (seconds) = 2.5\nTransient timepoints = 40\nTotal iterations = 90\n"

    monkeypatch.setattr(blocksbench.ngspice, "run", fake_run)
    runs = {}
    check = blocksbench.operating_point_check(PUMP_LIKE, 10e-12)
    blocksbench.run_operating_point(PUMP_LIKE, tmp_path, "pump", runs, check)
    assert seen == [("pump_check", ".options method=trap noopiter"),
                    ("pump_check", ".options method=trap noopiter gmin=1e-10"),
                    ("pump", ".options method=trap noopiter gmin=1e-10")]
    assert runs["pump"] == {"cpu_s": 2.5, "time_points": 40, "iterations": 90}


# STANDBY POINT

def standby_corner(tmp_path):
    return loopbench.Corner(folder=tmp_path, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                            name="tt", vdd=1.8)


def driven_levels(deck):
    """Static levels of the pins that a source drives through a kit buffer."""
    sources = dict(re.findall(r"^vset_(\w+) set_\1 0 (\S+)$", deck, re.M))
    buffered = set(re.findall(r"^xreg_(\w+) set_\1 vss vss vdd vdd \1 sky130_fd_sc_hd__buf_2$", deck, re.M))
    return {pin: float(value) for pin, value in sources.items() if pin in buffered}


def test_standby_point_deck_holds_the_deposited_codes(tmp_path):
    # level 51 from point 101, held above vd = 0 with hold 10
    deposit = cosim.Deposit("STANDBY", 0, 5, 3, point=101, above=True)
    deck = blocksbench.standby_point_deck(standby_corner(tmp_path), deposit)
    levels = driven_levels(deck)
    high = {"cp_en", "pfd_rst", "hold1", "band0", "band2", "icp0", "icp1",
            "level0", "level1", "level4", "level5"}
    low = {"hold0", "band1", "icp2", "level2", "level3", "level6"}
    assert set(levels) == high | low
    assert all(levels[pin] == 1.8 for pin in high) and all(levels[pin] == 0.0 for pin in low)
    assert "xcp vdd vss cp_en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp" in deck
    assert "xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf" in deck
    assert "+ ib_c2c vcm vhi vlo level0 level1 level2 level3 level4 level5 level6 bias" in deck
    assert "xpfd vdd vss en pfd_rst fb_low fb_low up upb dn dnb pfd" in deck


def test_standby_point_deck_is_an_operating_point_without_the_controller(tmp_path):
    below = cosim.Deposit("STANDBY", 0, 4, 3, point=20, above=False)
    deck = blocksbench.standby_point_deck(standby_corner(tmp_path), below)
    levels = driven_levels(deck)
    assert (levels["hold1"], levels["hold0"]) == (1.8, 1.8)
    assert sum(int(levels[f"level{bit}"] > 0) << bit for bit in range(7)) == below.level == 10
    control = deck.split(".control\n")[1].splitlines()
    assert "op" in control and not any(line.startswith("tran") for line in control)
    assert {f"print v({node})" for node in blocksbench.POINT_NODES} <= set(control)
    assert ".options {options}" in deck
    assert "qpll_ctrl" not in deck and "d_cosim" not in deck and ".ic" not in deck
    # both varactor instances, no copied pin currents
    assert deck.count(" varbank") == 2 and "fbank_q" not in deck


POINT_LOG = "\n".join(f"v({node}) = {value:.6e}" for node, value in {
    "vctp": 0.851, "vctn": 0.989, "xlf.zero_p": 0.8515, "xlf.zero_n": 0.9885, "xcp.cmfb": 0.955, "vcm": 0.9,
    "vhi": 0.84, "vlo": 0.98}.items()) + "\nTotal analysis time (seconds) = 1.5\n"


def test_standby_point_reads_the_preset_and_the_common_mode(monkeypatch, tmp_path):
    monkeypatch.setattr(blocksbench.ngspice, "run", lambda text, folder, name, timeout=None: POINT_LOG)
    runs = {}
    deposit = cosim.Deposit("STANDBY", 0, 4, 3, point=60, above=False)
    point = blocksbench.standby_point(standby_corner(tmp_path), deposit, runs)
    assert point.vd_end == pytest.approx(-0.138)
    assert point.target_end == pytest.approx(-0.14)
    assert point.cm_end == pytest.approx(0.02)
    assert (point.level, point.above) == (30, False)
    presets = point.presets(-0.15)
    assert presets["vctp"] == pytest.approx(0.845) and presets["xlf.zero_n"] == pytest.approx(0.995)
    assert presets["xcp.cmfb"] == 0.955
    assert runs["standby_point"]["cpu_s"] == 1.5


def test_standby_point_takes_a_slower_gmin_ramp_after_an_overflow(monkeypatch, tmp_path):
    seen = []

    def fake_run(text, folder, name, timeout=None):
        seen.append(re.search(r"^\.options (.*)$", text, re.M).group(1))
        if len(seen) == 1:
            raise blocksbench.ngspice.NgspiceError("Error: -851.938 out of range for cosh")
        return POINT_LOG

    monkeypatch.setattr(blocksbench.ngspice, "run", fake_run)
    deposit = cosim.Deposit("STANDBY", 0, 5, 4, point=48, above=True)
    point = blocksbench.standby_point(standby_corner(tmp_path), deposit, {})
    assert seen == ["noopiter gminfactor=1.5", "noopiter gminfactor=1.2"]
    assert point.cmfb_end == 0.955

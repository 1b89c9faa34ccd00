import math
from pathlib import Path

import numpy as np
import pytest

from pirouette import blocksbench, loopbench, model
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

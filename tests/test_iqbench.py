import numpy as np
import pytest

from pirouette import iqbench
from pirouette.iqbench import BenchError, quadrature_error, swing
from pirouette.measure import MeasureError

F_VCO = 3.2e9


def record(lead=90.0, cycles=40, points=64, amplitude=0.6):
    time = np.arange(cycles * points + 1) / (points * F_VCO)
    i = amplitude * np.sin(2 * np.pi * F_VCO * time)
    q = amplitude * np.sin(2 * np.pi * F_VCO * time - np.radians(lead))
    return time, i, q


# QUADRATURE ERROR

@pytest.mark.parametrize("lead, error", [(90.0, 0.0), (92.5, 2.5), (87.0, 3.0)])
def test_quadrature_error_known_answer(lead, error):
    time, i, q = record(lead)
    assert quadrature_error(time, i, q, start=time[-1] / 2) == pytest.approx(error, abs=0.02)


def test_quadrature_error_rejects_q_leading():
    time, i, q = record(lead=-90.0)
    with pytest.raises(BenchError, match="wrong mode"):
        quadrature_error(time, i, q, start=0.0)


def test_quadrature_error_rejects_swapped_outputs():
    time, i, q = record(lead=92.0)
    with pytest.raises(BenchError):
        quadrature_error(time, q, i, start=0.0)


def test_quadrature_error_rejects_a_moving_phase():
    time, i, _ = record()
    # Q drifts from 89 to 91 degrees behind I over the record
    lag = np.radians(89.0 + 2.0 * time / time[-1])
    q = 0.6 * np.sin(2 * np.pi * F_VCO * time - lag)
    with pytest.raises(BenchError, match="still moves"):
        quadrature_error(time, i, q, start=0.0)


def test_quadrature_error_rejects_a_garbled_record():
    time, i, q = record()
    i[100] = np.nan
    with pytest.raises(MeasureError):
        quadrature_error(time, i, q, start=0.0)


# SWING

def test_swing_known_answer():
    time, i, _ = record(amplitude=0.3)
    assert swing(time, i, start=0.0) == pytest.approx(0.6, rel=2e-3)


@pytest.mark.parametrize("small_half", ["first", "second"])
def test_swing_takes_the_smallest_cycle_in_either_half(small_half):
    time, i, _ = record(amplitude=0.3)
    half = time < time[-1] / 2
    small = half if small_half == "first" else ~half
    i = np.where(small, 0.5 * i, i)
    assert swing(time, i, start=0.0) == pytest.approx(0.3, rel=2e-3)


def test_swing_needs_cycles_after_start():
    time, i, _ = record(cycles=4)
    with pytest.raises(BenchError):
        swing(time, i, start=time[-1] * 0.9)


def test_swing_rejects_mismatched_lengths():
    time, i, _ = record()
    with pytest.raises(MeasureError):
        swing(time, i[:-1], start=0.0)


# DECK

def test_deck_starts_with_q_leading_and_sets_the_band(tmp_path):
    text = iqbench.deck(tmp_path / "header.spice", tmp_path / "cells.spice", band=5, vd=0.1)
    lines = text.splitlines()
    assert lines[0].startswith("qvco")
    # band 5 is bits 0 and 2
    assert "vband0 band0 0 {vdd}" in lines
    assert "vband1 band1 0 0" in lines
    assert "vband2 band2 0 {vdd}" in lines
    assert "vctp vctp 0 {vdd/2+0.05}" in lines
    assert "vctn vctn 0 {vdd/2-0.05}" in lines
    # the sine on I and the cosine on Q put Q a quarter period ahead
    assert any(line.startswith("bkick_i") and "sin(" in line for line in lines)
    assert any(line.startswith("bkick_q") and "cos(" in line for line in lines)
    assert sum(line.startswith("cload_") and line.endswith("150f") for line in lines) == 4
    # the bias leaf feeds the level, with no ideal current source in its place
    assert any(line.startswith("xbias ") for line in lines)
    assert not any(line.startswith("i") for line in lines)


def test_every_corner_has_a_lock_point():
    for process in ("tt", "ss", "ff"):
        band, vd = iqbench.LOCK_POINTS[process]
        assert 0 <= band <= 7
        assert abs(vd) <= 0.56


def test_main_fails_without_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        iqbench.main()


# LOCK POINT

def test_lock_point_of_a_sign_off_corner_comes_from_the_table(tmp_path):
    assert iqbench.lock_point("ss", "ss", tmp_path) == iqbench.LOCK_POINTS["ss"]


@pytest.mark.parametrize("steps_above, band_wanted", [(2.1, 3), (-1.9, 7)])
def test_lock_point_of_another_corner_moves_to_the_nearest_band(tmp_path, monkeypatch, steps_above, band_wanted):
    # band 5 at vd = 0 runs steps_above band steps above 3.2 GHz, and every band step is the same
    first = 3.2e9 + steps_above * iqbench.BAND_STEP
    monkeypatch.setattr(iqbench.vcobench, "run_point",
                        lambda folder, band, vd, step, stop, window: first + iqbench.BAND_STEP * (band - 5))
    assert iqbench.lock_point("sscold", "ss", tmp_path) == (band_wanted, 0.0)


def test_lock_point_fails_for_an_unknown_process(tmp_path):
    with pytest.raises(BenchError):
        iqbench.lock_point("nokit_corner", "nokit", tmp_path)

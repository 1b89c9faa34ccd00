import re
from pathlib import Path

import numpy as np
import pytest

from pirouette import vcobench
from pirouette.vcobench import BenchError, band_figures, lock_band


def linear_bands(centres, gain=100e6, grid=vcobench.VD_GRID):
    return [[centre + gain * vd for vd in grid] for centre in centres]


def quadratic_band(centre, slope, curvature):
    return [centre + slope * vd + curvature * vd * vd for vd in vcobench.VD_GRID]


# BAND FIGURES

def test_band_figures_known_answer():
    centres = [3.0e9 + 60e6 * band for band in range(8)]
    low, high, overlap = band_figures(linear_bands(centres))
    assert low == pytest.approx(3.0e9 - 70e6)
    assert high == pytest.approx(3.42e9 + 70e6)
    # each band reaches 70 MHz past its centre, so (70 - 60 + 70) / 60 of a step
    assert overlap == pytest.approx(100 * 80 / 60)


@pytest.mark.parametrize("wide_pair", [0, 6])
def test_band_overlap_takes_the_worst_pair_in_either_position(wide_pair):
    centres = [3.0e9 + 60e6 * band for band in range(8)]
    for band in range(wide_pair + 1, 8):
        centres[band] += 60e6
    overlap = band_figures(linear_bands(centres))[2]
    # the pair with a 120 MHz step overlaps by (70 - 120 + 70) / 120
    assert overlap == pytest.approx(100 * 20 / 120)


def test_band_figures_reject_a_band_below_its_neighbour():
    centres = [3.0e9 + 60e6 * band for band in range(8)]
    centres[4] = centres[3] - 10e6
    with pytest.raises(BenchError):
        band_figures(linear_bands(centres))


@pytest.mark.parametrize("curve", [[3.10e9, 3.20e9, 3.15e9], [3.15e9, 3.10e9, 3.20e9], [3.10e9, 3.10e9, 3.20e9]])
def test_band_figures_and_lock_band_reject_a_curve_that_does_not_rise(curve):
    # with three points the lowest and highest frequency are read at the ends
    curves = linear_bands([3.0e9 + 60e6 * band for band in range(8)])
    curves[3] = curve
    with pytest.raises(BenchError, match="band 3 does not rise"):
        band_figures(curves)
    with pytest.raises(BenchError, match="band 3 does not rise"):
        lock_band(curves)


def test_band_figures_refuse_a_curve_of_the_wrong_length():
    curves = linear_bands([3.0e9 + 60e6 * band for band in range(8)])
    curves[0] = curves[0][:2]
    with pytest.raises(BenchError):
        band_figures(curves)


# LOCK BAND

def test_lock_band_picks_the_crossing_nearest_zero():
    centres = [2.9e9 + 60e6 * band for band in range(8)]
    band, crossing = lock_band(linear_bands(centres))
    # band 5 sits at 3.2 GHz exactly, band 4 and 6 reach it at +0.6 and -0.6 V
    assert band == 5
    assert crossing == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first_centre, band_wanted, crossing_wanted", [(2.94e9, 4, 0.2), (2.98e9, 4, -0.2)])
def test_lock_band_takes_the_nearer_neighbour_on_either_side(first_centre, band_wanted, crossing_wanted):
    centres = [first_centre + 60e6 * band for band in range(8)]
    band, crossing = lock_band(linear_bands(centres))
    assert band == band_wanted
    assert crossing == pytest.approx(crossing_wanted)


@pytest.mark.parametrize("centre, curvature, crossing_wanted", [(3.16e9, -40e6, 0.5), (3.24e9, 40e6, -0.5)])
def test_lock_band_crossing_from_the_quadratic_known_answer(centre, curvature, crossing_wanted):
    # centre + 100 MHz/V * vd + curvature * vd^2 meets 3.2 GHz at +0.5 or -0.5 V exactly, where the
    # chord from vd 0 to the near end would give +0.556 or -0.556 V
    curves = [quadratic_band(3.6e9 + 50e6 * band, 100e6, curvature) for band in range(8)]
    curves[4] = quadratic_band(centre, 100e6, curvature)
    for band in range(4):
        curves[band] = quadratic_band(2.6e9 + 50e6 * band, 100e6, curvature)
    band, crossing = lock_band(curves)
    assert band == 4
    assert crossing == pytest.approx(crossing_wanted, abs=1e-9)


def test_lock_band_fails_when_no_band_reaches_the_target():
    centres = [2.5e9 + 10e6 * band for band in range(8)]
    with pytest.raises(BenchError):
        lock_band(linear_bands(centres))


def test_lock_band_fails_on_a_falling_curve():
    curves = linear_bands([3.2e9] * 8)
    curves[2] = list(reversed(curves[2]))
    with pytest.raises(BenchError):
        lock_band(curves)


def test_grid_holds_zero_and_both_ends():
    assert list(vcobench.VD_GRID) == [-0.7, 0.0, 0.7]
    assert len(vcobench.FULL_GRID) == 7
    assert vcobench.FULL_GRID[0] == pytest.approx(-0.7)
    assert vcobench.FULL_GRID[-1] == pytest.approx(0.7)


def test_full_curves_give_the_figures_of_the_three_points():
    centres = [3.0e9 + 60e6 * band for band in range(8)]
    full = linear_bands(centres, grid=vcobench.FULL_GRID)
    freq = vcobench.on_grid(full, vcobench.FULL_GRID)
    assert freq == [pytest.approx(curve) for curve in linear_bands(centres)]
    assert vcobench.on_grid(freq, vcobench.VD_GRID) == freq
    with pytest.raises(BenchError):
        vcobench.on_grid(freq, np.array([-0.7, 0.1, 0.7]))


# HOLD ACROSS TEMPERATURE

def test_hold_margin_known_answer():
    # 100 MHz/V over +/-0.7 V reaches 70 MHz either side; half of a 60 MHz step leaves 40 MHz
    curve = linear_bands([3.2e9])[0]
    assert vcobench.hold_margin(curve, 60e6, 15e6) == pytest.approx(25e6)
    assert vcobench.hold_margin(curve, 60e6, -15e6) == pytest.approx(25e6)


@pytest.mark.parametrize("short_side", ["up", "down"])
def test_hold_margin_takes_the_shorter_side(short_side):
    curve = np.array(linear_bands([3.2e9])[0])
    centre = curve[np.flatnonzero(np.isclose(vcobench.VD_GRID, 0.0))[0]]
    if short_side == "up":
        curve = np.where(curve > centre, centre + (curve - centre) / 2, curve)
    else:
        curve = np.where(curve < centre, centre - (centre - curve) / 2, curve)
    # the short side reaches 35 MHz, 5 MHz past half a step
    assert vcobench.hold_margin(curve, 60e6, 0.0) == pytest.approx(5e6)


@pytest.mark.parametrize("bad", [dict(curve=[3.2e9] * 7, step=60e6), dict(curve=[3.1e9, np.nan, 3.3e9], step=60e6),
                                 dict(curve=None, step=0.0)])
def test_hold_margin_refuses_bad_input(bad):
    curve = bad["curve"] if bad["curve"] is not None else linear_bands([3.2e9])[0]
    with pytest.raises(BenchError):
        vcobench.hold_margin(curve, bad["step"], 0.0)


# DECK

def test_deck_takes_its_bias_from_the_bias_leaf(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    text = vcobench.deck("point", 4, -0.16, 0.0, 12e-9)
    lines = text.splitlines()
    assert "xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q" in text
    assert "+ ib_c2c vcm vhi vlo 0 0 0 0 0 0 vdd bias" in lines
    assert not [line for line in lines if line[:1].lower() == "i"]
    assert not [line for line in lines if line.lower().startswith("vvcm")]
    for pin in vcobench.BIAS_SINKS:
        assert any(line.startswith("xsink") and line.split()[1:3] == [pin, pin] for line in lines)


def test_deck_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with pytest.raises(KeyError):
        vcobench.deck("point", 4, 0.0, 0.0, 12e-9)


def test_deck_holds_the_lines_at_the_bias_leaf_vcm(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    lines = vcobench.deck("point", 4, -0.56, 0.05, 70e-9).splitlines()
    assert "bctp vctp 0 v=v(vcm)-0.23" in lines
    assert "bctn vctn 0 v=v(vcm)+0.33" in lines
    assert ".options method=trap noopiter gminsteps=0" in lines
    assert not [line for line in lines if "vdd/2" in line and not line.startswith("*")]


# OPTIONS

def test_options():
    assert vcobench.options([]) == (None, False)
    assert vcobench.options(["--cmrr-band", "4"]) == (4, False)
    assert vcobench.options(["--full-curves"]) == (None, True)


@pytest.mark.parametrize("arguments", [["--cmrr-band"], ["--cmrr-band", "8"], ["--cmrr-band", "x"], ["--band", "4"],
                                       ["--full-curves", "--cmrr-band", "4"], ["--full-curves", "1"]])
def test_options_refuse_bad_input(arguments):
    with pytest.raises(BenchError):
        vcobench.options(arguments)


# BATCHED DECKS

def test_batch_deck_sets_each_point_before_its_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    points = [("first", 5, -0.56, 0.05, 12e-9), ("second", 2, 0.28, -0.05, 18e-9)]
    lines = vcobench.batch_deck("pair", points).splitlines()
    runs = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert [lines[number] for number in runs] == ["tran 5e-12 1.2e-08 0 5e-12", "tran 5e-12 1.8e-08 0 5e-12"]
    first = lines[runs[0] - 5:runs[0]]
    assert first == ["alter vline_p dc = -0.23", "alter vline_n dc = 0.33",
                     "alter vbit0 dc = 1", "alter vbit1 dc = 0", "alter vbit2 dc = 1"]
    second = lines[runs[1] - 5:runs[1]]
    assert second == ["alter vline_p dc = 0.09", "alter vline_n dc = -0.19",
                      "alter vbit0 dc = 0", "alter vbit1 dc = 1", "alter vbit2 dc = 0"]
    assert lines[runs[0] + 1] == "wrdata first.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)"
    assert lines[runs[1] + 1] == "wrdata second.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)"
    assert "bctp vctp 0 v=v(vcm)+v(line_p)" in lines
    assert "bband2 band2 0 v=v(vdd)*v(bit2)" in lines


def test_batch_deck_matches_the_single_deck_outside_its_controls(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    single = vcobench.deck("point", 4, 0.0, 0.0, 12e-9, -40.0).splitlines()
    batch = vcobench.batch_deck("point", [("point", 4, 0.0, 0.0, 12e-9)], -40.0).splitlines()
    controls = ("bctp", "bctn", "vband", "bband", "vbit", "vline")

    def circuit(lines):
        return [line for line in lines[1:lines.index(".control")] if not line.startswith(controls)]

    assert circuit(single) == circuit(batch)
    assert ".temp -40" in batch


def test_run_all_keeps_the_order_and_splits_by_temperature(monkeypatch):
    calls = []

    def fake_batch(folder, jobs, temperature=None):
        calls.append((temperature, [job[1] for job in jobs]))
        return [1e9 * job[1] + (0 if temperature is None else temperature) for job in jobs]

    monkeypatch.setattr(vcobench, "run_batch", fake_batch)
    jobs = [(4, vd, 0.0, 12e-9, 3e-9) for vd in (1.0, 2.0, 3.0)] + [(4, 5.0, 0.0, 12e-9, 3e-9, -40.0),
                                                                   (4, 6.0, 0.0, 12e-9, 3e-9, 105.0)]
    results = vcobench.run_all("folder", jobs)
    assert results == [1e9, 2e9, 3e9, 5e9 - 40.0, 6e9 + 105.0]
    assert sorted(calls, key=str) == sorted([(None, [1.0, 3.0]), (None, [2.0]), (-40.0, [5.0]), (105.0, [6.0])], key=str)


def test_run_all_passes_a_failure_on(monkeypatch):
    def failing_batch(folder, jobs, temperature=None):
        raise vcobench.BenchError("no wrdata file")

    monkeypatch.setattr(vcobench, "run_batch", failing_batch)
    with pytest.raises(BenchError):
        vcobench.run_all("folder", [(4, 0.0, 0.0, 12e-9, 3e-9)])


def write_waves(path, frequency, lead_deg, stop=12e-9, step=5e-12):
    time = np.arange(0.0, stop + step / 2, step)
    i_diff = np.sin(2 * np.pi * frequency * time)
    q_diff = np.sin(2 * np.pi * frequency * time - np.radians(lead_deg))
    np.savetxt(path, np.column_stack([time, i_diff, time, q_diff]))


def test_run_batch_reads_each_point_known_answer(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    wanted = {"b4_vdp0_000_cmp0_000": 3.2e9, "b5_vdm0_280_cmm0_050": 3.1e9}

    def fake_run(text, folder, name):
        for point, frequency in wanted.items():
            assert f"wrdata {point}.txt" in text
            write_waves(tmp_path / f"{point}.txt", frequency, 90.0)
        return ""

    monkeypatch.setattr(vcobench.ngspice, "run", fake_run)
    results = vcobench.run_batch(tmp_path, [(4, 0.0, 0.0, 12e-9, 3e-9), (5, -0.28, -0.05, 12e-9, 3e-9)])
    assert results == [pytest.approx(3.2e9, rel=1e-6), pytest.approx(3.1e9, rel=1e-6)]


def test_run_batch_fails_on_a_missing_point_or_the_wrong_mode(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setattr(vcobench.ngspice, "run",
                        lambda text, folder, name: write_waves(tmp_path / "b4_vdp0_000_cmp0_000.txt", 3.2e9, 90.0))
    with pytest.raises(vcobench.ngspice.NgspiceError):
        vcobench.run_batch(tmp_path, [(4, 0.0, 0.0, 12e-9, 3e-9), (4, 0.1, 0.0, 12e-9, 3e-9)])

    # Q leading I is the wrong quadrature mode
    monkeypatch.setattr(vcobench.ngspice, "run",
                        lambda text, folder, name: write_waves(tmp_path / "b4_vdp0_000_cmp0_000.txt", 3.2e9, -90.0))
    with pytest.raises(BenchError):
        vcobench.run_batch(tmp_path, [(4, 0.0, 0.0, 12e-9, 3e-9)])


# LINE OFFSETS

CASES = Path(__file__).parent / "cases"
OFFSETS = [0.036, 0.030, 0.0245, 0.031, 0.037]


def pwl_value(line, time):
    numbers = [float(field) for field in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


def captured_decks(monkeypatch, folder, offsets=None):
    """Deck texts that gains writes in band 4, with the project root written as ROOT."""
    monkeypatch.chdir(folder)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    decks = {}

    def fake_run(text, run_folder, name, **_):
        decks[name] = text.replace(str(folder), "ROOT")
        return ""

    def fake_frequency(run_folder, name, band, vd, vcm_step, *_, **__):
        return 3.2e9 + 70e6 * vd + 2e6 * vcm_step

    monkeypatch.setattr(vcobench.ngspice, "run", fake_run)
    monkeypatch.setattr(vcobench.ngspice, "read_table", lambda path: np.zeros((2, 5)))
    monkeypatch.setattr(vcobench, "check_hold_nodes", lambda netlist: None)
    monkeypatch.setattr(vcobench, "point_frequency", fake_frequency)
    cmrr = vcobench.gains(folder, 4, offsets)
    return cmrr, decks


@pytest.mark.parametrize("offsets", [None, [0.0] * 5])
def test_gains_without_an_offset_write_the_decks_of_before(monkeypatch, tmp_path, offsets):
    cmrr, decks = captured_decks(monkeypatch, tmp_path, offsets)
    assert sorted(decks) == ["b4_common_mode", "b4_vdm0_610_cmp0_000_x10"]
    assert decks["b4_common_mode"] == (CASES / "vco_gains_common_mode.sp").read_text()
    assert decks["b4_vdm0_610_cmp0_000_x10"] == (CASES / "vco_gains_differential.sp").read_text()
    assert cmrr == pytest.approx(20 * np.log10(70 / 2))


def test_gains_move_both_lines_of_every_differential_point(monkeypatch, tmp_path):
    _, decks = captured_decks(monkeypatch, tmp_path, OFFSETS)
    differential = next(text for name, text in decks.items() if name.endswith("_x10")).splitlines()
    p_lines = [float(line.split()[-1]) for line in differential if line.startswith("alter vline_p")]
    n_lines = [float(line.split()[-1]) for line in differential if line.startswith("alter vline_n")]
    wanted = [(offset, vd + sign * vcobench.DM_STEP) for vd, offset in zip(vcobench.CMRR_VD, OFFSETS)
              for sign in (-1, 1)]
    assert p_lines == pytest.approx([offset + vd / 2 for offset, vd in wanted])
    assert n_lines == pytest.approx([offset - vd / 2 for offset, vd in wanted])


def test_cm_deck_moves_the_line_sources_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    plain = vcobench.cm_deck("run", 4).splitlines()
    moved = vcobench.cm_deck("run", 4, OFFSETS).splitlines()
    lines = ("vline_p ", "vline_n ")
    assert [line for line in plain if not line.startswith(lines)] == \
        [line for line in moved if not line.startswith(lines)]
    shift = dict(zip(vcobench.CMRR_VD, OFFSETS))
    line_p = next(line for line in moved if line.startswith("vline_p "))
    line_n = next(line for line in moved if line.startswith("vline_n "))
    for vd, vcm_step, _, start, end in vcobench.cm_schedule():
        for time in (start, end):
            assert pwl_value(line_p, time) == pytest.approx(shift[vd] + vcm_step + vd / 2, abs=1e-6)
            assert pwl_value(line_n, time) == pytest.approx(shift[vd] + vcm_step - vd / 2, abs=1e-6)


@pytest.mark.parametrize("offsets", [[0.03] * 4, [0.03, 0.03, float("inf"), 0.03, 0.03]])
def test_line_offsets_need_a_finite_value_at_every_vd(offsets):
    with pytest.raises(BenchError):
        vcobench.line_offsets(offsets)


def test_gains_refuse_an_offset_list_of_the_wrong_length(monkeypatch, tmp_path):
    with pytest.raises(BenchError):
        captured_decks(monkeypatch, tmp_path, OFFSETS[:3])

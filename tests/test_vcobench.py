import numpy as np
import pytest

from pirouette import vcobench
from pirouette.vcobench import BenchError, band_figures, lock_band


def linear_bands(centres, gain=100e6):
    return [[centre + gain * vd for vd in vcobench.VD_GRID] for centre in centres]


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
    assert np.isclose(vcobench.VD_GRID, 0.0).sum() == 1
    assert vcobench.VD_GRID[0] == pytest.approx(-0.7)
    assert vcobench.VD_GRID[-1] == pytest.approx(0.7)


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


@pytest.mark.parametrize("bad", [dict(curve=[3.2e9] * 3, step=60e6), dict(curve=None, step=0.0)])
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
    assert "+ ib_c2c vcm vhi vlo bias" in lines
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


# CMRR ALONE

def test_cmrr_band_option():
    assert vcobench.cmrr_band([]) is None
    assert vcobench.cmrr_band(["--cmrr-band", "4"]) == 4


@pytest.mark.parametrize("arguments", [["--cmrr-band"], ["--cmrr-band", "8"], ["--cmrr-band", "x"], ["--band", "4"]])
def test_cmrr_band_option_refuses_bad_input(arguments):
    with pytest.raises(BenchError):
        vcobench.cmrr_band(arguments)

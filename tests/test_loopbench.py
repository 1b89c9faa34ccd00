import numpy as np
import pytest

from pirouette import loopbench, model


def bands(centres, gain=100e6):
    """Frequencies at vd = -0.3 and +0.3 V for bands centred at the given frequencies."""
    return [[centre - 0.3 * gain, centre + 0.3 * gain] for centre in centres]


# TRIM

def test_trim_picks_the_band_with_lock_point_nearest_zero():
    # band 1 locks at +0.05 V, band 2 at -0.20 V
    band, lock_point, gain = loopbench.trim(bands([3.10e9, 3.195e9, 3.22e9]))
    assert band == 1
    assert lock_point == pytest.approx(0.05, abs=1e-9)
    assert gain == pytest.approx(100e6)


def test_trim_worst_pick_in_both_orders():
    # the nearer lock point wins wherever it stands in the list
    first = loopbench.trim(bands([3.21e9, 3.17e9]))
    second = loopbench.trim(bands([3.17e9, 3.21e9]))
    assert first[0] == 0 and first[1] == pytest.approx(-0.1, abs=1e-9)
    assert second[0] == 1 and second[1] == pytest.approx(-0.1, abs=1e-9)


def linear(gain, curvature=0.0):
    return model.BandFit(centre=3.2e9, slope=gain, curvature=curvature)


def test_pump_code_follows_the_local_gain():
    # 90 MHz/V gives 34 or 35 counts across the held step: 137 / 34.6 - 1 rounds to code 3
    assert loopbench.pump_code(linear(90e6), 0.0) == 3
    assert loopbench.pump_code(linear(60e6), 0.0) == 5
    assert loopbench.pump_code(linear(150e6), 0.0) == 1


def test_pump_code_takes_the_slope_at_the_lock_point_in_both_directions():
    # 100 MHz/V at vd = 0 and -60 MHz/V^2: 76 MHz/V at +0.2 V, 124 MHz/V at -0.2 V
    bent = linear(100e6, curvature=-60e6)
    assert loopbench.pump_code(bent, 0.2) == 4
    assert loopbench.pump_code(bent, -0.2) == 2


def test_trim_fails_when_no_band_reaches_the_target():
    with pytest.raises(loopbench.CalibrationError, match="lock point"):
        loopbench.trim(bands([3.0e9, 3.05e9]))


def test_pump_code_fails_when_the_code_leaves_its_range():
    with pytest.raises(loopbench.CalibrationError, match="pump code"):
        loopbench.pump_code(linear(30e6), 0.0)


def test_pump_code_fails_on_a_falling_band():
    with pytest.raises(loopbench.CalibrationError, match="do not rise"):
        loopbench.pump_code(linear(-90e6), 0.0)


def test_trim_fails_on_a_falling_band():
    with pytest.raises(loopbench.CalibrationError, match="does not rise"):
        loopbench.trim([[3.25e9, 3.15e9]])


@pytest.mark.parametrize("garbled", [[], [[3.2e9]], [[3.2e9, float("nan")]], [[3.1e9, 3.3e9, 3.4e9]]])
def test_trim_refuses_garbled_input(garbled):
    with pytest.raises(loopbench.CalibrationError):
        loopbench.trim(garbled)


# REFERENCE EDGES

def test_reference_rises_follow_the_anchor_and_the_step():
    rises = loopbench.reference_rises(45e-9, 100e-9, [(70e-9, 1e-9)])
    expected = np.array([5, 15, 25, 35, 45, 55, 65, 76, 86, 96]) * 1e-9
    assert rises == pytest.approx(expected, abs=1e-15)


def test_reference_rises_lead_is_a_negative_shift():
    rises = loopbench.reference_rises(40e-9, 60e-9, [(35e-9, -300e-12)])
    assert rises == pytest.approx(np.array([10e-9, 20e-9, 30e-9, 39.7e-9, 49.7e-9, 59.7e-9]), abs=1e-15)


# OPERATING POINT PRESETS

OP_LOG = """
No. of Data Rows : 1
v(xcore.vctp) = 8.298179e-01
v(xcore.vctn) = 9.898179e-01
v(xcore.xlf.zero_p) = 8.298000e-01
v(xcore.xlf.zero_n) = 9.898000e-01
v(xcore.xcp.cmfb) = 8.039727e-01
"""


def test_operating_point_reads_every_node():
    values = loopbench.parse_operating_point(OP_LOG)
    assert values["xcore.vctp"] == pytest.approx(0.8298179)
    assert values["xcore.vctn"] == pytest.approx(0.9898179)
    assert values["xcore.xcp.cmfb"] == pytest.approx(0.8039727)
    assert list(values) == list(loopbench.PRESET_NODES)


def test_operating_point_keeps_the_nodes_apart():
    # vctp and vctn must not be swapped, and zero_p must not be taken for vctp
    values = loopbench.parse_operating_point(OP_LOG)
    assert values["xcore.vctp"] < values["xcore.vctn"]
    assert values["xcore.xlf.zero_p"] == pytest.approx(0.8298)


def test_preset_line_sets_every_node():
    line = loopbench.preset_line(loopbench.parse_operating_point(OP_LOG))
    assert line.startswith(".ic ")
    assert "v(xcore.xcp.cmfb)=0.80397" in line
    assert "v(xcore.vctn)=0.98982" in line


@pytest.mark.parametrize("log", [
    OP_LOG.replace("v(xcore.xcp.cmfb) = 8.039727e-01\n", ""),
    OP_LOG + "v(xcore.vctp) = 8.3e-01\n",
    OP_LOG.replace("8.039727e-01", "nan"),
    OP_LOG.replace("8.039727e-01", "0.80V!"),
    "",
])
def test_operating_point_refuses_a_missing_or_garbled_node(log):
    with pytest.raises(loopbench.ngspice.NgspiceError):
        loopbench.parse_operating_point(log)


# RUN COST

def test_run_cost_reads_points_and_seconds():
    log = "Total analysis time (seconds) = 21.0552\nAccepted timepoints = 3077\nRejected timepoints = 12\n"
    assert loopbench.run_cost(log, "settling") == (3077, pytest.approx(21.0552))


@pytest.mark.parametrize("log", ["Accepted timepoints = 3077\n", "Accepted timepoints = many\n"
                                 "Total analysis time (seconds) = 21.0\n", ""])
def test_run_cost_refuses_a_log_without_both_figures(log):
    with pytest.raises(loopbench.ngspice.NgspiceError):
        loopbench.run_cost(log, "settling")


# WAVEFORM TABLES

def test_increasing_drops_repeated_and_earlier_times():
    table = np.array([[0.0, 1.0], [1.0, 2.0], [1.0, 2.5], [2.0, 3.0], [1.5, 9.0], [3.0, 4.0]])
    kept = loopbench.increasing(table)
    assert kept[:, 0].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert kept[:, 1].tolist() == [1.0, 2.0, 3.0, 4.0]

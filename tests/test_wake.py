import numpy as np
import pytest

from pirouette import cosim, measure, wake

VDD = 1.8

NETLIST = """\
.subckt other a b
r1 a b 1k
.ends other
.subckt pump vdd vss en out
* a comment line
xm1 out gate tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1
+ mult=1 m=1
xm2 tail bias vss vss sky130_fd_pr__nfet_01v8 l=1 w=4
r1 vdd bias 10k
c1 gate vss 1p
xbuf en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
.ends pump
"""


# NODES OF A BLOCK

def test_internal_nodes_leave_out_ports_models_and_parameters():
    assert wake.internal_nodes(NETLIST, "pump") == ["bias", "en_n", "gate", "tail"]


def test_internal_nodes_of_a_missing_block_fail():
    with pytest.raises(wake.WakeError):
        wake.internal_nodes(NETLIST, "nokit_block")


# DETECTOR PULSES

def pulse_wave(time_s, pulses):
    wave = np.zeros_like(time_s)
    for start, width in pulses:
        wave[(time_s >= start) & (time_s < start + width)] = VDD
    return wave


def test_pulses_pair_up_and_dn_through_the_reset():
    time_s = np.arange(0.0, 40e-9, 1e-12)
    up = pulse_wave(time_s, [(10e-9, 1.5e-9), (20e-9, 1.2e-9)])
    dn = pulse_wave(time_s, [(11.2e-9, 0.3e-9), (20.9e-9, 0.3e-9)])
    pulses = wake.detector_pulses(time_s, up, dn, VDD / 2, 5e-9)
    assert [pulse.net for pulse in pulses] == pytest.approx([1.2e-9, 0.9e-9], abs=3e-12)
    assert pulses[0].start == pytest.approx(10e-9, abs=2e-12)


def test_a_dn_first_pulse_is_negative():
    time_s = np.arange(0.0, 40e-9, 1e-12)
    dn = pulse_wave(time_s, [(10e-9, 8.8e-9)])
    up = pulse_wave(time_s, [(18.6e-9, 0.2e-9)])
    pulses = wake.detector_pulses(time_s, up, dn, VDD / 2, 5e-9)
    assert len(pulses) == 1
    assert pulses[0].net == pytest.approx(-8.6e-9, abs=3e-12)
    assert pulses[0].start == pytest.approx(10e-9, abs=2e-12)


def test_pulses_before_the_release_are_left_out():
    time_s = np.arange(0.0, 40e-9, 1e-12)
    up = pulse_wave(time_s, [(2e-9, 1e-9), (12e-9, 1e-9)])
    dn = np.zeros_like(time_s)
    pulses = wake.detector_pulses(time_s, up, dn, VDD / 2, 5e-9)
    assert [pulse.up for pulse in pulses] == pytest.approx([1e-9], abs=3e-12)


# OSCILLATOR START

def growing_tank(time_s, settle):
    envelope = np.where(time_s < settle, 0.05 + 0.95 * time_s / settle, 1.0)
    return envelope * np.sin(2 * np.pi * 3.2e9 * time_s)


def test_amplitude_settles_where_the_envelope_does():
    time_s = np.arange(0.0, 60e-9, 2e-12)
    tank = growing_tank(time_s, 20e-9)
    crossings = measure.crossings(time_s, tank, 0.0, "rise")
    settled = wake.settled_amplitude(time_s, tank, crossings, 57e-9)
    # the envelope passes 0.9 at 0.8947 of its ramp
    assert settled == pytest.approx(0.8947 * 20e-9, abs=0.4e-9)


def test_a_dead_oscillator_fails():
    time_s = np.arange(0.0, 60e-9, 2e-12)
    tank = 0.01 * np.sin(2 * np.pi * 3.2e9 * time_s)
    crossings = measure.crossings(time_s, tank, 0.0, "rise")
    with pytest.raises(wake.WakeError):
        wake.settled_amplitude(time_s, tank, crossings, 57e-9)


def test_too_few_cycles_fail():
    time_s = np.arange(0.0, 3e-9, 2e-12)
    tank = np.sin(2 * np.pi * 3.2e9 * time_s)
    with pytest.raises(wake.WakeError):
        wake.settled_amplitude(time_s, tank, measure.crossings(time_s, tank, 0.0, "rise"), 3e-9)


# EXCURSIONS AND CROSSINGS

def test_largest_excursion_keeps_its_sign_in_both_orders():
    assert wake.largest_excursion([0.1, -0.3, 0.2]) == -0.3
    assert wake.largest_excursion([0.2, 0.3, -0.1]) == 0.3
    with pytest.raises(wake.WakeError):
        wake.largest_excursion([])


def test_first_crossing_after_a_time():
    time_s = np.linspace(0.0, 10e-9, 1001)
    wave = np.where((time_s > 2e-9) & (time_s < 4e-9) | (time_s > 6e-9), VDD, 0.0)
    assert wake.first_crossing(time_s, wave, VDD / 2, "rise") == pytest.approx(2e-9, abs=20e-12)
    assert wake.first_crossing(time_s, wave, VDD / 2, "rise", after=3e-9) == pytest.approx(6e-9, abs=20e-12)
    assert wake.first_crossing(time_s, wave, VDD / 2, "fall") == pytest.approx(4e-9, abs=20e-12)
    with pytest.raises(wake.WakeError):
        wake.first_crossing(time_s, wave, VDD / 2, "fall", after=5e-9)


# STANDBY CONTROLS

def test_standby_holds_the_lock_point_with_the_pump_on():
    controls = wake.standby_controls(cosim.Deposit("STANDBY", 0, 4, 3, point=101, above=True))
    assert controls["cp_en"] == 1 and controls["pfd_rst"] == 1 and controls["div_rst_n"] == 0
    assert (controls["hold1"], controls["hold0"]) == (1, 0)
    assert sum(controls[f"level{bit}"] << bit for bit in range(7)) == 51
    assert controls["osc_en"] == 0
    below = wake.standby_controls(cosim.Deposit("WAKE", 1, 4, 3, point=101, above=False))
    assert (below["hold1"], below["hold0"]) == (1, 1)
    assert below["osc_en"] == 1 and below["div_rst_n"] == 0


# TIMELINE

def test_timeline_is_ordered_from_standby_falling_with_the_controller_state():
    woken = wake.Wake(oscillator_running=18e-9, hold_open=75.1e-9, divider_release=75.1e-9,
                      detector_release=80.1e-9, first_fb=86e-9, first_fb_cycles=32, first_reference=85.2e-9,
                      residue=0.6e-9, release_edges=8, pulses=[wake.Pulse(85.2e-9, 0.8e-9, 0.2e-9)],
                      vd_at_open=0.3, cm_at_open=0.0, vd_end=0.31, cm_worst=0.02, cm_end=0.01,
                      states=[("STANDBY", 0.0), ("WAKE", 5.1e-9), ("RELEASE", 65.1e-9), ("ACQUIRE", 75.1e-9)],
                      overflow_logged=False)
    lines = wake.timeline_lines(woken)
    times = [float(line.split()[0]) for line in lines]
    assert times == sorted(times)
    assert lines[0].split()[2] == "STANDBY" and times[0] == 0.0
    released = [line for line in lines if "detector released" in line][0]
    assert released.split()[0] == "150.10" and released.split()[2] == "ACQUIRE"
    pulse = [line for line in lines if "net +600 ps" in line]
    assert len(pulse) == 1 and pulse[0].split()[2] == "ACQUIRE"
    assert wake.release_cycles(woken) == 8

import re

import numpy as np
import pytest

from pirouette import vcobench
from pirouette.vcobench import BenchError


def pwl_value(line, time):
    numbers = [float(field) for field in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return float(np.interp(time, numbers[0::2], numbers[1::2]))


BANK = """.subckt varbank vdd vss tp tn vctp vctn vb1 vb2 band0 band1 band2
XV0 vctn wb1p vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV1 vctn wb1n vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV2 vctn wb2p vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV3 vctn wb2n vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV4 ga1p vctp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV5 ga1n vctp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV6 ga2p vctp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XV7 ga2n vctp vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=40
XR0 vb1b vb1 vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XR1 vb2 vb2b vss sky130_fd_pr__res_high_po w=1.41 l=5.3
.ends
"""


def write_netlist(monkeypatch, folder, text=BANK):
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))


def deck_lines(monkeypatch, band=4):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    return vcobench.cm_deck("run", band).splitlines()


def source(lines, name):
    found = [line for line in lines if line.startswith(name + " ")]
    assert len(found) == 1
    return found[0]


# SCHEDULE

def test_schedule_takes_both_signs_at_every_point():
    points = vcobench.cm_schedule()
    pairs = sorted((vd, vcm_step) for vd, vcm_step, *_ in points)
    wanted = sorted((vd, sign * vcobench.CM_STEP) for vd in vcobench.CMRR_VD for sign in (-1, 1))
    assert pairs == wanted


def test_schedule_moves_one_line_pair_setting_at_a_time():
    points = vcobench.cm_schedule()
    for before, after in zip(points, points[1:]):
        assert (before[0] != after[0]) + (before[1] != after[1]) == 1


def test_schedule_windows_follow_their_settling_time():
    points = vcobench.cm_schedule()
    assert points[0][2] == 0.0
    assert points[0][3] == pytest.approx(vcobench.CM_START)
    settle = vcobench.CM_HOLD + vcobench.CM_FADE + vcobench.CM_QUIET
    for before, after in zip(points, points[1:]):
        assert after[2] == pytest.approx(before[4])
        assert after[3] - after[2] == pytest.approx(settle)
    for point in points:
        assert point[4] - point[3] == pytest.approx(vcobench.CM_WINDOW)


# DECK

def test_cm_deck_sets_each_point_at_its_window(monkeypatch):
    lines = deck_lines(monkeypatch)
    line_p, line_n = source(lines, "vline_p"), source(lines, "vline_n")
    for vd, vcm_step, _, start, end in vcobench.cm_schedule():
        for time in (start, end):
            assert pwl_value(line_p, time) == pytest.approx(vcm_step + vd / 2)
            assert pwl_value(line_n, time) == pytest.approx(vcm_step - vd / 2)
    assert "bctp vctp 0 v=v(vcm)+v(line_p)" in lines
    assert "vband2 band2 0 {vdd}" in lines and "vband0 band0 0 0" in lines


def test_cm_deck_hold_is_off_in_every_window(monkeypatch):
    lines = deck_lines(monkeypatch)
    hold = source(lines, "vhold")
    assert pwl_value(hold, 0.0) == 1.0
    for vd, vcm_step, step_time, start, end in vcobench.cm_schedule():
        if step_time > 0:
            assert pwl_value(hold, step_time + vcobench.CM_HOLD * 0.99) == 1.0
        for time in np.linspace(start, end, 7):
            assert pwl_value(hold, time) == 0.0


def test_cm_deck_bias_hold_waits_for_the_first_step(monkeypatch):
    lines = deck_lines(monkeypatch)
    hold = source(lines, "vhold_bias")
    points = vcobench.cm_schedule()
    for time in np.linspace(0.0, points[1][2], 9):
        assert pwl_value(hold, time) == 0.0
    for vd, vcm_step, step_time, start, end in points[1:]:
        assert pwl_value(hold, step_time + vcobench.CM_HOLD * 0.99) == 1.0
        for time in np.linspace(start, end, 7):
            assert pwl_value(hold, time) == 0.0
    for node in vcobench.HELD_BIAS:
        assert f"btarget_{node} 0 target_{node} i=1m*(v({node})-v(target_{node}))*(1-v(hold_bias))" in lines
        assert source(lines, f"bhold_{node}").split()[1:3] == [node, "0"]


def test_cm_deck_holds_every_floating_pair_into_vss(monkeypatch):
    lines = deck_lines(monkeypatch)
    holds = [line for line in lines if line.startswith("bhold_") and "xbank" in line.split()[1]]
    assert len(holds) == 2 * 2 * len(vcobench.FLOATING_PAIRS)
    for line in holds:
        node, ground = line.split()[1:3]
        assert re.fullmatch(r"xq\.xbank_[iq]\.(ga|wb)[12][pn]", node)
        assert ground == "0"
        assert line.endswith("*v(hold)")
    assert any("(v(xq.xbank_i.ga2p)+v(xq.xbank_i.ga2n))/2-v(xq.xbank_i.vb1b)" in line for line in lines)
    assert any("(v(xq.xbank_q.wb1p)+v(xq.xbank_q.wb1n))/2-v(xq.vb2)" in line for line in lines)


def test_cm_deck_matches_the_batch_deck_circuit(monkeypatch):
    lines = deck_lines(monkeypatch)
    batch = vcobench.batch_deck("point", [("point", 4, 0.0, 0.0, 12e-9)]).splitlines()
    controls = ("bctp", "bctn", "vband", "bband", "vbit", "vline")

    def circuit(deck):
        return [line for line in deck[1:deck.index(vcobench.OPTIONS) + 1] if not line.startswith(controls)]

    assert circuit(lines) == circuit(batch)
    run = [line for line in lines if line.startswith("tran ")]
    assert run == [f"tran 5e-12 {vcobench.cm_schedule()[-1][4]:g} 0 5e-12"]


# READING THE RUN

def write_stepped_waves(path, frequencies, lead_deg=90.0, step=5e-12):
    """Waveforms whose frequency is frequencies[k] from each point's step to the next."""
    points = vcobench.cm_schedule()
    time = np.arange(0.0, points[-1][4] + step / 2, step)
    rate = np.full(time.shape, frequencies[0])
    for (_, _, step_time, _, _), frequency in zip(points, frequencies):
        rate[time >= step_time] = frequency
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    np.savetxt(path, np.column_stack([time, np.sin(phase), time, np.sin(phase - np.radians(lead_deg))]))


def test_run_common_mode_reads_each_window_known_answer(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path)
    frequencies = [3.2e9 + 1e6 * index for index in range(len(vcobench.cm_schedule()))]

    def fake_run(text, folder, name):
        assert f"wrdata {name}.txt" in text
        write_stepped_waves(tmp_path / f"{name}.txt", frequencies)
        return ""

    monkeypatch.setattr(vcobench.ngspice, "run", fake_run)
    results = vcobench.run_common_mode(tmp_path, 4)
    assert results == [pytest.approx(frequency, rel=1e-6) for frequency in frequencies]


def test_run_common_mode_fails_on_the_wrong_mode_or_a_short_run(monkeypatch, tmp_path):
    write_netlist(monkeypatch, tmp_path)
    frequencies = [3.2e9] * len(vcobench.cm_schedule())
    monkeypatch.setattr(vcobench.ngspice, "run",
                        lambda text, folder, name: write_stepped_waves(tmp_path / f"{name}.txt", frequencies, -90.0))
    with pytest.raises(BenchError):
        vcobench.run_common_mode(tmp_path, 4)

    def short_run(text, folder, name):
        write_stepped_waves(tmp_path / f"{name}.txt", frequencies)
        table = np.loadtxt(tmp_path / f"{name}.txt")
        np.savetxt(tmp_path / f"{name}.txt", table[: len(table) // 2])

    monkeypatch.setattr(vcobench.ngspice, "run", short_run)
    with pytest.raises(BenchError):
        vcobench.run_common_mode(tmp_path, 4)


@pytest.mark.parametrize("text", [BANK.replace("ga2n", "gate2n"), BANK.replace("vb2b", "vb2c"), "* no bank\n"])
def test_run_common_mode_refuses_a_bank_without_the_held_nodes(monkeypatch, tmp_path, text):
    write_netlist(monkeypatch, tmp_path, text)

    def no_run(text, folder, name):
        raise AssertionError("ngspice must not run")

    monkeypatch.setattr(vcobench.ngspice, "run", no_run)
    with pytest.raises(BenchError):
        vcobench.run_common_mode(tmp_path, 4)


# GAINS

def test_gains_pairs_each_point_with_its_own_sign(monkeypatch, tmp_path):
    def fake_batch(folder, jobs, temperature=None):
        return [3.2e9 + 70e6 * vd for _, vd, *_ in jobs]

    def fake_common_mode(folder, band, offsets=None):
        # 2 MHz/V of common-mode gain at every point, in the schedule's own order
        return [3.2e9 + 70e6 * vd + 2e6 * vcm_step for vd, vcm_step, *_ in vcobench.cm_schedule()]

    monkeypatch.setattr(vcobench, "run_batch", fake_batch)
    monkeypatch.setattr(vcobench, "run_common_mode", fake_common_mode)
    cmrr = vcobench.gains(tmp_path, 4)
    assert cmrr == pytest.approx(20 * np.log10(70 / 2))
    table = np.loadtxt(tmp_path / "gains.csv", delimiter=",", skiprows=1)
    assert table[:, 3] == pytest.approx([2e6] * len(vcobench.CMRR_VD))

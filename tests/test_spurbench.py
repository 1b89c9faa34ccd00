import numpy as np
import pytest

from pirouette import spurbench
from pirouette.spurbench import BenchError, balance, lock_figures, next_skew, search, shift_for

F_REF = spurbench.REFERENCE_HZ
PERIOD = spurbench.REFERENCE_PERIOD


def point(shift, skew, drift):
    return {"shift": shift, "skew": skew, "drift": drift}


# PHASE SEARCH

def test_next_skew_finds_the_zero_of_a_linear_drift():
    # 2 mV/us a ps of skew, still at -40 ps
    points = [point(0.0, skew, 2e3 * (skew + 40e-12) / 1e-12) for skew in (-10e-12, 20e-12)]
    assert next_skew(points) == pytest.approx(-40e-12)


def test_next_skew_ignores_a_far_run():
    drift = lambda skew: 2e3 * (skew - 5e-12) / 1e-12
    points = [point(0.0, skew, drift(skew)) for skew in (300e-12, 10e-12, 0.0)]
    assert next_skew(points) == pytest.approx(5e-12)
    assert next_skew(list(reversed(points))) == pytest.approx(5e-12)


def test_next_skew_refuses_runs_that_do_not_differ():
    with pytest.raises(BenchError):
        next_skew([point(0.0, 1e-12, 5e3), point(1e-12, 1e-12, 6e3)])
    with pytest.raises(BenchError):
        next_skew([])


@pytest.mark.parametrize("drift, expected", [(8e3, -12e-12), (-8e3, -8e-12)])
def test_next_skew_steps_from_a_single_run_along_the_typical_slope(drift, expected):
    assert next_skew([point(0.0, -10e-12, drift)]) == pytest.approx(expected)


def test_shift_for_moves_from_the_nearest_run():
    points = [point(-0.8e-9, -100e-12, 0.0), point(-0.7e-9, 2e-12, 0.0)]
    assert shift_for(points, -10e-12) == pytest.approx(-0.712e-9)


def fake_runs(delay, gain=1.8e3 / 1e-12, still=-65e-12, curve=0.0):
    """A detector whose fb arrives delay after the clock shift, with a drift that is linear or bent."""
    made = []

    def run(shifts):
        results = []
        for shift in shifts:
            skew = shift + delay
            error = skew - still
            results.append(point(shift, skew, gain * error + curve * gain * error * abs(error) / 50e-12))
        made.extend(results)
        return results
    return run, made


@pytest.mark.parametrize("curve", [0.0, 1.0])
def test_search_settles_within_its_runs(curve):
    run, made = fake_runs(delay=0.70e-9, curve=curve)
    found, points = search(run, (-0.80e-9, -0.74e-9))
    assert len(found) == 1
    assert abs(found[0]["drift"]) <= spurbench.STILL_DRIFT
    assert found[0]["skew"] == pytest.approx(-65e-12, abs=3e-12)
    assert len(points) == len(made) <= spurbench.SEARCH_RUNS


@pytest.mark.parametrize("miss, runs", [(0.5e-12, 1), (-3e-12, 2), (6e-12, 3)])
def test_search_from_a_balance_on_record(miss, runs):
    # 5 mV/us a ps as at tt, against the 4 mV/us a ps of the step
    run, made = fake_runs(delay=0.70e-9, gain=5e3 / 1e-12, still=-19e-12)
    found, points = search(run, (-19e-12 + miss - 0.70e-9,))
    assert len(points) == len(made) == runs
    skews = sorted(point["skew"] for point in found)
    assert skews[0] - 1e-12 <= -19e-12 <= skews[-1] + 1e-12


def test_first_skews_fall_back_to_the_process_and_then_to_the_wide_start():
    assert spurbench.first_skews("tt", "tt") == spurbench.BALANCE_SKEWS["tt"]
    assert spurbench.first_skews("ss_hot", "ss") == spurbench.BALANCE_SKEWS["ss"]
    assert spurbench.first_skews("nokit", "nokit") == spurbench.SEARCH_SKEWS


def test_an_empty_entry_runs_the_full_search(monkeypatch):
    monkeypatch.setitem(spurbench.BALANCE_SKEWS, "tt", ())
    assert spurbench.first_skews("tt", "tt") == spurbench.SEARCH_SKEWS


def kinked_runs(delay=0.55e-9, still=-5.5e-12):
    """A drift of 3.4 mV/us a ps far from balance and 13 mV/us a ps within 2 ps of it, as at ff."""
    def drift(skew):
        error = skew - still
        near = np.clip(error, -2e-12, 2e-12)
        return 13e3 * near / 1e-12 + 3.4e3 * (error - near) / 1e-12

    def run(shifts):
        return [point(shift, shift + delay, drift(shift + delay)) for shift in shifts]
    return run


def test_search_ends_on_a_close_pair_either_side_of_a_steep_balance():
    found, points = search(kinked_runs(), (-0.64e-9, -0.60e-9))
    assert len(points) <= spurbench.SEARCH_RUNS
    skews = sorted(point["skew"] for point in found)
    assert skews[0] <= -5.5e-12 <= skews[-1]
    assert skews[-1] - skews[0] <= spurbench.BRACKET_SKEW


@pytest.mark.parametrize("order", [1, -1])
def test_balance_takes_the_nearest_run_on_each_side(order):
    points = [point(0.0, skew, drift) for skew, drift in
              [(-90e-12, -3e5), (-6.6e-12, -1.5e4), (-4.3e-12, 1.6e4), (-1e-12, 2.3e4)]][::order]
    found = balance(points)
    assert sorted(p["skew"] for p in found) == pytest.approx([-6.6e-12, -4.3e-12])


def test_balance_waits_for_a_close_pair():
    points = [point(0.0, -10e-12, -1e5), point(0.0, 0.0, 1e5)]
    assert balance(points) is None


def test_search_fails_when_the_lines_never_hold():
    calls = []

    def drifting(shifts):
        calls.extend(shifts)
        # a drift that bottoms out at 50 mV/us
        return [point(shift, shift + 0.7e-9, 5e4 * (1 + ((shift + 0.765e-9) / 1e-11) ** 2)) for shift in shifts]
    with pytest.raises(BenchError):
        search(drifting, (-0.80e-9, -0.74e-9))
    assert len(calls) <= spurbench.SEARCH_RUNS


# LOCKED RUN FIGURES

def locked_table(skew=-20e-12, drift=3e3, ripple=2e-3, vdd=1.8, cycles=11, points=400, common=None, vcm=0.895):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time * F_REF) % 1
    reference = np.clip((phase - 0.5) * 50 + 0.5, 0, 1) * vdd
    shifted = ((time - skew) * F_REF) % 1
    feedback = np.clip((shifted - 0.5) * 50 + 0.5, 0, 1) * vdd
    vd = -0.16 + drift * time + ripple * np.cos(2 * np.pi * F_REF * time)
    middle = vcm + 0.025 if common is None else common(time)
    return np.column_stack([time, reference, feedback, middle + vd / 2, middle - vd / 2, np.full_like(time, vcm)])


def test_lock_figures_known_answer():
    figures = lock_figures(locked_table())
    assert figures["skew"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert figures["drift"] == pytest.approx(3e3, rel=1e-3)
    assert figures["amplitudes"][0] == pytest.approx(2e-3, rel=1e-3)
    assert figures["amplitudes"][1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("skew", [-30e-12, 30e-12])
def test_lock_figures_keep_the_sign_of_the_skew(skew):
    assert lock_figures(locked_table(skew=skew))["skew"] == pytest.approx(skew, abs=0.5e-12)


def test_lock_figures_common_mode_known_answer():
    # 20 mV above vcm in the first five cycles, then 30 mV with a 4 mV ripple at 100 MHz and one
    # of 1 mV at 300 MHz, which average out over whole cycles
    def common(time):
        level = np.where(time < 5 * PERIOD, 0.020, 0.030)
        return 0.895 + level + 4e-3 * np.sin(2 * np.pi * F_REF * time) + 1e-3 * np.cos(6 * np.pi * F_REF * time)
    figures = lock_figures(locked_table(common=common))
    assert figures["common_mode"] == pytest.approx(0.030, abs=1e-6)
    assert figures["drift"] == pytest.approx(3e3, rel=1e-3)


def test_lock_figures_common_mode_takes_the_last_cycles_alone():
    # a common mode that rises by 1 mV a cycle: the mean of the last six cycles of eleven is its
    # value at 8 cycles
    figures = lock_figures(locked_table(common=lambda time: 0.895 + 0.010 + 1e-3 * time * F_REF))
    assert figures["common_mode"] == pytest.approx(0.010 + 8e-3, abs=1e-6)


def test_lock_figures_fail_without_the_vcm_column():
    with pytest.raises(BenchError, match="v\\(vcm\\)"):
        lock_figures(locked_table()[:, :5])


def test_locked_run_fails_without_the_vcm_column(tmp_path, monkeypatch):
    def run(text, folder, name):
        assert "wrdata waves.txt v(ref_in) v(fb) v(vctp) v(vctn) v(vcm)" in text.splitlines()
        np.savetxt(folder / "waves.txt", locked_table(cycles=12)[:, :5])
        return "Total analysis time (seconds) = 1.0\n"
    monkeypatch.setattr(spurbench.ngspice, "run", run)
    with pytest.raises(BenchError, match="columns"):
        spurbench.locked_run(tmp_path, "h", "c", 4, 3, -0.7e-9, (0.82, 0.98, 0.80))


def test_locked_run_reads_its_common_mode(tmp_path, monkeypatch):
    def run(text, folder, name):
        np.savetxt(folder / "waves.txt", locked_table(cycles=12))
        return "Total analysis time (seconds) = 1.0\n"
    monkeypatch.setattr(spurbench.ngspice, "run", run)
    figures = spurbench.locked_run(tmp_path, "h", "c", 4, 3, -0.7e-9, (0.82, 0.98, 0.80))
    assert figures["common_mode"] == pytest.approx(0.025, abs=1e-9)
    assert figures["cpu"] == 1.0


def test_lock_figures_fail_without_fb_edges():
    table = locked_table()
    table[:, 2] = 0.0
    with pytest.raises(BenchError):
        lock_figures(table)


# DECKS

def test_deck_drives_ref_through_50_ohm_with_100_ps_edges(tmp_path):
    text = spurbench.deck(tmp_path / "h.spice", tmp_path / "c.spice", band=4, icp=3, clock_shift=-0.7e-9,
                          preset=(0.82, 0.98, 0.80))
    lines = text.splitlines()
    assert lines[0].startswith("spur bench")
    source = next(line for line in lines if line.startswith("vref "))
    assert " 1e-10 1e-10 " in source and source.endswith(" 1e-08)")
    assert "rref ref_source ref_in 50" in lines
    assert any(line.startswith(".ic ") and "v(xcp.cmfb)=0.80000" in line for line in lines)
    # icp 3 is bits 0 and 1, band 4 is bit 2
    assert "vset_icp0 set_icp0 0 {vdd}" in lines and "vset_icp2 set_icp2 0 0" in lines
    assert "vset_band2 set_band2 0 {vdd}" in lines and "vset_band0 set_band0 0 0" in lines
    assert "xstage4 vdd 0 div_rst_n div8 div16 cmos_div2" in lines
    assert "xoutput vdd 0 div_rst_n div16 fb divider_output" in lines


def test_delay_deck_holds_the_edge_paths_alone(tmp_path):
    lines = spurbench.delay_deck(tmp_path / "h.spice", tmp_path / "c.spice").splitlines()
    assert "xpfd vdd 0 en pfd_rst ref_in fb up upb dn dnb pfd" in lines
    assert "rref ref_source ref_in 50" in lines and "xoutput vdd 0 div_rst_n div16 fb divider_output" in lines
    assert "cwire_fb fb 0 15f" in lines
    assert not any(line.split()[0] in ("xcp", "xlf", "xbank_i", "xbank_q", "xbias", "xvarbias")
                   for line in lines if line)
    assert "wrdata waves.txt v(ref_in) v(fb)" in lines


def test_preset_deck_holds_vd_with_a_floating_source(tmp_path):
    text = spurbench.preset_deck(tmp_path / "h.spice", tmp_path / "c.spice", band=4, icp=3, vd=-0.16)
    assert "vhold vctp vctn -0.1600" in text.splitlines()
    assert ".nodeset v(vctp)={vdd/2-0.0800} v(vctn)={vdd/2+0.0800} v(vcm)={vdd/2}" in text.splitlines()
    assert "\nop\n" in text


def test_run_folder_keeps_one_thread_with_the_kit_switches(tmp_path):
    folder = spurbench.run_folder(tmp_path / "run")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1", "set skywaterpdk"]


def test_main_fails_without_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(BenchError):
        spurbench.main()


# PRESET OPERATING POINT

PRESET_LOG = """Note: Starting dynamic gmin stepping
{error}
Note: Dynamic gmin stepping completed
v(vctp) = 8.298179e-01
v(vctn) = 9.898179e-01
v(xcp.cmfb) = 8.039727e-01
v(vcm) = 8.944200e-01
"""


def failing_run(tmp_path, error, log=PRESET_LOG):
    def run(text, folder, name):
        (tmp_path / name).mkdir(exist_ok=True)
        (tmp_path / name / f"{name}.log").write_text(log.format(error=error))
        raise spurbench.ngspice.NgspiceError("ngspice reported an error")
    return run


def test_preset_accepts_a_cosh_overflow_during_stepping(tmp_path, monkeypatch):
    monkeypatch.setattr(spurbench.ngspice, "run", failing_run(tmp_path, "Error: -764.4 out of range for cosh"))
    point = spurbench.preset(tmp_path, "h", "c", 4, 3, -0.16)
    assert point == pytest.approx((0.8298179, 0.9898179, 0.8039727, 0.89442))
    assert spurbench.common_mode(point) == pytest.approx(0.015397900)


def test_preset_deck_prints_vcm():
    text = spurbench.preset_deck("h.spice", "c.spice", band=4, icp=3, vd=0.28)
    assert "print v(vctp) v(vctn) v(xcp.cmfb) v(vcm)" in text.splitlines()


def test_preset_fails_without_vcm(tmp_path, monkeypatch):
    log = PRESET_LOG.replace("v(vcm) = 8.944200e-01\n", "")
    monkeypatch.setattr(spurbench.ngspice, "run", failing_run(tmp_path, "Error: -764.4 out of range for cosh", log))
    with pytest.raises(BenchError, match="v\\(vcm\\)"):
        spurbench.preset(tmp_path, "h", "c", 4, 3, -0.16)


def test_preset_refuses_any_other_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spurbench.ngspice, "run", failing_run(tmp_path, "Error: unknown subckt: xcp"))
    with pytest.raises(spurbench.ngspice.NgspiceError):
        spurbench.preset(tmp_path, "h", "c", 4, 3, -0.16)


def test_next_skew_interpolates_between_runs_either_side_of_zero():
    # the two positive runs alone would extrapolate past the balance point at -19 ps
    points = [point(0.0, -35.3e-12, -4.75e4), point(0.0, -5.2e-12, 2.92e4), point(0.0, -16.7e-12, 0.99e4)]
    assert next_skew(points) == pytest.approx(-16.7e-12 - 0.99e4 * 18.6e-12 / 5.74e4, abs=0.1e-12)


# TUNING CMRR AT THE PUMP'S COMMON MODE

def test_pump_offsets_carry_the_locked_shift_to_every_vd():
    # operating points 33, 27, 21.5, 27 and 33 mV above vcm, 22 mV at the lock point and 25 mV in lock
    offsets = spurbench.pump_offsets([0.033, 0.027, 0.0215, 0.027, 0.033], 0.022, 0.025)
    assert offsets == pytest.approx([0.036, 0.030, 0.0245, 0.030, 0.036])


def test_pump_offsets_follow_a_locked_run_below_its_operating_point():
    offsets = spurbench.pump_offsets([0.019, 0.015, 0.011, 0.015, 0.019], 0.012, 0.010)
    assert offsets == pytest.approx([0.017, 0.013, 0.009, 0.013, 0.017])


@pytest.mark.parametrize("cm_range", [[0.03] * 4, [0.03, 0.03, float("nan"), 0.03, 0.03]])
def test_pump_offsets_need_a_finite_value_at_every_vd(cm_range):
    with pytest.raises(BenchError):
        spurbench.pump_offsets(cm_range, 0.02, 0.025)


@pytest.mark.parametrize("order", [1, -1])
def test_pump_cm_figures_take_the_worst_cmrr_in_either_order(order):
    # 40, 30, 20, 25 and 35 dB
    kdm = np.array([70e6, 80e6, 90e6, 80e6, 70e6])
    kcm = kdm / 10 ** (np.array([40.0, 30.0, 20.0, 25.0, 35.0]) / 20)
    offsets = np.array([0.036, 0.030, 0.0245, 0.031, 0.037])
    figures = spurbench.pump_cm_figures(offsets[::order], kdm[::order], kcm[::order])
    assert figures["cmrr"] == pytest.approx(20.0)
    assert figures["low"] == pytest.approx(0.0245)
    assert figures["high"] == pytest.approx(0.037)


def test_pump_cm_figures_need_every_point():
    with pytest.raises(BenchError):
        spurbench.pump_cm_figures([0.03] * 5, [70e6] * 4, [1e6] * 4)


def test_write_pump_cm_known_answer(tmp_path):
    spurbench.write_pump_cm(tmp_path / "pump_cm.csv", [0.036, 0.030, 0.0245, 0.030, 0.036], [70e6] * 5, [1e6] * 5)
    lines = (tmp_path / "pump_cm.csv").read_text().splitlines()
    assert lines[0] == "vd_v,offset_v,kdm_hz_per_v,kcm_hz_per_v"
    assert lines[1] == "-0.560,0.036000,7.000000e+07,1.000000e+06"
    assert len(lines) == 1 + len(spurbench.vcobench.CMRR_VD)


def test_range_points_run_each_vd_in_its_own_folder(tmp_path, monkeypatch):
    made = []

    def run(text, folder, name):
        vd = float(next(line for line in text.splitlines() if line.startswith("vhold ")).split()[-1])
        made.append((folder.name, name, vd))
        return f"v(vctp) = {0.93 + vd / 2}\nv(vctn) = {0.93 - vd / 2}\nv(xcp.cmfb) = 0.8\nv(vcm) = 0.9\n"
    monkeypatch.setattr(spurbench.ngspice, "run", run)
    settled, points = spurbench.range_points(tmp_path, "h", "c", 4, 3, lambda: "settled")
    assert settled == "settled"
    assert sorted(vd for _, _, vd in made) == sorted(spurbench.vcobench.CMRR_VD)
    assert len({folder for folder, _, _ in made}) == len(spurbench.vcobench.CMRR_VD)
    assert all(folder == name for folder, name, _ in made)
    assert [point[0] - point[1] for point in points] == pytest.approx(list(spurbench.vcobench.CMRR_VD))
    assert [spurbench.common_mode(point) for point in points] == pytest.approx([0.03] * 5)


def test_locked_run_reads_the_common_mode_of_a_longer_run(tmp_path, monkeypatch):
    stops = []

    def run(text, folder, name):
        stops.append(float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[2]))
        np.savetxt(folder / "waves.txt", locked_table(cycles=34, common=lambda time: 0.895 + 0.002 + 0 * time))
        return ""
    monkeypatch.setattr(spurbench.ngspice, "run", run)
    figures = spurbench.locked_run(tmp_path, "h", "c", 4, 3, -0.7e-9, (0.82, 0.98, 0.80),
                                   spurbench.COMMON_MODE_STOP, "settle")
    assert stops == [pytest.approx(spurbench.COMMON_MODE_STOP)]
    assert (tmp_path / "settle_m700_0ps").is_dir()
    assert figures["common_mode"] == pytest.approx(0.002, abs=1e-5)


def test_locked_run_fails_when_the_longer_run_stops_short(tmp_path, monkeypatch):
    def run(text, folder, name):
        np.savetxt(folder / "waves.txt", locked_table(cycles=12))
        return ""
    monkeypatch.setattr(spurbench.ngspice, "run", run)
    with pytest.raises(spurbench.BenchError, match="stopped"):
        spurbench.locked_run(tmp_path, "h", "c", 4, 3, -0.7e-9, (0.82, 0.98, 0.80),
                             spurbench.COMMON_MODE_STOP, "settle")

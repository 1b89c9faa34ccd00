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

def locked_table(skew=-20e-12, drift=3e3, ripple=2e-3, vdd=1.8, cycles=11, points=400):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = (time * F_REF) % 1
    reference = np.clip((phase - 0.5) * 50 + 0.5, 0, 1) * vdd
    shifted = ((time - skew) * F_REF) % 1
    feedback = np.clip((shifted - 0.5) * 50 + 0.5, 0, 1) * vdd
    vd = -0.16 + drift * time + ripple * np.cos(2 * np.pi * F_REF * time)
    return np.column_stack([time, reference, feedback, 0.9 + vd / 2, 0.9 - vd / 2])


def test_lock_figures_known_answer():
    figures = lock_figures(locked_table())
    assert figures["skew"] == pytest.approx(-20e-12, abs=0.5e-12)
    assert figures["drift"] == pytest.approx(3e3, rel=1e-3)
    assert figures["amplitudes"][0] == pytest.approx(2e-3, rel=1e-3)
    assert figures["amplitudes"][1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("skew", [-30e-12, 30e-12])
def test_lock_figures_keep_the_sign_of_the_skew(skew):
    assert lock_figures(locked_table(skew=skew))["skew"] == pytest.approx(skew, abs=0.5e-12)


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
"""


def failing_run(tmp_path, error):
    def run(text, folder, name):
        (tmp_path / "preset").mkdir(exist_ok=True)
        (tmp_path / "preset" / "preset.log").write_text(PRESET_LOG.format(error=error))
        raise spurbench.ngspice.NgspiceError("ngspice reported an error")
    return run


def test_preset_accepts_a_cosh_overflow_during_stepping(tmp_path, monkeypatch):
    monkeypatch.setattr(spurbench.ngspice, "run", failing_run(tmp_path, "Error: -764.4 out of range for cosh"))
    assert spurbench.preset(tmp_path, "h", "c", 4, 3, -0.16) == pytest.approx((0.8298179, 0.9898179, 0.8039727))


def test_preset_refuses_any_other_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spurbench.ngspice, "run", failing_run(tmp_path, "Error: unknown subckt: xcp"))
    with pytest.raises(spurbench.ngspice.NgspiceError):
        spurbench.preset(tmp_path, "h", "c", 4, 3, -0.16)


def test_next_skew_interpolates_between_runs_either_side_of_zero():
    # the two positive runs alone would extrapolate past the balance point at -19 ps
    points = [point(0.0, -35.3e-12, -4.75e4), point(0.0, -5.2e-12, 2.92e4), point(0.0, -16.7e-12, 0.99e4)]
    assert next_skew(points) == pytest.approx(-16.7e-12 - 0.99e4 * 18.6e-12 / 5.74e4, abs=0.1e-12)

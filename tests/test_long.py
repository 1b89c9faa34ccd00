import json

import pytest

from long import crossings, loop_full, mismatch
from long.figures import printed, read_status


# FIGURE PARSING

def test_printed_keeps_the_last_value_and_skips_prose():
    text = "loopbench: band = 4 chosen\nband = 4\nhold_error_ps = 3.1\nhold_error_ps = 2.5\nstatus = open\n"
    assert printed(text) == {"band": 4.0, "hold_error_ps": 2.5, "status": "open"}


def test_read_status_of_a_missing_or_empty_file_is_none(tmp_path):
    (tmp_path / "empty.status").write_text("")
    (tmp_path / "ok.status").write_text("0\n")
    assert read_status(tmp_path / "none.status") is None
    assert read_status(tmp_path / "empty.status") is None
    assert read_status(tmp_path / "ok.status") == 0


# WHOLE LOOP

def test_loop_full_misses_name_each_bound():
    bounds = {"hold_error_ps": (None, 20), "fb_count_min": (32, None), "fb_count_max": (None, 32)}
    assert loop_full.misses({"hold_error_ps": 4.0, "fb_count_min": 32.0, "fb_count_max": 32.0}, bounds) == []
    found = loop_full.misses({"hold_error_ps": 21.0, "fb_count_min": 31.0}, bounds)
    assert found == ["hold_error_ps = 21 is above 20", "fb_count_min = 31 is below 32", "fb_count_max was not printed"]


def test_loop_full_limits_come_from_the_sign_off_rows():
    assert loop_full.limits() == {"hold_error_ps": (None, 20), "fb_count_min": (32, None), "fb_count_max": (None, 32)}


def test_loop_full_difference_over_the_last_shared_cycles():
    settling = {cycle: 1e-12 for cycle in range(-3, 40)}
    whole = {cycle: 1e-12 for cycle in range(-3, 30)}
    whole[5] = 50e-12
    assert loop_full.largest_difference(settling, whole) == pytest.approx(0.0)
    whole[15] = 4e-12
    assert loop_full.largest_difference(settling, whole) == pytest.approx(3.0)
    assert loop_full.largest_difference(settling, {0: 0.0}) is None


def write_loop(folder, corner, bench_text, full_text, statuses):
    bench = folder / "signoff" / "spec" / "loop" / corner
    bench.mkdir(parents=True)
    (bench / "command.log").write_text(bench_text)
    (folder / "run.log").write_text(full_text)
    (folder / "loop.status").write_text(f"{statuses[0]}\n")
    (folder / "run.status").write_text(f"{statuses[1]}\n")


def test_loop_full_passes_a_locked_corner(tmp_path):
    write_loop(tmp_path, "tt", "hold_error_ps = 3\nsettle_us = 0.5\n",
               "hold_error_ps = 4\nfb_count_min = 32\nfb_count_max = 32\n", (0, 0))
    loop_full.main(["tt", str(tmp_path)])
    record = json.loads((tmp_path / "figures.json").read_text())
    assert record["failures"] == [] and record["whole_loop"]["hold_error_ps"] == 4.0


def test_loop_full_fails_and_keeps_its_record_when_the_run_failed(tmp_path):
    write_loop(tmp_path, "ss", "hold_error_ps = 3\n", "", (0, 1))
    with pytest.raises(SystemExit) as exit_info:
        loop_full.main(["ss", str(tmp_path)])
    assert exit_info.value.code == 1
    assert "the whole-loop run exited 1" in (tmp_path / "figures.md").read_text()


# MISMATCH

def write_sample(folder, number, figures):
    run = folder / "signoff" / "spec" / "iq" / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "header.spice").write_text(f"* tt\n.param MC_MM_SWITCH=1\n.option seed={number} \n")
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_mismatch_statistics_and_worst_seed(tmp_path):
    for number, error in ((10001, 1.0), (10002, -3.0), (10003, 2.0)):
        write_sample(tmp_path, number, {"iq_error_deg": error, "tank_iq_error_deg": 0.5, "swing_mvppd": 1000 + number % 10,
                                        "f_ghz": 3.2, "band": 4})
    (tmp_path / "sim.status").write_text("0\n")
    mismatch.main([str(tmp_path), "3"])
    record = json.loads((tmp_path / "figures.json").read_text())
    error = record["statistics"]["iq_error_deg"]
    assert error["mean"] == pytest.approx(0.0) and error["sigma"] == pytest.approx(2.6457513)
    assert error["min"] == -3.0 and error["min_seed"] == 10002 and error["max_seed"] == 10003
    assert record["statistics"]["swing_mvppd"]["min_seed"] == 10001
    assert [row["seed"] for row in record["samples"]] == [10001, 10002, 10003]


def test_mismatch_fails_on_a_sample_without_figures(tmp_path):
    write_sample(tmp_path, 10001, {"iq_error_deg": 1.0, "tank_iq_error_deg": 0.5, "swing_mvppd": 900, "f_ghz": 3.2})
    write_sample(tmp_path, 10002, {})
    (tmp_path / "sim.status").write_text("1\n")
    with pytest.raises(SystemExit):
        mismatch.main([str(tmp_path), "2"])
    failures = json.loads((tmp_path / "figures.json").read_text())["failures"]
    assert "signoff sim exited 1" in failures and "tt_sample_10002 printed no iq_error_deg" in failures


# CROSSINGS

def test_crossings_missed_rows_from_the_signoff_table():
    rows = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
            "|---|---|---|---|---|---|---|---|\n"
            "| Band coverage low | at most 3.12 | 3.125 | GHz | sscold | 3.125 | 3.125 | missed |\n"
            "| Band coverage high | at least 3.28 | 3.67 | GHz | sscold | 3.67 | 3.67 | met |\n"
            "| Band overlap | at least 30 | 120 | % | sscold | 120 | 120 | met on the schematic |\n")
    assert crossings.missed_rows(rows) == ["Band coverage low (missed, worst 3.125 GHz against at most 3.12)"]


def test_crossings_fails_on_a_bench_that_did_not_run(tmp_path):
    (tmp_path / "vco-sscold.status").write_text("2\n")
    (tmp_path / "vco-sscold.log").write_text("error: corner sscold is unknown\n")
    with pytest.raises(SystemExit):
        crossings.main([str(tmp_path), "vco", "sscold"])
    text = (tmp_path / "figures.md").read_text()
    assert "signoff sim exited 2" in text and "corner sscold is unknown" in text


def test_crossings_recover_settling_figures_from_the_record(tmp_path):
    step = 30e-9
    times = [index * 10e-9 for index in range(1, 60)]
    errors = [0.0 if time < step else -1e-9 * 0.8 ** ((time - step) / 10e-9) for time in times]
    (tmp_path / "phase_step.json").write_text(json.dumps({"step_time_s": step}))
    (tmp_path / "phase_error.csv").write_text("time_s,error_s\n" + "".join(f"{t!r},{e!r}\n" for t, e in zip(times, errors)))
    found = crossings.recovered(tmp_path, {"band": 0.0})
    assert found["hold_error_ps"] == pytest.approx(abs(errors[-20]) * 1e12)
    assert found["peak_error_ps"] == pytest.approx(-1000.0)
    assert crossings.recovered(tmp_path, {key: 1.0 for key in crossings.SETTLING_KEYS}) == {}
    assert crossings.recovered(tmp_path / "none", {}) == {}

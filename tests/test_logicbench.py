import json
import sys
from pathlib import Path

import pytest

from pirouette import logicbench
from pirouette.logicbench import BenchError, parse_reset_log, parse_results
from pirouette.model import TuningCurves

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from predict import chord_counts, icp_codes, lock_point, nearest_band  # noqa: E402

RESET_LOG = """checkpoint 0 en low, no reference: 0 unknown of 39
checkpoint 1 en released, no reference: 2 unknown of 39
checkpoints 2
reset_unknown_bits = 2
reset test done
"""


def record(name, failures=0, checks=10, complete=True):
    return json.dumps({"scenario": name, "complete": complete, "checks": checks, "failures": failures,
                       "cycles": 100, "messages": [], "notes": []})


def results(**failures):
    return "\n".join(record(name, failures.get(name, 0)) for name in logicbench.SCENARIOS) + "\n"


# RESET LOG

def test_reset_log_counts_unknown_bits():
    assert parse_reset_log(RESET_LOG) == 2
    assert parse_reset_log(RESET_LOG.replace("= 2", "= 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknown_bits = 2\n", ""),
    RESET_LOG.replace("= 2", "= x"),
    RESET_LOG + "reset_unknown_bits = 0\n",
    RESET_LOG.replace("reset test done\n", ""),
    RESET_LOG.replace("checkpoints 2", "checkpoints 0"),
    RESET_LOG.replace("checkpoints 2\n", ""),
])
def test_reset_log_garbled_or_cut_fails(text):
    with pytest.raises(BenchError):
        parse_reset_log(text)


# SCENARIO RESULTS

def test_results_sum_failures_and_count_scenarios():
    failures, scenarios, crashed, _ = parse_results(results(slow_slip=1, band_edge=3))
    assert (failures, scenarios, crashed) == (4, len(logicbench.SCENARIOS), [])


def test_crashed_scenario_fails_and_is_not_counted():
    lines = results().splitlines()
    lines[0] = record(logicbench.SCENARIOS[0], failures=1, complete=False)
    failures, scenarios, crashed, _ = parse_results("\n".join(lines))
    assert (failures, scenarios, crashed) == (1, len(logicbench.SCENARIOS) - 1, [logicbench.SCENARIOS[0]])


@pytest.mark.parametrize("text", [
    "",
    results().replace("}", "", 1),
    "\n".join(results().splitlines()[1:]),
    results() + record(logicbench.SCENARIOS[0]),
    results() + record("unknown_case"),
    results().replace('"failures": 0', '"failures": -1', 1),
    results().replace('"failures": 0', '"failures": true', 1),
    results().replace('"checks": 10', '"checks": 0', 1),
    results().replace('"complete": true', '"complete": "yes"', 1),
    results().replace('"scenario"', '"name"', 1),
])
def test_garbled_or_missing_results_fail(text):
    with pytest.raises(BenchError):
        parse_results(text)


def test_printed_text_has_no_equals_sign():
    assert "=" not in logicbench.plain("crash: ValueError('vd = nan')")


# RUNS THAT CANNOT START

def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logicbench.shutil, "which", lambda name: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logicbench.main() == 1
    assert " = " not in capsys.readouterr().out


def test_missing_top_level_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logicbench, "RTL_DIR", tmp_path)
    with pytest.raises(BenchError):
        logicbench.rtl_sources()


# PREDICTIONS FROM THE CURVES
# Straight bands 60 MHz apart at 100 MHz/V: band b reaches 3.2 GHz at vd = (0.2 - 0.06 b) / 0.1 V.

def straight_curves():
    grid = [-0.7 + 0.7 * k / 3 for k in range(7)]
    return TuningCurves({band: [(vd, 3.0e9 + band * 60e6 + 100e6 * vd) for vd in grid] for band in range(8)})


def test_lock_point_of_a_straight_band():
    curves = straight_curves()
    assert lock_point(curves, 3) == pytest.approx(0.2, abs=1e-6)
    assert lock_point(curves, 4) == pytest.approx(-0.4, abs=1e-6)
    assert lock_point(curves, 3, offset_hz=30e6) == pytest.approx(-0.1, abs=1e-6)
    assert lock_point(curves, 0) is None
    assert lock_point(curves, 7) is None


def test_nearest_band_in_both_orders():
    curves = straight_curves()
    assert nearest_band(curves)[0] == 3                      # +0.20 V against -0.40 V
    assert nearest_band(curves, offset_hz=-25e6)[0] == 4     # +0.45 V against -0.15 V
    assert nearest_band(curves, offset_hz=-1e9)[0] is None


def test_chord_counts_of_a_straight_band():
    assert chord_counts(straight_curves(), 2, 11) == pytest.approx(2048 * 60e6 / 3.2e9)


def test_pump_codes_round_to_the_nearest():
    assert icp_codes(35.0, 35) == {4}
    assert icp_codes(70.0, 35) == {1, 2}
    assert icp_codes(17.5, 35) == {8, 9, 10}

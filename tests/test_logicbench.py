import json
import sys
from pathlib import Path

import pytest

from pirouette import logicbench
from pirouette.logicbench import BenchError, parse_reset_log, parse_results
from pirouette.model import TuningCurves

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
from predict import lock_point, nearest_band, solve_counts, trim_counts, trim_outcomes  # noqa: E402

RESET_LOG = """checkpoint 0 en low, no reference: 0 unknown of 39
checkpoint 1 en released, no reference: 2 unknown of 39
checkpoints 2
wrong_values 1
reset_unknown_bits = 2
reset test done
"""


def record(name, failures=0, checks=10, complete=True):
    return json.dumps({"scenario": name, "complete": complete, "checks": checks, "failures": failures,
                       "cycles": 100, "messages": [], "notes": []})


def results(**failures):
    return "\n".join(record(name, failures.get(name, 0)) for name in logicbench.SCENARIOS) + "\n"


# RESET LOG

def test_reset_log_counts_unknown_bits_and_wrong_values():
    assert parse_reset_log(RESET_LOG) == (2, 1)
    assert parse_reset_log(RESET_LOG.replace("= 2", "= 0").replace("values 1", "values 0")) == (0, 0)
    assert parse_reset_log(RESET_LOG.replace("= 2", "= 0")) == (0, 1)


@pytest.mark.parametrize("text", [
    "",
    RESET_LOG.replace("reset_unknown_bits = 2\n", ""),
    RESET_LOG.replace("= 2", "= x"),
    RESET_LOG + "reset_unknown_bits = 0\n",
    RESET_LOG.replace("reset test done\n", ""),
    RESET_LOG.replace("checkpoints 2", "checkpoints 0"),
    RESET_LOG.replace("checkpoints 2\n", ""),
    RESET_LOG.replace("wrong_values 1\n", ""),
    RESET_LOG.replace("values 1", "values one"),
    RESET_LOG.replace("values 1", "values -1"),
    RESET_LOG + "wrong_values 0\n",
])
def test_reset_log_garbled_or_cut_fails(text):
    with pytest.raises(BenchError):
        parse_reset_log(text)


# SCENARIO RESULTS

def test_results_sum_failures_and_count_scenarios():
    failures, scenarios, crashed, _ = parse_results(results(slow_slip=1, band_edge_tt=3))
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


def test_trim_counts_of_a_straight_band():
    low, middle, high = trim_counts(straight_curves(), 2, 11)
    assert middle == pytest.approx(2048 * 3.12e9 / 3.2e9)
    assert high - low == pytest.approx(2048 * 60e6 / 3.2e9)


# Counts 100, 110 and 118 lie on 110 + 9 x - x^2 with x = vd / 0.3 V.

def test_lock_point_from_the_quadratic_on_both_sides():
    vd, code = solve_counts(100, 110, 118, 115, 80)
    assert vd == pytest.approx(0.3 * (9 - 61 ** 0.5) / 2, abs=1e-9)       # +0.178 V; the chord gives +0.167 V
    assert code == 4                                                        # 80 / 15.62
    vd, code = solve_counts(100, 110, 118, 104, 80)
    assert vd == pytest.approx(0.3 * (9 - 105 ** 0.5) / 2, abs=1e-9)      # -0.187 V
    assert code == 3                                                        # 80 / 20.49


def test_lock_point_of_a_straight_band_and_its_code():
    low, middle, high = trim_counts(straight_curves(), 3, 11)
    vd, code = solve_counts(low, middle, high, 2048, 169)
    assert vd == pytest.approx(0.2, abs=1e-9)
    assert code == 3                                                        # 169 / 38.4


def test_counts_that_cannot_calibrate():
    assert solve_counts(110, 110, 100, 105, 80) == (None, None)            # falling with vd
    assert solve_counts(100, 110, 112, 120, 80) == (None, None)            # turns over short of the window
    assert solve_counts(100, 110, 118, 115, 255)[1] is None                # code above 7


def test_trim_outcomes_cover_each_rounding():
    points, codes = trim_outcomes(straight_curves(), 3, 11, 169)
    assert len(points) == 8
    assert all(abs(vd - 0.2) < 0.03 for vd in points)
    assert 3 in codes and codes <= {3, 4}                                  # 169 / (38.4 +- 1.5)

from pathlib import Path

import pytest

from pirouette import flowbench
from pirouette.flowbench import (BenchError, count_drc_report, parse_antenna_check, parse_area, parse_route_log,
                                 parse_slack, section)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# CORNER REPORTS

def test_good_report_gives_both_slacks_and_the_area():
    text = case("good_slow.rpt")
    assert parse_slack(text, "setup", "slow") == pytest.approx(1.2345)
    assert parse_slack(text, "hold", "slow") == pytest.approx(0.312)
    area = parse_area(text, "slow")
    assert area == {"die_area_um2": 151720.3, "core_area_um2": 140312.8, "cell_count": 5324,
                    "cell_area_um2": 52104.9}


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(BenchError, match="cut short"):
        parse_slack(case("good_slow.rpt"), "setup", "fast")
    with pytest.raises(BenchError, match="sections"):
        section(case("good_slow.rpt"), "area", "fast")


def test_missing_section_fails():
    text = case("missing_section.rpt")
    with pytest.raises(BenchError, match="hold slow"):
        parse_slack(text, "hold", "slow")
    assert parse_slack(text, "setup", "slow") == pytest.approx(1.2345)


def test_unparsed_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        parse_slack(case("unparsed_number.rpt"), "setup", "slow")


def test_report_cut_short_fails():
    with pytest.raises(BenchError, match="cut short"):
        parse_slack(case("cut_short.rpt"), "setup", "slow")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", ""])
def test_slack_that_is_no_number_fails(value):
    text = case("good_slow.rpt").replace("worst slack min 0.3120", f"worst slack min {value}")
    with pytest.raises(BenchError):
        parse_slack(text, "hold", "slow")


def test_two_slack_lines_in_one_section_fail():
    text = case("good_slow.rpt").replace("worst slack max 1.2345", "worst slack max 1.2345\nworst slack max -0.5")
    with pytest.raises(BenchError, match="2 lines"):
        parse_slack(text, "setup", "slow")


def test_report_with_an_error_fails():
    text = case("good_slow.rpt").replace("==== hold slow", "[ERROR STA-0100] unknown clock\n==== hold slow")
    with pytest.raises(BenchError, match="STA-0100"):
        parse_slack(text, "setup", "slow")


def test_empty_core_fails():
    text = case("good_slow.rpt").replace("core_area_um2 140312.8", "core_area_um2 0")
    with pytest.raises(BenchError, match="empty core"):
        parse_area(text, "slow")


# ROUTING

def test_route_log_gives_the_last_count():
    assert parse_route_log(case("route_good.log")) == 0
    assert parse_route_log(case("route_good.log").replace("= 0.", "= 3.")) == 3


@pytest.mark.parametrize("name, message", [
    ("route_unfinished.log", "never completes"),
    ("route_unparsed.log", "not a number"),
])
def test_bad_route_log_fails(name, message):
    with pytest.raises(BenchError, match=message):
        parse_route_log(case(name))


def test_route_log_with_an_error_fails():
    text = case("route_good.log") + "[ERROR DRT-0218] Guide is not connected to design for net _3740_\n"
    with pytest.raises(BenchError, match="DRT-0218"):
        parse_route_log(text)


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in case("route_good.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(BenchError, match="no count"):
        parse_route_log(text)


def test_last_antenna_check_counts():
    text = case("route_good.log")
    assert parse_antenna_check(text) == (0, 0)
    later = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert parse_antenna_check(text + later) == (2, 3)


def test_route_log_without_an_antenna_check_fails():
    text = "\n".join(line for line in case("route_good.log").splitlines() if "ANT-0001" not in line)
    with pytest.raises(BenchError, match="no antenna check of pins"):
        parse_antenna_check(text)


def test_drc_report_entries_are_counted():
    assert count_drc_report("") == 0
    entry = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    assert count_drc_report(entry * 3) == 3


# WHOLE RUN

def write_run(work, slow, fast, route):
    logs, reports = flowbench.flow_folders(work)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if slow is not None:
        (reports / "qpll_slow.rpt").write_text(slow)
    if fast is not None:
        (reports / "qpll_fast.rpt").write_text(fast)
    (logs / "5_2_route.log").write_text(route)
    (reports / "5_route_drc.rpt").write_text("")


def test_whole_run_gives_every_figure(tmp_path):
    slow = case("good_slow.rpt")
    write_run(tmp_path, slow, slow.replace(" slow", " fast"), case("route_good.log"))
    found = flowbench.figures(tmp_path)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.2345)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.312)
    assert found["route_violations"] == 0
    assert found["area"]["cell_count"] == 5324


def test_missing_report_fails_its_figures_only(tmp_path):
    write_run(tmp_path, case("good_slow.rpt"), None, case("route_good.log"))
    found = flowbench.figures(tmp_path)
    assert isinstance(found["setup_slack_fast_ns"], BenchError)
    assert isinstance(found["hold_slack_fast_ns"], BenchError)
    assert "missing" in str(found["setup_slack_fast_ns"])
    assert found["setup_slack_slow_ns"] == pytest.approx(1.2345)


def test_missing_drc_report_fails(tmp_path):
    slow = case("good_slow.rpt")
    write_run(tmp_path, slow, slow.replace(" slow", " fast"), case("route_good.log"))
    _, reports = flowbench.flow_folders(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    assert "missing" in str(flowbench.figures(tmp_path)["route_violations"])


def test_antenna_violation_in_the_final_layout_fails(tmp_path):
    slow = case("good_slow.rpt")
    route = case("route_good.log").replace("Found 0 net violations", "Found 1 net violations")
    write_run(tmp_path, slow, slow.replace(" slow", " fast"), route)
    assert "antenna" in str(flowbench.figures(tmp_path)["route_violations"])


def test_drc_report_that_disagrees_with_the_log_fails(tmp_path):
    slow = case("good_slow.rpt")
    write_run(tmp_path, slow, slow.replace(" slow", " fast"), case("route_good.log"))
    _, reports = flowbench.flow_folders(tmp_path)
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n")
    assert isinstance(flowbench.figures(tmp_path)["route_violations"], BenchError)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flowbench, "FLOW_SCRIPT", Path("/bin/false"))
    assert flowbench.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "exited with 1" in captured.err

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_results", ROOT / "doc/make_results.py")
make_results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(make_results)

QPLL = ROOT / "signoff/qpll.toml"
VARBANK = ROOT / "signoff/varbank.toml"
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def entries(row, values):
    return [{"row": row, "where": where, "value": str(value), "netlist": "schematic"} for where, value in values]


# WORST CORNER

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_bound_is_the_largest(order):
    values = entries("jitter", [("tt", 1.234), ("ss", 1.1954), ("ff", 1.1494)][::order])
    value, entry = make_results.worst({"name": "jitter", "max": 1.5}, values)
    assert (value, entry["where"]) == (1.234, "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_bound_is_the_smallest(order):
    values = entries("band_high", [("tt", 3.405), ("ss", 3.3347), ("ff", 3.4736)][::order])
    value, entry = make_results.worst({"name": "band_high", "min": 3.28}, values)
    assert (value, entry["where"]) == (3.3347, "ss")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_nearest_either_bound(order):
    row = {"name": "loop_bandwidth", "min": 3, "max": 5}
    near_low = entries("loop_bandwidth", [("tt", 3.2), ("ss", 4.0), ("ff", 4.7)][::order])
    near_high = entries("loop_bandwidth", [("tt", 3.4), ("ss", 4.0), ("ff", 4.9)][::order])
    assert make_results.worst(row, near_low)[1]["where"] == "tt"
    assert make_results.worst(row, near_high)[1]["where"] == "ff"


def test_worst_without_values_is_none():
    assert make_results.worst({"name": "relock", "max": 2}, entries("jitter", [("tt", 1.0)])) is None


def test_worst_refuses_a_value_that_is_not_a_number():
    with pytest.raises(SystemExit):
        make_results.worst({"name": "relock", "max": 2}, entries("relock", [("tt", "nan?")]))


# STATUS AND CORNER NAMES

def test_status_of_every_kind():
    row = {"name": "relock", "max": 2}
    assert make_results.status(row, 1.9, None) == "met"
    assert make_results.status(row, 2.1, None) == "missed"
    assert make_results.status(row, 2.1, "slow") == "missed, pending"
    assert make_results.status(row, None, "flow  not\n built") == "pending: flow not built"
    assert make_results.status(row, None, None) == "not measured in this run"
    stretch = {"name": "cold_lock", "max": 8, "stretch": True}
    assert make_results.status(stretch, 7.9, None) == "met, stretch row"
    assert make_results.status(stretch, 75.5, None) == "missed, stretch row that gates nothing"


def test_status_of_a_window_checks_both_bounds():
    row = {"name": "loop_bandwidth", "min": 3, "max": 5}
    assert make_results.status(row, 2.9, None) == "missed"
    assert make_results.status(row, 5.1, None) == "missed"
    assert make_results.status(row, 3.0, None) == "met"


def test_place_names_the_input_frequency():
    assert make_results.place("tt fin=2900000000.0") == "tt, fin 2.9 GHz"
    assert make_results.place("ss fin=3500000000.0") == "ss, fin 3.5 GHz"
    assert make_results.place("tt sample 5") == "tt sample 5"
    assert make_results.place("ff") == "ff"


# DATASHEET TABLE

def runs(tmp_path, qpll_text, varbank_text):
    qpll = write(tmp_path / "qpll.csv", HEADER + qpll_text)
    varbank = write(tmp_path / "varbank.csv", HEADER + varbank_text)
    return [(QPLL, qpll, "run one"), (VARBANK, varbank, "run two")]


def test_datasheet_table_holds_every_row_of_both_configurations(tmp_path):
    pending = write(tmp_path / "pending", "")
    block = make_results.datasheet_table(runs(tmp_path, "", ""), pending)
    names = [row["name"] for row in make_results.rows(QPLL) + make_results.rows(VARBANK)]
    lines = [line for line in block.splitlines() if line.startswith("| ") and not line.startswith("| Row")]
    assert [line.split(" | ")[0][2:] for line in lines] == names
    assert all(line.endswith("| not measured in this run |") for line in lines)
    assert block.startswith(make_results.DATASHEET_START) and block.endswith(make_results.DATASHEET_END)
    assert "1. Run one" in block and "2. Run two" in block


def test_datasheet_table_rows(tmp_path):
    qpll = ("relock,tt,3.19,us,schematic\nrelock,ss,4.27,us,schematic\nrelock,ff,2.69,us,schematic\n"
            "divider_ratio,tt fin=2900000000.0,32.0,,schematic\n"
            "band_low,tt,3.009,GHz,schematic\nband_low,ss,2.9197,GHz,schematic\n")
    varbank = "bank_cmrr,tt,17.0,dB,layout\nbank_cmrr,ss,13.61,dB,layout\n"
    pending = write(tmp_path / "pending", "qpll:spec:relock  slow wake\nqpll:spec:logic_route  no flow yet\n"
                                          "varbank:spec:bank_cmrr  skew\n")
    lines = make_results.datasheet_table(runs(tmp_path, qpll, varbank), pending).splitlines()
    expected = [
        "| relock | at most 2 us | 4.27 us | ss | model, fitted to schematic runs with the extracted bank | 1 | missed, pending |",
        "| divider_ratio | 32 | 32 | tt, fin 2.9 GHz | schematic | 1 | met |",
        "| band_low | at most 3.12 GHz | 3.009 GHz | tt | schematic with the extracted bank | 1 | met |",
        "| logic_route | at most 0 | none |  |  |  | pending: no flow yet |",
        "| bank_cmrr | at least 26 dB | 13.61 dB | ss | extracted layout | 2 | missed, pending |",
    ]
    for line in expected:
        assert line in lines


def test_datasheet_table_fails_on_a_missing_or_garbled_run(tmp_path):
    pending = write(tmp_path / "pending", "")
    with pytest.raises(SystemExit):
        make_results.datasheet_table([(QPLL, tmp_path / "absent.csv", "run")], pending)
    garbled = write(tmp_path / "garbled.csv", "row;where;value\nrelock;tt;3.19\n")
    with pytest.raises(SystemExit):
        make_results.datasheet_table([(QPLL, garbled, "run")], pending)
    wrong = write(tmp_path / "wrong.csv", HEADER + "relock,tt,slow,us,schematic\n")
    with pytest.raises(SystemExit):
        make_results.datasheet_table([(QPLL, wrong, "run")], pending)


# MARKERS

def test_replace_block_keeps_the_rest_of_the_document(tmp_path):
    start, end = make_results.DATASHEET_START, make_results.DATASHEET_END
    document = write(tmp_path / "datasheet.md", f"# Head\n\n{start}\nold\n{end}\n\nTail\n")
    make_results.replace_block(document, start, end, f"{start}\nnew\n{end}")
    assert document.read_text() == f"# Head\n\n{start}\nnew\n{end}\n\nTail\n"


def test_replace_block_fails_without_markers(tmp_path):
    document = write(tmp_path / "datasheet.md", "# Head\n")
    with pytest.raises(SystemExit):
        make_results.replace_block(document, make_results.DATASHEET_START, make_results.DATASHEET_END, "x")


def test_readme_table_is_unchanged_by_the_datasheet_mode(tmp_path):
    values = write(tmp_path / "values.csv", HEADER + "relock,tt,3.19,us,schematic\nrelock,ss,4.27,us,schematic\n")
    pending = write(tmp_path / "pending", "qpll:spec:relock  slow wake\n")
    lines = make_results.table(QPLL, values, pending, "run one").splitlines()
    assert lines[1] == "Figures from run one."
    assert ("| relock | at most 2 us | 4.27 | ss | model, fitted to schematic runs with the extracted bank | "
            "pending: slow wake |") in lines


def test_readme_table_judges_each_figure(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "power,tt,61.0,mW,schematic\n"
                      "jitter_stretch,tt,1.17,ps,schematic\n"
                      "cold_lock,ss,75.5,us,schematic\n")
    pending = tmp_path / "pending"
    pending.write_text("")
    lines = make_results.table(make_results.ROOT / "signoff/qpll.toml", values, pending, "a test run").splitlines()
    judged = {line.split(" | ")[0].lstrip("| "): line.rsplit(" | ", 1)[1].rstrip(" |") for line in lines
              if line.startswith("| ") and " | " in line}
    assert judged["power"] == "missed"
    assert judged["jitter_stretch"] == "met, stretch row"
    assert judged["cold_lock"] == "missed, stretch row that gates nothing"
    assert judged["relock"] == "not measured in this run"

import math
import re
from pathlib import Path

import pytest

from pirouette.measure import crossings
from pirouette.ngspice import NgspiceError, log_errors, read_table, run

CASES = Path(__file__).parent / "cases"
TAU = 1e-6                                      # 1 kohm into 1 nF
RAMP = 1e-9


def deck(name):
    return (CASES / name).read_text()


# RUN

def test_rc_step_has_the_known_time_constant(tmp_path):
    log = run(deck("rc_step.sp"), tmp_path, "rc_step")
    assert (tmp_path / "rc_step.sp").is_file()
    assert (tmp_path / "rc_step.log").read_text() == log
    assert (tmp_path / ".spiceinit").read_text().splitlines() == ["set num_threads=1", "set skywaterpdk"]

    # the input ramp delays the response by half its rise time
    match = re.search(r"^t_half\s*=\s*(\S+)", log, re.MULTILINE)
    assert match
    assert float(match.group(1)) == pytest.approx(TAU * math.log(2) + RAMP / 2, rel=1e-3)

    table = read_table(tmp_path / "rc_step.txt")
    assert table.shape[1] == 4
    time, out = table[:, 0], table[:, 1]
    assert crossings(time, out, 1 - math.exp(-1))[0] == pytest.approx(TAU + RAMP / 2, rel=1e-3)
    assert out[-1] == pytest.approx(1 - math.exp(-5), rel=1e-3)
    assert table[-1, 3] == pytest.approx(1.0)


def test_run_keeps_an_existing_spiceinit(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    run(deck("rc_step.sp"), tmp_path, "rc_step")
    assert "ngbehavior=hsa" in (tmp_path / ".spiceinit").read_text()


def test_run_raises_on_a_deck_error(tmp_path):
    with pytest.raises(NgspiceError, match="exited with|error"):
        run(deck("unknown_subckt.sp"), tmp_path, "unknown_subckt")


def test_run_raises_on_a_failed_measure(tmp_path):
    with pytest.raises(NgspiceError, match="t_never"):
        run(deck("failed_measure.sp"), tmp_path, "failed_measure")


def test_run_raises_on_an_exit_code(tmp_path):
    with pytest.raises(NgspiceError, match="exited with 3"):
        run(deck("quit_code.sp"), tmp_path, "quit_code")


def test_run_raises_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="PATH"):
        run(deck("rc_step.sp"), tmp_path, "rc_step")


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: x1 out 0 missing_cell",
        "  error on line 4",
        " .meas tran t_never when v(out)=2 rise=1 failed!",
        "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22: trouble with node \"out\"",
        "run simulation(s) aborted",
        "Transient solution failed",
        "Warning: timestep too small",
    ],
)
def test_log_errors_finds_each_marker(line):
    text = f"Circuit: test\n\nNo. of Data Rows : 10\n{line}\nTotal elapsed time (seconds) = 0.02\n"
    assert log_errors(text) == [line.strip()]


def test_log_errors_passes_a_clean_log():
    text = "Circuit: test\nWarning: singular matrix check skipped\nt_half              =   6.93647e-07\n"
    assert log_errors(text) == []


# WRDATA TABLES

def test_read_table_two_vectors():
    table = read_table(CASES / "wrdata_two_vectors.txt")
    assert table.shape == (3, 4)
    assert table[:, 0] == pytest.approx([0.0, 1e-9, 2e-9])
    assert table[:, 1] == pytest.approx([0.0, 0.25, 0.5])
    assert table[:, 3] == pytest.approx([1.0, 1.0, 1.0])


def test_read_table_skips_a_vector_name_header():
    table = read_table(CASES / "wrdata_header.txt")
    assert table.shape == (2, 4)
    assert table[1, 1] == pytest.approx(0.25)


@pytest.mark.parametrize(
    "name",
    ["wrdata_missing.txt", "wrdata_empty.txt", "wrdata_ragged.txt", "wrdata_garbled.txt", "wrdata_nan.txt"],
)
def test_read_table_rejects_bad_files(name):
    with pytest.raises(NgspiceError):
        read_table(CASES / name)


def test_read_table_rejects_a_header_alone(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(out)\n")
    with pytest.raises(NgspiceError):
        read_table(path)

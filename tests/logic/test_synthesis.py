import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "qpll_ctrl"


def synthesise(sources, top, folder):
    """Generic yosys synthesis that fails on an error, a latch or a problem found by check."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    files = " ".join(str(path) for path in sources)
    script = "; ".join([
        f"read_slang {files} --top {top}",
        "proc",
        "check -assert",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$sr",
        f"synth -top {top}",
        "check -assert",
        "select -assert-none t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*",
        "stat",
    ])
    # abc hangs on a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run([yosys, "-q", "-l", str(folder / "yosys.log"), "-p", script], cwd=folder,
                         env=environment, capture_output=True, text=True, timeout=300)
    return run.returncode, (folder / "yosys.log").read_text() if (folder / "yosys.log").exists() else run.stderr


def test_controller_synthesises_without_latches(tmp_path):
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert any(path.stem == TOP for path in sources)
    code, log = synthesise(sources, TOP, tmp_path)
    assert code == 0, log[-3000:]
    assert "Found and reported 0 problems" in log


def test_latch_is_refused(tmp_path):
    source = tmp_path / "latch.sv"
    source.write_text(
        "module latch (input logic enable, input logic d, output logic q);\n"
        "    always_latch if (enable) q = d;\n"
        "endmodule\n")
    code, _ = synthesise([source], "latch", tmp_path)
    assert code != 0


def test_syntax_error_is_refused(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken (input logic a, output logic b);\n    assign b = a\nendmodule\n")
    code, _ = synthesise([source], "broken", tmp_path)
    assert code != 0

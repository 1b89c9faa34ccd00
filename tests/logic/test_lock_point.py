import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]

# window, count at -0.3 V, at 0, at +0.3 V, then point, slope, valid, above
CASES = [
    (115, 100, 110, 118, 76, 998, 1, 1),       # 110 + 9 x - x^2 reaches 115 at x = +0.595
    (104, 100, 110, 118, 79, 1312, 1, 0),      # and 104 at x = -0.623
    (2048, 2030, 2048, 2066, 0, 2304, 1, 0),   # on the target at vd = 0
    (2048, 2000, 2018, 2036, 213, 2304, 1, 1),  # straight, x = +1.667
    (2048, 1990, 2008, 2026, 255, 2304, 1, 1),  # beyond the search range
    (120, 100, 110, 112, None, None, 0, None),  # turns over short of the window
    (105, 110, 110, 100, None, None, 0, None),  # falls with vd
    (2048, 0, 5000, 60000, None, None, 0, None),  # counts out of range
]

BENCH = """`timescale 1ns / 1ps
module lock_point_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [15:0] window, count_low, count_mid, count_high;
    logic done, valid, above;
    logic [7:0] point;
    logic [16:0] slope;

    qpll_lock_point solver (.*);

    always #5 clk = ~clk;

    task automatic run_case(input int number, input int w, input int l, input int m, input int h);
        window = 16'(w);
        count_low = 16'(l);
        count_mid = 16'(m);
        count_high = 16'(h);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (20) begin
            @(negedge clk);
            if (done) break;
        end
        $display("case %0d done %b point %0d slope %0d valid %b above %b", number, done, point, slope, valid, above);
    endtask

    initial begin
        #12 rst_n = 1'b1;
CALLS
        $finish;
    end
endmodule
"""


def run_cases(folder):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "iverilog is not on PATH"
    calls = "\n".join(f"        run_case({k}, {w}, {l}, {m}, {h});" for k, (w, l, m, h, *_) in enumerate(CASES))
    bench = folder / "lock_point_tb.sv"
    bench.write_text(BENCH.replace("CALLS", calls))
    image = folder / "lock_point.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(image), "-s", "lock_point_tb",
                    str(ROOT / "rtl" / "qpll_lock_point.sv"), str(bench)], check=True, timeout=120)
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    found = re.findall(r"^case (\d+) done (\d) point (\d+) slope (\d+) valid (\d) above (\d)$", run.stdout, re.MULTILINE)
    assert len(found) == len(CASES), run.stdout
    return [tuple(map(int, row[1:])) for row in found]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return run_cases(tmp_path_factory.mktemp("lock_point"))


@pytest.mark.parametrize("number", range(len(CASES)))
def test_lock_point_known_answers(results, number):
    done, point, slope, valid, above = results[number]
    expected_point, expected_slope, expected_valid, expected_above = CASES[number][4:]
    assert done == 1
    assert valid == expected_valid
    if expected_valid:
        assert (point, slope, above) == (expected_point, expected_slope, expected_above)

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "qpll_ctrl"
RTL_DIR = ROOT / "rtl"
LOGIC_DIR = ROOT / "tests" / "logic"
RESET_BENCH = LOGIC_DIR / "reset_tb.sv"
SCENARIO_MODULE = "scenarios"
SCENARIOS = (
    "cold_start_tt", "cold_start_ss", "cold_start_ff", "band_edge_tt", "band_edge_ss", "band_edge_ff",
    "between_bands_ss", "end_bands", "cal_fail_lock_point", "unreachable_ss", "cal_fail_trim_code", "slow_slip",
    "slip_after_wake", "drift", "reference_gap", "lol_through_reset", "reference_absent", "standby_relock",
    "standby_reference_gap", "wake_reference_gap", "relock_range_ends", "held_band_short",
    "long_standby_without_reference", "standby_in_acquisition", "standby_through_bias", "standby_fallback",
    "registers", "calibration_writes", "reset_mid_search",
)
RESET_TIMEOUT_S = 120
SCENARIO_TIMEOUT_S = 900


class BenchError(RuntimeError):
    """The logic bench could not produce a figure."""


def rtl_sources():
    sources = sorted(RTL_DIR.glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise BenchError(f"{TOP}.sv is missing from {RTL_DIR}")
    return sources


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


# RESET TEST

def parse_reset_log(text):
    """Unknown output bits and wrong values counted by the reset test.

    The log must end its run and count its checkpoints.
    """
    counts = re.findall(r"^reset_unknown_bits = (\S+)\s*$", text, re.MULTILINE)
    checkpoints = re.findall(r"^checkpoints (\S+)\s*$", text, re.MULTILINE)
    wrong = re.findall(r"^wrong_values (\S+)\s*$", text, re.MULTILINE)
    for name, found in (("unknown-bit", counts), ("checkpoint", checkpoints), ("wrong-value", wrong)):
        if len(found) != 1:
            raise BenchError(f"the reset test printed {len(found)} {name} counts, expected one")
    if not re.search(r"^reset test done\s*$", text, re.MULTILINE):
        raise BenchError("the reset test did not finish")
    try:
        unknown, passed, wrong_values = int(counts[0]), int(checkpoints[0]), int(wrong[0])
    except ValueError:
        raise BenchError(f"unreadable reset counts {counts[0]!r}, {checkpoints[0]!r}, {wrong[0]!r}") from None
    if unknown < 0 or wrong_values < 0 or passed <= 0:
        raise BenchError(f"reset test counted {unknown} unknown bits and {wrong_values} wrong values "
                         f"over {passed} checkpoints")
    return unknown, wrong_values


def run_reset_test(folder):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    commands = folder / "reset.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset.vvp"
    compile_run = subprocess.run(
        [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-f", str(commands), "-s", "reset_tb", "-o", str(image),
         *map(str, rtl_sources()), str(RESET_BENCH)],
        capture_output=True, text=True, timeout=RESET_TIMEOUT_S)
    (folder / "reset_compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compile_run.stderr.strip()}")
    sim = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=RESET_TIMEOUT_S,
                         cwd=folder)
    (folder / "reset.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode} on the reset test")
    return parse_reset_log(sim.stdout)


# SCENARIOS

def parse_results(text, expected=SCENARIOS):
    """Failures and completed scenarios from the bench's JSON lines, one a scenario."""
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name = record["scenario"]
            failures = record["failures"]
            checks = record["checks"]
            complete = record["complete"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"scenario result line {number} is unreadable: {error}") from None
        if not isinstance(name, str) or not isinstance(complete, bool):
            raise BenchError(f"scenario result line {number} has a malformed name or completion flag")
        for key, value in (("failures", failures), ("checks", checks)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise BenchError(f"scenario {name}: {key} is {value!r}, not a count")
        if name in records:
            raise BenchError(f"scenario {name} reported twice")
        records[name] = record
    missing = [name for name in expected if name not in records]
    if missing:
        raise BenchError(f"no result from scenario {', '.join(missing)}")
    unknown = [name for name in records if name not in expected]
    if unknown:
        raise BenchError(f"result from unknown scenario {', '.join(unknown)}")
    crashed = [name for name, record in records.items() if not record["complete"]]
    unchecked = [name for name, record in records.items() if record["complete"] and record["checks"] == 0]
    if unchecked:
        raise BenchError(f"scenario {', '.join(unchecked)} made no check")
    failures = sum(record["failures"] for record in records.values())
    scenarios = sum(1 for record in records.values() if record["complete"])
    return failures, scenarios, crashed, records


def run_scenarios(folder):
    tool("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (pip install '.[test]')") from None
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "scenarios.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"Icarus could not build {TOP}: {error}") from None
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    for entry in (str(ROOT), str(LOGIC_DIR)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    try:
        runner.test(test_module=SCENARIO_MODULE, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                    results_xml=str(folder / "results.xml"), log_file=folder / "scenarios.log",
                    extra_env={"LOGIC_RESULTS": str(results)}, seed=1)
    except (subprocess.CalledProcessError, SystemExit) as error:
        raise BenchError(f"the scenario simulation failed: {error}") from None
    if not results.is_file():
        raise BenchError("the scenario simulation wrote no results")
    return parse_results(results.read_text())


def plain(text):
    """Bench text with no equals sign, which signoff would read as a figure."""
    return str(text).replace("=", ":")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    status = 0
    try:
        unknown_bits, wrong_values = run_reset_test(folder / "reset")
        failures, scenarios, crashed, records = run_scenarios(folder / "scenarios")
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    for name in SCENARIOS:
        record = records[name]
        print(f"scenario {name}: {record['checks']} checks, {record['failures']} failed, "
              f"{record['cycles']} reference cycles")
        for message in record["messages"]:
            print(f"    {plain(message)}")
    if crashed:
        print(f"logic bench error: scenario {', '.join(crashed)} crashed", file=sys.stderr)
        status = 1

    print(f"reset test: {wrong_values} wrong values")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the simulations: {usage.ru_utime + usage.ru_stime:.1f} s")
    print(f"failures = {failures + wrong_values}")
    print(f"scenarios = {scenarios}")
    print(f"reset_unknown_bits = {unknown_bits}")
    return status


if __name__ == "__main__":
    sys.exit(main())

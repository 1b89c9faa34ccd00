import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "qpll_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 3600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """The flow bench could not produce a figure."""


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise BenchError(f"{what} is {text!r}, not a number")
    return float(text)


# CORNER REPORTS

def section(text, name, corner):
    """Lines of one '==== NAME CORNER' section of a report written by flow/report.tcl."""
    heading = f"==== {name} {corner}"
    found = [match.end() for match in re.finditer(rf"^{re.escape(heading)}[ \t]*$", text, re.MULTILINE)]
    if len(found) != 1:
        raise BenchError(f"the {corner} report has {len(found)} sections '{heading}', expected one")
    following = re.search(r"^==== ", text[found[0]:], re.MULTILINE)
    return text[found[0]:found[0] + following.start()] if following else text[found[0]:]


def field(text, pattern, what):
    values = re.findall(pattern, text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines give the {what}, expected one")
    return number(values[0], what)


def check_complete(text, corner):
    if not re.search(rf"^==== end {corner}[ \t]*$", text, re.MULTILINE):
        raise BenchError(f"the {corner} report is cut short")
    errors = re.findall(r"^\[ERROR [^\]]*\].*$", text, re.MULTILINE)
    if errors:
        raise BenchError(f"the {corner} report holds {len(errors)} errors, the first: {errors[0]}")


def parse_slack(text, kind, corner):
    """Worst setup or hold slack in ns from a corner report."""
    side = {"setup": "max", "hold": "min"}[kind]
    check_complete(text, corner)
    return field(section(text, kind, corner), rf"^worst slack {side} (\S+)\s*$", f"{kind} slack at {corner}")


def parse_area(text, corner):
    """Die and core area, logic cell count and cell area from a corner report."""
    check_complete(text, corner)
    lines = section(text, "area", corner)
    area = {}
    for name in ("die_area_um2", "core_area_um2", "cell_count", "cell_area_um2"):
        area[name] = field(lines, rf"^{name} (\S+)\s*$", name.replace("_", " "))
    if area["core_area_um2"] <= 0 or area["cell_count"] <= 0:
        raise BenchError(f"the {corner} report gives an empty core or no cells")
    return area


# ROUTING

def parse_route_log(text):
    """Violations left by the detailed router, from its last count in the routing log."""
    errors = re.findall(r"^\[ERROR [^\]]*\].*$", text, re.MULTILINE)
    if errors:
        raise BenchError(f"the routing log holds {len(errors)} errors, the first: {errors[0]}")
    if not re.search(r"\bDRT-0198\b.*Complete detail routing", text):
        raise BenchError("the routing log never completes detailed routing")
    counts = re.findall(r"\bDRT-0199\]?\s+Number of violations = (\S+?)\.?\s*$", text, re.MULTILINE)
    if not counts:
        raise BenchError("the routing log gives no count of violations")
    value = number(counts[-1], "the routing violation count")
    if value < 0 or value != int(value):
        raise BenchError(f"the routing violation count is {counts[-1]!r}")
    return int(value)


def parse_antenna_check(text):
    """Net and pin violations of the last antenna check in the routing log."""
    checks = []
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        counts = re.findall(rf"\b{code}\]?\s+Found (\S+) {kind} violations\.?\s*$", text, re.MULTILINE)
        if not counts:
            raise BenchError(f"the routing log gives no antenna check of {kind}s")
        value = number(counts[-1], f"the {kind} antenna violation count")
        if value < 0 or value != int(value):
            raise BenchError(f"the {kind} antenna violation count is {counts[-1]!r}")
        checks.append(int(value))
    return tuple(checks)


def count_drc_report(text):
    """Violations listed in the router's DRC report, which is empty when clean."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# RUN

def flow_folders(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return work / "logs" / tail, work / "reports" / tail


def run_flow(work):
    env = dict(os.environ, NUM_CORES=os.environ.get("NUM_CORES", "2"))
    log = work / "flow.log"
    work.mkdir(parents=True, exist_ok=True)
    with log.open("w") as stream:
        run = subprocess.run([str(FLOW_SCRIPT), str(work)], stdout=stream, stderr=subprocess.STDOUT, env=env,
                             cwd=ROOT, timeout=FLOW_TIMEOUT_S)
    if run.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise BenchError(f"flow/run.sh exited with {run.returncode} (log {log}):\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(logs, reports):
    log = read(logs / "5_2_route.log")
    counted = parse_route_log(log)
    nets, pins = parse_antenna_check(log)
    if nets or pins:
        raise BenchError(f"the final antenna check finds {nets} net and {pins} pin violations")
    listed = count_drc_report(read(reports / "5_route_drc.rpt"))
    if listed != counted:
        raise BenchError(f"the routing log counts {counted} violations and its DRC report lists {listed}")
    return counted


def attempt(compute, *args):
    """The result of compute, or the BenchError that it raised or that an argument holds."""
    failed = [arg for arg in args if isinstance(arg, BenchError)]
    if failed:
        return failed[0]
    try:
        return compute(*args)
    except BenchError as error:
        return error


def figures(work):
    """Figures of a finished run, each a value or the BenchError that stopped it."""
    logs, reports = flow_folders(work)
    found = {}
    for corner in CORNERS:
        text = attempt(read, reports / f"qpll_{corner}.rpt")
        for kind in ("setup", "hold"):
            found[f"{kind}_slack_{corner}_ns"] = attempt(parse_slack, text, kind, corner)
        if corner == "slow":
            found["area"] = attempt(parse_area, text, corner)
    found["route_violations"] = attempt(route_violations, logs, reports)
    return found


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    start = time.monotonic()
    try:
        run_flow(work)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    found = figures(work)
    status = 0
    for name, value in found.items():
        if isinstance(value, BenchError):
            print(f"flow bench error: {name}: {value}", file=sys.stderr)
            status = 1

    print(f"flow run in {work}")
    area = found.pop("area")
    if not isinstance(area, BenchError):
        print(f"cell_count = {area['cell_count']:.0f}")
        print(f"cell_area_um2 = {area['cell_area_um2']:.1f}")
        print(f"core_area_um2 = {area['core_area_um2']:.1f}")
        print(f"die_area_um2 = {area['die_area_um2']:.1f}")
        print(f"utilisation_pct = {100 * area['cell_area_um2'] / area['core_area_um2']:.1f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for name, value in found.items():
        if isinstance(value, BenchError):
            continue
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

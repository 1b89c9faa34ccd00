import csv
import json
import sys
from datetime import date
from pathlib import Path

from long.figures import commit, number, printed, read_status, spec_rows, table
from pirouette.loopbench import HOLD_CYCLES, REFERENCE_PERIOD

KEYS = ("hold_error_ps", "settle_us", "peak_error_ps", "fb_count_min", "fb_count_max")
COST_KEYS = (("settling_points", "transistor_points"), ("settling_cpu_s", "transistor_cpu_s"))


def limits():
    rows = spec_rows("signoff/qpll.limits.toml", "signoff/qpll.toml")
    return {"hold_error_ps": (None, rows["lock_corners"]["max"]),
            "fb_count_min": (rows["lock_count_low"]["min"], None),
            "fb_count_max": (None, rows["lock_count_high"]["max"])}


def misses(figures, bounds):
    found = []
    for key, (low, high) in bounds.items():
        value = figures.get(key)
        if not isinstance(value, float):
            found.append(f"{key} was not printed")
        elif low is not None and value < low:
            found.append(f"{key} = {value:g} is below {low:g}")
        elif high is not None and value > high:
            found.append(f"{key} = {value:g} is above {high:g}")
    return found


def error_record(folder):
    """Phase error by reference cycle after the step, or None when the run left no record."""
    try:
        step = json.loads((folder / "phase_step.json").read_text())
        with open(folder / "phase_error.csv", newline="") as handle:
            rows = [(float(row["time_s"]), float(row["error_s"])) for row in csv.DictReader(handle)]
    except (OSError, ValueError, KeyError):
        return None
    return {round((time - step["step_time_s"]) / REFERENCE_PERIOD): error for time, error in rows}


def largest_difference(settling, whole, cycles=HOLD_CYCLES):
    """Largest difference of the two records over the last cycles that both hold, in ps."""
    if not settling or not whole:
        return None
    shared = sorted(set(settling) & set(whole))[-cycles:]
    if len(shared) < cycles:
        return None
    return max(abs(whole[cycle] - settling[cycle]) for cycle in shared) * 1e12


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m long.loop_full CORNER FOLDER")
    corner, folder = arguments[0], Path(arguments[1])
    bench_log = folder / "signoff" / "spec" / "loop" / corner / "command.log"
    bench = printed(bench_log.read_text()) if bench_log.exists() else {}
    full = printed((folder / "run.log").read_text()) if (folder / "run.log").exists() else {}
    bench_status, full_status = read_status(folder / "loop.status"), read_status(folder / "run.status")
    bounds = limits()

    # SETTLING RUN AGAINST THE WHOLE LOOP
    rows = [[key, number(bench.get(key)), number(full.get(key))] for key in KEYS]
    rows += [[f"{settling} / {whole}", number(bench.get(settling)), number(full.get(whole))]
             for settling, whole in COST_KEYS]
    rows.append(["band, pump code, lock point (V)",
                 ", ".join(number(bench.get(key)) for key in ("band", "icp", "lock_vd")),
                 ", ".join(number(full.get(key)) for key in ("band", "icp", "lock_vd"))])
    rows.append(["exit status", number(bench_status), number(full_status)])
    difference = largest_difference(error_record(folder / "signoff" / "spec" / "loop" / corner),
                                     error_record(folder / "run"))

    failures = []
    if bench_status != 0:
        failures.append(f"the loop bench exited {bench_status}")
    if full_status != 0:
        failures.append(f"the whole-loop run exited {full_status}")
    failures += [f"whole loop: {text}" for text in misses(full, bounds)]
    failures += [f"settling run: {text}" for text in misses(bench, {"hold_error_ps": bounds["hold_error_ps"]})]

    record = {"corner": corner, "commit": commit(folder), "date": date.today().isoformat(), "loop_bench": bench,
              "whole_loop": full, "loop_bench_status": bench_status, "whole_loop_status": full_status,
              "hold_difference_ps": difference, "failures": failures}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    text = (f"Corner {corner}, commit {record['commit']}, {record['date']}.\n\n"
            + table(["Figure", "Settling run (loop bench)", "Whole loop (loopbench --full)"], rows)
            + f"\nLargest difference of the two error records over the last 20 cycles: {number(difference)} ps\n"
            + "".join(f"\n- {failure}" for failure in failures) + ("\n" if failures else ""))
    (folder / "figures.md").write_text(text)
    print(text)
    if failures:
        print(f"make loop-full: {len(failures)} failures at {corner}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

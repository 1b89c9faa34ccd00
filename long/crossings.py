import json
import re
import sys
from datetime import date
from pathlib import Path

import numpy as np

from long.figures import commit, number, printed, read_status, table
from pirouette import loopbench, measure, ngspice

SETTLING_KEYS = ("hold_error_ps", "settle_us", "peak_error_ps")
TRANSISTOR_KEYS = ("fb_count_min", "fb_count_max", "correction_mv")


# LOOP FIGURES FROM THE RECORDS
# The loop bench prints nothing until its model comparison is done, so a bench that stops there
# leaves finished settling and transistor runs without figures. They are measured here from the
# records those runs left, with the bench's own functions.

def settling_record(folder):
    step = json.loads((folder / "phase_step.json").read_text())
    rows = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    times, errors = rows[:, 0], rows[:, 1]
    peak, sign = measure.peak_error(times, errors, step["step_time_s"])
    figures = {"hold_error_ps": measure.hold_error(errors, loopbench.HOLD_CYCLES) * 1e12,
               "peak_error_ps": sign * peak * 1e12}
    try:
        figures["settle_us"] = measure.settling_time(times, errors, loopbench.LOCK_TOLERANCE,
                                                     step["step_time_s"]) * 1e6
    except measure.MeasureError:
        pass
    return figures


def transistor_record(folder, vdd):
    run = folder / "transistor"
    waves = loopbench.increasing(ngspice.read_table(run / "waves.txt"))
    release = loopbench.parse_anchor((run / "transistor.log").read_text(), "transistor") - loopbench.REFERENCE_PERIOD / 2
    time = waves[:, 0]
    feedback = loopbench.fb_edges(waves, 2, vdd / 2, release)
    oscillator = measure.crossings(time, waves[:, 5], 0.0, "rise")
    counts = [int(np.count_nonzero((oscillator > a) & (oscillator <= b))) for a, b in zip(feedback, feedback[1:])]
    start, settled = np.searchsorted(time, [release, release + loopbench.CORRECTION_CYCLES * loopbench.REFERENCE_PERIOD])
    return {"fb_count_min": float(min(counts)), "fb_count_max": float(max(counts)),
            "correction_mv": float(waves[settled, 6] - waves[start, 6]) * 1e3}


def recovered(folder, figures):
    """Loop figures that the bench did not print, measured from the runs it finished."""
    found = {}
    header = folder / "header.spice"
    vdd = re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M) if header.exists() else None
    if not all(key in figures for key in SETTLING_KEYS) and (folder / "phase_step.json").exists():
        found.update(settling_record(folder))
    if not all(key in figures for key in TRANSISTOR_KEYS) and vdd and (folder / "transistor" / "waves.txt").exists():
        try:
            found.update(transistor_record(folder, float(vdd.group(1))))
        except (measure.MeasureError, ngspice.NgspiceError, ValueError) as error:
            print(f"crossings: no transistor-run figures from {folder}: {error}", file=sys.stderr)
    return {key: value for key, value in found.items() if key not in figures}


def bench_record(folder, bench, corner):
    run = folder / f"{bench}-{corner}"
    log = folder / f"{bench}-{corner}.log"
    command_log = run / "spec" / bench / corner / "command.log"
    rows_file = run / "spec" / "table.md"
    figures = printed(command_log.read_text()) if command_log.exists() else {}
    return {"bench": bench, "corner": corner, "status": read_status(folder / f"{bench}-{corner}.status"),
            "figures": figures,
            "recovered": recovered(run / "spec" / bench / corner, figures) if bench == "loop" else {},
            "rows": rows_file.read_text() if rows_file.exists() else "",
            "log": log.read_text() if log.exists() else ""}


def missed_rows(rows):
    """Row names whose signoff status is not met, from the last column of spec/table.md."""
    found = []
    for line in rows.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and not cells[-1].startswith(("met", "passed")):
            found.append(f"{cells[0]} ({cells[-1]}, worst {cells[2]} {cells[3]} against {cells[1]})")
    return found


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m long.crossings FOLDER 'BENCHES' 'CORNERS'")
    folder, benches, corners = Path(arguments[0]), arguments[1].split(), arguments[2].split()
    records = [bench_record(folder, bench, corner) for bench in benches for corner in corners]

    text = f"Crossing runs, commit {commit(folder)}, {date.today().isoformat()}.\n"
    failures = []
    for bench in benches:
        chosen = [record for record in records if record["bench"] == bench]
        names = sorted({name for record in chosen for name in record["figures"]})
        text += f"\n## {bench}\n\n" + table(["Figure", *corners],
                                             [[name, *(number(record["figures"].get(name), 5) for record in chosen)]
                                              for name in names])
        text += "\n" + table(["", *corners], [["exit status", *(number(record["status"]) for record in chosen)]])
        names = sorted({name for record in chosen for name in record["recovered"]})
        if names:
            text += ("\nMeasured from the records of the finished runs, because the bench stopped before it "
                     "printed them:\n\n")
            text += table(["Figure", *corners], [[name, *(number(record["recovered"].get(name), 5) for record in chosen)]
                                                 for name in names])
        for record in chosen:
            if record["rows"]:
                text += f"\nsignoff rows at {record['corner']}:\n\n{record['rows']}"
            if record["status"] != 0:
                failures.append(f"{bench} at {record['corner']}: signoff sim exited {record['status']}")
                tail = [line for line in record["log"].splitlines() if line.strip()][-12:]
                text += f"\nLast lines of signoff sim at {record['corner']}:\n\n```\n" + "\n".join(tail) + "\n```\n"
            failures += [f"{bench} at {record['corner']}: {row}" for row in missed_rows(record["rows"])]

    text += "".join(f"\n- {failure}" for failure in failures) + ("\n" if failures else "")
    (folder / "figures.md").write_text(text)
    (folder / "figures.json").write_text(json.dumps({"commit": commit(folder), "records": records, "failures": failures},
                                                    indent=1) + "\n")
    print(text)
    if failures:
        print(f"make crossings: {len(failures)} failures", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

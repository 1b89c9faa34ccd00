import json
import sys
from datetime import date
from pathlib import Path

from long.figures import commit, number, printed, read_status, table


def bench_record(folder, bench, corner):
    run = folder / f"{bench}-{corner}"
    log = folder / f"{bench}-{corner}.log"
    command_log = run / "spec" / bench / corner / "command.log"
    rows_file = run / "spec" / "table.md"
    return {"bench": bench, "corner": corner, "status": read_status(folder / f"{bench}-{corner}.status"),
            "figures": printed(command_log.read_text()) if command_log.exists() else {},
            "rows": rows_file.read_text() if rows_file.exists() else "",
            "log": log.read_text() if log.exists() else ""}


def missed_rows(rows):
    """Row names whose signoff status is not met, from the last column of spec/table.md."""
    found = []
    for line in rows.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells and cells[-1] not in ("met", "passed"):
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
                                             [[name, *(number(record["figures"].get(name)) for record in chosen)]
                                              for name in names])
        text += table(["", *corners], [["exit status", *(number(record["status"]) for record in chosen)]])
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

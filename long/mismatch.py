import csv
import json
import re
import statistics
import sys
from datetime import date
from pathlib import Path

from long.figures import commit, printed, read_status, spec_rows, table

# column, worst is the largest magnitude (+1) or the smallest value (-1)
FIGURES = (("iq_error_deg", 1), ("tank_iq_error_deg", 1), ("swing_mvppd", -1), ("f_ghz", 1))
SEED = re.compile(r"^\.option seed=(\d+)", re.M)


def samples(folder):
    found = []
    for run in sorted(folder.glob("signoff/spec/iq/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        header = run / "header.spice"
        seed = SEED.search(header.read_text()) if header.exists() else None
        log = run / "command.log"
        figures = printed(log.read_text()) if log.exists() else {}
        found.append({"sample": run.name, "seed": int(seed.group(1)) if seed else None, **figures})
    return found


def summary(rows, key, direction):
    values = [row[key] for row in rows if isinstance(row.get(key), float)]
    if not values:
        return None
    worst = max(rows, key=lambda row: direction * (abs(row[key]) if direction > 0 else row[key])
                if isinstance(row.get(key), float) else float("-inf"))
    return {"count": len(values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
            "rms": statistics.fmean(value * value for value in values) ** 0.5,
            "worst": worst[key], "worst_seed": worst["seed"]}


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m long.mismatch FOLDER SAMPLES")
    folder, expected = Path(arguments[0]), int(arguments[1])
    rows = samples(folder)
    status = read_status(folder / "sim.status")
    limits = spec_rows("signoff/qpll.limits.toml")
    error_limit, swing_limit = limits["iq_error"]["max"], limits["output_swing"]["min"]

    # EVERY SAMPLE
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", *(key for key, _ in FIGURES), "band", "cpu_s"])
        for row in rows:
            writer.writerow([row["sample"], row["seed"], *(row.get(key, "") for key, _ in FIGURES),
                             row.get("band", ""), row.get("cpu_s", "")])

    # STATISTICS AND MISSES
    statistics_rows = {key: summary(rows, key, direction) for key, direction in FIGURES}
    failures = []
    if status != 0:
        failures.append(f"signoff sim exited {status}")
    if len(rows) != expected:
        failures.append(f"{len(rows)} sample folders, expected {expected}")
    for row in rows:
        if row["seed"] is None:
            failures.append(f"{row['sample']} has no seed in its header")
        for key, _ in FIGURES:
            if not isinstance(row.get(key), float):
                failures.append(f"{row['sample']} printed no {key}")
        if isinstance(row.get("iq_error_deg"), float) and abs(row["iq_error_deg"]) > error_limit:
            failures.append(f"seed {row['seed']}: iq_error_deg {row['iq_error_deg']:g} above {error_limit:g}")
        if isinstance(row.get("swing_mvppd"), float) and row["swing_mvppd"] < swing_limit:
            failures.append(f"seed {row['seed']}: swing_mvppd {row['swing_mvppd']:g} below {swing_limit:g}")

    record = {"commit": commit(), "date": date.today().isoformat(), "status": status, "samples": rows,
              "statistics": statistics_rows, "failures": failures}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    summary_rows = [[key, stats["count"], f"{stats['mean']:.4g}", f"{stats['sigma']:.4g}", f"{stats['rms']:.4g}",
                     f"{stats['worst']:.4g}", stats["worst_seed"]]
                    for key, stats in statistics_rows.items() if stats]
    sample_rows = [[row["seed"], *(row.get(key, "none") for key, _ in FIGURES),
                    int(row["band"]) if isinstance(row.get("band"), float) else "none"]
                   for row in rows]
    text = (f"iq bench at tt, {len(rows)} samples, commit {record['commit']}, {record['date']}.\n\n"
            + table(["Figure", "Samples", "Mean", "Sigma", "RMS", "Worst", "Worst seed"], summary_rows) + "\n"
            + table(["Seed", *(key for key, _ in FIGURES), "band"], sample_rows)
            + "".join(f"\n- {failure}" for failure in failures) + ("\n" if failures else ""))
    (folder / "figures.md").write_text(text)
    print(text)
    if failures:
        print(f"make mismatch: {len(failures)} failures", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

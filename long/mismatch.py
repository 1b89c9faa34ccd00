import csv
import json
import re
import statistics
import sys
from datetime import date
from pathlib import Path

from long.figures import commit, number, printed, read_status, spec_rows, table

FIGURES = ("iq_error_deg", "tank_iq_error_deg", "swing_mvppd", "f_ghz")
SEED = re.compile(r"^\.option seed=(\d+)", re.M)


def run_record(run):
    header = run / "header.spice"
    seed = SEED.search(header.read_text()) if header.exists() else None
    log = run / "command.log"
    figures = printed(log.read_text()) if log.exists() else {}
    return {"sample": run.name, "seed": int(seed.group(1)) if seed else None, **figures}


def samples(folder):
    runs = sorted(folder.glob("signoff/spec/iq/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return [run_record(run) for run in runs]


def summary(rows, key):
    chosen = [row for row in rows if isinstance(row.get(key), float)]
    if not chosen:
        return None
    values = [row[key] for row in chosen]
    low, high = min(chosen, key=lambda row: row[key]), max(chosen, key=lambda row: row[key])
    return {"count": len(values), "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values) if len(values) > 1 else 0.0,
            "rms": statistics.fmean(value * value for value in values) ** 0.5,
            "min": low[key], "min_seed": low["seed"], "max": high[key], "max_seed": high["seed"]}


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m long.mismatch FOLDER SAMPLES")
    folder, expected = Path(arguments[0]), int(arguments[1])
    rows = samples(folder)
    nominal = run_record(folder / "signoff" / "spec" / "iq" / "tt")
    status = read_status(folder / "sim.status")
    limits = spec_rows("signoff/qpll.limits.toml")
    error_limit, swing_limit = limits["iq_error"]["max"], limits["output_swing"]["min"]

    # EVERY SAMPLE
    with open(folder / "samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["sample", "seed", *FIGURES, "band", "cpu_s"])
        for row in rows:
            writer.writerow([row["sample"], row["seed"], *(row.get(key, "") for key in FIGURES),
                             row.get("band", ""), row.get("cpu_s", "")])

    # STATISTICS AND MISSES
    statistics_rows = {key: summary(rows, key) for key in FIGURES}
    failures = []
    if status != 0:
        failures.append(f"signoff sim exited {status}")
    if len(rows) != expected:
        failures.append(f"{len(rows)} sample folders, expected {expected}")
    for row in rows:
        if row["seed"] is None:
            failures.append(f"{row['sample']} has no seed in its header")
        for key in FIGURES:
            if not isinstance(row.get(key), float):
                failures.append(f"{row['sample']} printed no {key}")
        if isinstance(row.get("iq_error_deg"), float) and abs(row["iq_error_deg"]) > error_limit:
            failures.append(f"seed {row['seed']}: iq_error_deg {row['iq_error_deg']:g} above {error_limit:g}")
        if isinstance(row.get("swing_mvppd"), float) and row["swing_mvppd"] < swing_limit:
            failures.append(f"seed {row['seed']}: swing_mvppd {row['swing_mvppd']:g} below {swing_limit:g}")

    record = {"commit": commit(folder), "date": date.today().isoformat(), "status": status, "nominal": nominal,
              "samples": rows,
              "statistics": statistics_rows, "failures": failures}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    summary_rows = [[key, stats["count"], f"{stats['mean']:.5g}", f"{stats['sigma']:.4g}",
                     f"{stats['rms']:.4g}" if key.endswith("error_deg") else "",
                     f"{stats['min']:.5g} ({stats['min_seed']})", f"{stats['max']:.5g} ({stats['max_seed']})",
                     number(nominal.get(key), 5)]
                    for key, stats in statistics_rows.items() if stats]
    sample_rows = [[row["seed"], *(row.get(key, "none") for key in FIGURES),
                    int(row["band"]) if isinstance(row.get("band"), float) else "none"]
                   for row in rows]
    cpu = sum(row["cpu_s"] for row in rows if isinstance(row.get("cpu_s"), float))
    text = (f"iq bench at tt, {len(rows)} samples, commit {record['commit']}, {record['date']}, "
            f"{cpu:.0f} s of analysis in all.\n\n"
            + table(["Figure", "Samples", "Mean", "Sigma", "RMS", "Least (seed)", "Greatest (seed)", "Nominal"],
                    summary_rows) + "\n"
            + table(["Seed", *FIGURES, "band"], sample_rows)
            + "".join(f"\n- {failure}" for failure in failures) + ("\n" if failures else ""))
    (folder / "figures.md").write_text(text)
    print(text)
    if failures:
        print(f"make mismatch: {len(failures)} failures", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])

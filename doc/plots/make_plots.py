"""Plots for the datasheet, from the run folders that `signoff sim` leaves under build/signoff."""

import argparse
import csv
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"make_plots: {path} is missing; run the bench first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"make_plots: {path} has no rows")
    try:
        return {key: [float(row[key]) for row in rows] for key in rows[0]}
    except ValueError as error:
        raise SystemExit(f"make_plots: {path} has a non-numeric field: {error}") from None


def lock_plot(folder, label, output):
    controls = read_csv(folder / "lock.csv")
    errors = read_csv(folder / "phase_error.csv")
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1, 2]})
    time_us = [t * 1e6 for t in controls["time_s"]]
    top.plot(time_us, controls["vctp_v"], label="vctp")
    top.plot(time_us, controls["vctn_v"], label="vctn")
    top.set_ylabel("control (V)")
    top.legend(loc="best")

    # common mode against its preset value, which the CMFB must hold through the step
    common = [(p + n) / 2 for p, n in zip(controls["vctp_v"], controls["vctn_v"])]
    middle.plot(time_us, [(c - common[0]) * 1e3 for c in common], color="tab:green")
    middle.set_ylabel("common\nmode (mV)")

    bottom.plot([t * 1e6 for t in errors["time_s"]], [e * 1e12 for e in errors["error_s"]], ".-", markersize=3)
    bottom.axhline(20, color="grey", linewidth=0.8, linestyle="--")
    bottom.axhline(-20, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_ylabel("fb_clk - ref_clk (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(textwrap.fill(f"Lock transient, {label}", 60), fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def tuning_plot(folder, label, output):
    table = read_csv(folder / "tuning.csv")
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for band in sorted(set(int(b) for b in table["band"])):
        points = sorted((vd, f) for b, vd, f in zip(table["band"], table["vd"], table["f_hz"]) if int(b) == band)
        axis.plot([p[0] for p in points], [p[1] / 1e9 for p in points], ".-", label=f"band {band}")
    axis.axhspan(3.12, 3.28, color="grey", alpha=0.15)
    axis.set_xlabel("vd = vctp - vctn (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(textwrap.fill(f"Tuning curves, {label}", 70), fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "tuning"])
    parser.add_argument("folder", type=Path, help="the bench's run folder for one corner")
    parser.add_argument("label", help="the run that made the data, printed in the title")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    {"lock": lock_plot, "tuning": tuning_plot}[arguments.kind](arguments.folder, arguments.label, arguments.output)


if __name__ == "__main__":
    sys.exit(main())

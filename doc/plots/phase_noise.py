import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = [("oscillator_dbc", "oscillator"), ("pump_dbc", "pump and its bias"), ("R1_dbc", "R1"),
           ("detector_dbc", "detector input and reference"), ("total_dbc", "total")]


def read(folder):
    path = Path(folder) / "phase_noise.csv"
    if not path.is_file():
        raise SystemExit(f"phase_noise: {path} is missing; run the blocks bench first")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"phase_noise: {path} has no rows")
    try:
        return {key: [float(row[key]) for row in rows] for key in rows[0]}
    except (KeyError, ValueError) as error:
        raise SystemExit(f"phase_noise: {path} has a field that is not a number: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="Phase noise by source from a blocks bench run folder")
    parser.add_argument("folder")
    parser.add_argument("label")
    parser.add_argument("output")
    arguments = parser.parse_args()
    data = read(arguments.folder)
    missing = [key for key, _ in SOURCES if key not in data]
    if missing:
        raise SystemExit(f"phase_noise: the run folder's phase_noise.csv has no {', '.join(missing)}")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for key, name in SOURCES:
        style = {"color": "black", "linewidth": 2.0} if key == "total_dbc" else {"linewidth": 1.2}
        axes.semilogx(data["offset_hz"], data[key], label=name, **style)
    axes.semilogx(data["offset_hz"], data["free_oscillator_dbc"], color="grey", linestyle=":",
                  label="oscillator, free running")
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=7)
    axes.set_title(f"Phase noise by source, model estimate ({arguments.label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()

"""Estimates the area of the analog core from its netlists, scaled by the drawn bank cell."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "qpll_core"
DRAWN = "varbank"
OUTSIDE = {"coil"}  # pi model of the coil, placed outside the IP

# KIT DEVICE FOOTPRINTS
# Drawn sizes of the kit's Magic generators, measured from the device cells of the drawn bank:
# a transistor finger pitch of L + 0.81 um plus 1.56 um of ends, by the finger width plus 2.0 um;
# a MIM capacitor of W + 1.86 by L + 0.4 um; a res_high_po of W + 1.55 by L + 5.71 um; a
# varactor finger of L + 2.47 by W + 1.55 um.


def transistor(params):
    fingers = params.get("nf", 1)
    width = params["w"] / fingers
    return (fingers * (params["l"] + 0.81) + 1.56) * (width + 2.0)


def mim(params):
    return (params["w"] + 1.86) * (params["l"] + 0.4) * params.get("mf", 1)


def resistor(params):
    return (params["w"] + 1.55) * (params["l"] + 5.71)


def varactor(params):
    return (params["l"] + 2.47) * (params["w"] + 1.55) * params.get("vm", 1)


def footprint(model, params):
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return transistor(params)
    if model.startswith("sky130_fd_pr__cap_mim_m3_"):
        return mim(params)
    if model.startswith("sky130_fd_pr__res_high_po"):
        return resistor(params)
    if model.startswith("sky130_fd_pr__cap_var"):
        return varactor(params)
    return None


def gate_area(model, params):
    if re.match(r"sky130_fd_pr__[np]fet_", model):
        return params["w"] * params["l"]
    return 0.0


# NETLISTS

def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def subcircuits(paths):
    """Every .subckt in the files: name -> list of (instance, model, parameters), model None for a bare element."""
    found = {}
    for path in paths:
        lines = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if words[1] in found:
                    raise SystemExit(f"area_estimate: {words[1]} is defined twice")
                current = found[words[1]] = []
            elif key == ".ends":
                current = None
            elif current is not None and not key.startswith("x") and not key.startswith("."):
                current.append((words[0], None, {}))
            elif current is not None and key.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                params = {}
                for word in words[1:]:
                    if "=" in word:
                        name, _, value = word.partition("=")
                        value = number(value)
                        if value is not None:
                            params[name.lower()] = value
                current.append((words[0], positional[-1], params))
    return found


def liberty_areas(path):
    areas, cell = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?([\w]+)"?\s*\)', line)
        if match:
            cell = match.group(1)
        match = re.match(r"\s*area\s*:\s*([0-9.]+)", line)
        if match and cell and cell not in areas:
            areas[cell] = float(match.group(1))
    return areas


def device_area(name, circuits, cells, memo):
    """Footprint and gate area of one subcircuit, kit cells and devices only."""
    if name in memo:
        return memo[name]
    total, gates = 0.0, 0.0
    for instance, model, params in circuits[name]:
        count = params.get("mult", 1) * params.get("m", 1)
        if model is None:
            raise SystemExit(f"area_estimate: {instance} in {name} is not a kit device")
        if model in circuits:
            if model in OUTSIDE:
                continue
            area, gate = device_area(model, circuits, cells, memo)
        elif model in cells:
            area, gate = cells[model], 0.0
        else:
            area = footprint(model, params)
            if area is None:
                raise SystemExit(f"area_estimate: {instance} in {name} is {model}, which has no footprint")
            gate = gate_area(model, params)
        total += count * area
        gates += count * gate
    memo[name] = (total, gates)
    return memo[name]


def leaves(name, circuits, leaf_names, counts, loose):
    """Counts the leaf instances under name, and collects the kit devices placed above the leaves."""
    for instance, model, params in circuits[name]:
        # wire loads of the levels are estimates of wiring, which the factor covers
        if model is None or model in OUTSIDE:
            continue
        if model in leaf_names:
            counts[model] = counts.get(model, 0) + 1
        elif model in circuits and not model.startswith("sky130_"):
            leaves(model, circuits, leaf_names, counts, loose)
        else:
            loose.append((f"{name}.{instance}", model, params))


def bounding_box(gds):
    try:
        import klayout.db as database
    except ImportError:
        raise SystemExit("area_estimate: the klayout module is needed to read the layout")
    layout = database.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"area_estimate: {gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="the kit's root, $PDK_ROOT by default")
    arguments = parser.parse_args()
    if arguments.pdk_root is None:
        raise SystemExit("area_estimate: give --pdk-root or set PDK_ROOT")

    leaf_paths = sorted((ROOT / "build/netlist").glob("*.spice"))
    leaf_paths = [path for path in leaf_paths if not path.name.endswith(".lvs.spice")]
    gds = ROOT / "build/layout/varbank.gds"
    if not leaf_paths or not gds.is_file():
        raise SystemExit("area_estimate: run make all first")
    circuits = subcircuits(leaf_paths + sorted((ROOT / "spice").glob("*.spice")))
    liberty = arguments.pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    if not liberty.is_file():
        raise SystemExit(f"area_estimate: {liberty} is missing")
    cells = liberty_areas(liberty)
    leaf_names = {path.stem for path in leaf_paths}

    # SCALE FROM THE DRAWN CELL
    memo = {}
    width, height = bounding_box(gds)
    drawn = width * height
    bank_devices, _ = device_area(DRAWN, circuits, cells, memo)
    factor = drawn / bank_devices
    print(f"{DRAWN}: bounding box {width:.2f} x {height:.2f} um = {drawn:.0f} um2, devices {bank_devices:.0f} um2, "
          f"factor {factor:.2f}")

    # BLOCKS
    counts, loose = {}, []
    leaves(TOP, circuits, leaf_names, counts, loose)
    print("| Block | Instances | Gate area (um2) | Device area (um2) | Area (um2) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for name in sorted(counts, key=lambda leaf: -device_area(leaf, circuits, cells, memo)[0] * counts[leaf]):
        area, gate = device_area(name, circuits, cells, memo)
        count = counts[name]
        estimate = drawn * count if name == DRAWN else area * factor * count
        total += estimate
        basis = " (layout)" if name == DRAWN else ""
        print(f"| {name}{basis} | {count} | {gate * count:.0f} | {area * count:.0f} | {estimate:.0f} |")
    loose_area = loose_gate = 0.0
    for instance, model, params in loose:
        area = cells.get(model) if model in cells else footprint(model, params)
        if area is None:
            raise SystemExit(f"area_estimate: {instance} is {model}, which has no footprint")
        count = params.get("mult", 1) * params.get("m", 1)
        loose_area += count * area
        loose_gate += count * gate_area(model, params)
    total += loose_area * factor
    print(f"| devices above the leaves | {len(loose)} | {loose_gate:.0f} | {loose_area:.0f} | {loose_area * factor:.0f} |")
    print(f"| analog core | | | | {total:.0f} |")


if __name__ == "__main__":
    sys.exit(main())

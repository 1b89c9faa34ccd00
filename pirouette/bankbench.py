import math
import os
import re
import sys
from pathlib import Path

from pirouette import ngspice

FREQUENCY = 3.2e9
CODES = range(8)
VD_GRID = (-0.56, -0.42, -0.28, -0.14, 0.0, 0.14, 0.28, 0.42, 0.56)

# The C-V curve bends over about 0.1 V, so a 20 mV step keeps the central difference within
# 0.2% of the slope, and the capacitance it moves (tens of aF) stays far above the AC solution's
# rounding.
VD_STEP = 0.02
CM_STEP = 0.02

# Operating point of spice/qvco.spice at tt (band 4, vd = 0): vcm 0.8963 V, vb1 1.3413 V,
# vb2 0.4312 V, tank nodes 0.9105 V. varbias is a resistor string centred on vcm, so the
# levels are kept as offsets from vcm = vdd/2 and follow the supply at the other corners.
VB1_ABOVE_VCM = 0.4450
VB2_BELOW_VCM = 0.4651
TANK_ABOVE_VCM = 0.0142


class BenchError(RuntimeError):
    """The bank bench could not produce a figure."""


# DECK

def points():
    """(code, vd, common-mode offset) for every AC run, in deck order."""
    found = []
    for code in CODES:
        for vd in VD_GRID:
            # the centre itself is only printed, at vd = 0
            if vd == 0.0:
                found.append((code, 0.0, 0))
            for step_vd, step_cm in ((VD_STEP, 0), (-VD_STEP, 0), (0, CM_STEP), (0, -CM_STEP)):
                found.append((code, round(vd + step_vd, 6), step_cm))
    return found


def deck(header, netlist, vdd):
    vcm = vdd / 2
    tank = vcm + TANK_ABOVE_VCM
    lines = [
        "varbank alone, tank capacitance at 3.2 GHz",
        f".include {header}",
        f".include {netlist}",
        "",
        "xdut vdd 0 tp tn vctp vctn vb1 vb2 band0 band1 band2 varbank",
        "vsupply vdd 0 {vdd}",
        f"vb1 vb1 0 {vcm + VB1_ABOVE_VCM:.6f}",
        f"vb2 vb2 0 {vcm - VB2_BELOW_VCM:.6f}",
        f"vctp vctp 0 {vcm:.6f}",
        f"vctn vctn 0 {vcm:.6f}",
        "vband0 band0 0 0",
        "vband1 band1 0 0",
        "vband2 band2 0 0",
        "",
        "* The tank is driven differentially, 1 V from tp to tn.",
        f"vtp tp 0 dc {tank:.6f} ac 0.5",
        f"vtn tn 0 dc {tank:.6f} ac 0.5 180",
        "",
        ".options noopiter",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
    ]
    code_now = None
    for index, (code, vd, step_cm) in enumerate(points()):
        if code != code_now:
            for bit in range(3):
                lines.append(f"alter vband{bit} dc={vdd if (code >> bit) & 1 else 0:.6f}")
            code_now = code
        lines += [
            f"alter vctp dc={vcm + step_cm + vd / 2:.6f}",
            f"alter vctn dc={vcm + step_cm - vd / 2:.6f}",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let cap_{index} = -imag(i(vtp))/(2*pi*{FREQUENCY:g})",
            f"print cap_{index}",
            # each ac run leaves a plot of every node behind; the extracted cell's nodes took
            # about 5 GB by the last point, so the plot is dropped once its figure is printed
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# MEASUREMENT

def read_capacitances(log_text):
    """{(code, vd, common-mode offset): farads} from the deck's cap_N lines. Every point must be there."""
    expected = points()
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"\s*cap_(\d+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        index = int(match[1])
        if index >= len(expected):
            raise BenchError(f"the log holds capacitance {index}, but the deck has {len(expected)}")
        try:
            farads = float(match[2])
        except ValueError:
            raise BenchError(f"a capacitance does not parse: {line.strip()}") from None
        if not math.isfinite(farads) or farads <= 0:
            raise BenchError(f"capacitance {farads} at code {expected[index][0]}, vd {expected[index][1]} V is not a positive number")
        found[expected[index]] = farads
    if len(found) != len(expected):
        missing = next(point for point in expected if point not in found)
        raise BenchError(f"{len(expected) - len(found)} of {len(expected)} capacitances are missing, the first at {missing}")
    return found


def sensitivities(capacitance, code, vd, vd_step=VD_STEP, cm_step=CM_STEP):
    """(dC/dvd, dC/dvcm) at one point, by central differences."""
    differential = (capacitance[code, round(vd + vd_step, 6), 0.0] - capacitance[code, round(vd - vd_step, 6), 0.0]) / (2 * vd_step)
    common = (capacitance[code, round(vd, 6), cm_step] - capacitance[code, round(vd, 6), -cm_step]) / (2 * cm_step)
    return differential, common


def rejection_db(differential, common):
    """Ratio of the differential to the common-mode sensitivity, in dB."""
    if differential == 0:
        raise BenchError("the capacitance does not move with vd")
    if common == 0:
        raise BenchError("the common-mode sensitivity is exactly zero, which no simulation gives")
    return 20 * math.log10(abs(differential) / abs(common))


def worst_rejection(capacitance, codes=CODES, grid=VD_GRID):
    """(dB, code, vd) of the lowest rejection over every code and vd."""
    worst = None
    for code in codes:
        for vd in grid:
            differential, common = sensitivities(capacitance, code, vd)
            value = rejection_db(differential, common)
            if worst is None or value < worst[0]:
                worst = (value, code, vd)
    return worst


# MAIN

def main():
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(variable):
            print(f"bank bench: {variable} is not set", file=sys.stderr)
            return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        log = ngspice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd), folder, "bank")
        capacitance = read_capacitances(log)
        worst, worst_code, worst_vd = worst_rejection(capacitance)
        print("code  C at vd 0 (fF)  dC/dvd (fF/V)  dC/dvcm (fF/V)  worst rejection (dB) at vd (V)")
        for code in CODES:
            centre = capacitance[code, 0.0, 0]
            differential, common = sensitivities(capacitance, code, 0.0)
            code_worst, _, code_vd = worst_rejection(capacitance, codes=[code])
            print(f"{code}  {centre * 1e15:.2f}  {differential * 1e15:.2f}  {common * 1e15:.3f}  "
                  f"{code_worst:.1f} at {code_vd:+.2f}")
    except (ngspice.NgspiceError, BenchError) as error:
        print(f"bank bench: {error}", file=sys.stderr)
        return 1

    print(f"worst at code {worst_code}, vd {worst_vd:+.2f} V")
    print(f"cmrr_db = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

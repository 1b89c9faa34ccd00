#!/usr/bin/env python3
from leaf import mim_cap, mosfet, resistor, std_cell, write_schematic

R1_UNITS = 4
R1_LENGTH = 11.9
C1_UNITS = 8
C1_SIDE = 38.5
C2_UNITS = 1
C2_SIDE = 7.0

ports = [("io", "vdd"), ("io", "vss"), ("io", "vctp"), ("io", "vctn"), ("in", "vcm"), ("in", "vhi"),
         ("in", "vlo"), ("in", "hold0"), ("in", "hold1")]
devices = []

# FILTER HALVES
for side in ("p", "n"):
    line = "vct" + side
    for unit in range(R1_UNITS):
        upper = line if unit == 0 else f"r1_{side}{unit}"
        lower = f"zero_{side}" if unit == R1_UNITS - 1 else f"r1_{side}{unit + 1}"
        devices.append(resistor(f"R1{side}{unit + 1}", upper, lower, "vss", 1.41, R1_LENGTH,
                                note="R1 unit, about 3 kohm" if unit == 0 else None))
    for unit in range(C1_UNITS):
        devices.append(mim_cap(f"C1{side}{unit + 1}", f"zero_{side}", "vss", C1_SIDE, C1_SIDE,
                               note="C1 unit, about 3 pF" if unit == 0 else None))
    for unit in range(C2_UNITS):
        devices.append(mim_cap(f"C2{side}{unit + 1}", line, "vss", C2_SIDE, C2_SIDE,
                               note="about 0.1 pF, the varactor ports (1.0 pF) and the pump add the rest" if unit == 0 else None))

# HOLD DECODE
devices.append(std_cell("inv_1", "xinv_h0", {"A": "hold0", "Y": "hold0_n"}))
devices.append(std_cell("inv_1", "xinv_h1", {"A": "hold1", "Y": "hold1_n"}))
devices.append(std_cell("nor2_1", "xdec_cm", {"A": "hold1", "B": "hold0_n", "Y": "to_cm"}, note="01 both lines to vcm"))
devices.append(std_cell("inv_1", "xdec_cm_n", {"A": "to_cm", "Y": "to_cm_n"}))
devices.append(std_cell("nor2_1", "xdec_pos", {"A": "hold1_n", "B": "hold0", "Y": "to_pos"}, note="10 vd = +0.3 V"))
devices.append(std_cell("inv_1", "xdec_pos_n", {"A": "to_pos", "Y": "to_pos_n"}))
devices.append(std_cell("nand2_1", "xdec_neg_n", {"A": "hold1", "B": "hold0", "Y": "to_neg_n"}, note="11 vd = -0.3 V"))
devices.append(std_cell("inv_1", "xdec_neg", {"A": "to_neg_n", "Y": "to_neg"}))


# HOLD SWITCHES
def transmission_gate(name, line, level, on, off, note=None):
    devices.append(mosfet("n", f"M{name}_n", line, on, level, "vss", 2, 0.15, lvt=True, note=note))
    devices.append(mosfet("p", f"M{name}_p", line, off, level, "vdd", 4, 0.35, lvt=True))


transmission_gate("cm_p", "vctp", "vcm", "to_cm", "to_cm_n",
                  note="LVT, both devices must conduct at mid supply when slow and cold")
transmission_gate("cm_n", "vctn", "vcm", "to_cm", "to_cm_n")
transmission_gate("hi_p", "vctp", "vhi", "to_pos", "to_pos_n")
transmission_gate("lo_n", "vctn", "vlo", "to_pos", "to_pos_n")
transmission_gate("lo_p", "vctp", "vlo", "to_neg", "to_neg_n")
transmission_gate("hi_n", "vctn", "vhi", "to_neg", "to_neg_n")

write_schematic("lf", "tools/schematics/frontend/lf.py", ports, devices)

#!/usr/bin/env python3
from leaf import mim_cap, mosfet, resistor, write_schematic

R_UNITS = 4
R_LENGTH = 11.9
OUTPUT_LENGTH = 1.0

outputs = ["ib_cp", "ib_vco_i", "ib_vco_q", "ib_buf_i", "ib_buf_q", "ib_dbuf_i", "ib_dbuf_q",
           "ib_div1", "ib_div2", "ib_div3", "ib_c2c"]
ports = ([("io", "vdd"), ("io", "vss"), ("in", "en")] + [("out", name) for name in outputs]
         + [("out", "vcm"), ("out", "vhi"), ("out", "vlo")])
devices = []

# ENABLE
devices.append(mosfet("n", "Men_n", "en_n", "en", "vss", "vss", 0.42, 0.15))
devices.append(mosfet("p", "Men_p", "en_n", "en", "vdd", "vdd", 0.84, 0.15))

# VGS OVER R REFERENCE
devices.append(mosfet("n", "Mref_vgs", "ref_b", "ref_a", "vss", "vss", 16, 1, nf=8,
                      note="its Vgs sits across the resistor"))
devices.append(mosfet("n", "Mref_follow", "pgate", "ref_b", "ref_a", "vss", 8, 1, nf=4))
for unit in range(R_UNITS):
    upper = "ref_a" if unit == 0 else f"ref_r{unit}"
    lower = "vss" if unit == R_UNITS - 1 else f"ref_r{unit + 1}"
    devices.append(resistor(f"Rref{unit + 1}", upper, lower, "vss", 1.41, R_LENGTH,
                            note="same unit as the filter R1, so the pump current tracks 1/R1" if unit == 0 else None))
devices.append(mosfet("p", "Mref_diode", "pgate", "pgate", "vdd", "vdd", 16, OUTPUT_LENGTH, nf=8))
devices.append(mosfet("p", "Mref_mirror", "ref_b", "pgate", "vdd", "vdd", 16, OUTPUT_LENGTH, nf=8))

# START-UP
devices.append(mosfet("p", "Mstart_pull", "start", "en_n", "vdd", "vdd", 0.42, 8, note="weak pull-up, a few uA"))
devices.append(mosfet("n", "Mstart_sense", "start", "ref_b", "vss", "vss", 2, 0.5,
                      note="turns the kick off once the cell conducts"))
devices.append(mosfet("n", "Mstart_kick", "pgate", "start", "ref_a", "vss", 1, 0.5))

# DISABLE
devices.append(mosfet("p", "Moff_pgate", "pgate", "en", "vdd", "vdd", 1, 0.15))
devices.append(mosfet("n", "Moff_refb", "ref_b", "en_n", "vss", "vss", 1, 0.15))
devices.append(mosfet("n", "Moff_start", "start", "en_n", "vss", "vss", 1, 0.15))

# CURRENT OUTPUTS
for index, name in enumerate(outputs):
    devices.append(mosfet("p", f"Mout_{name}", name, "pgate", "vdd", "vdd", 20, OUTPUT_LENGTH, nf=10,
                          note="50 uA, L = 1 um for output resistance and low flicker" if index == 0 else None))

# VOLTAGE LADDER
ladder = (["vdd"] + [f"lad{tap}" for tap in range(1, 5)] + ["vhi", "vcm", "vlo"]
          + [f"lad{tap}" for tap in range(5, 9)] + ["lad_bot"])
for unit in range(len(ladder) - 1):
    devices.append(resistor(f"Rlad{unit + 1}", ladder[unit], ladder[unit + 1], "vss", 1.41, R_LENGTH,
                            note="twelve equal units, vhi and vlo one unit either side of vcm" if unit == 0 else None))
devices.append(mosfet("n", "Mlad_sw", "lad_bot", "en", "vss", "vss", 16, 0.15, nf=8))
for node in ("vhi", "vcm", "vlo"):
    devices.append(mim_cap(f"Cdec_{node}", node, "vss", 30, 30,
                           note="decoupling, about 1.8 pF" if node == "vhi" else None))

write_schematic("bias", "tools/schematics/frontend/bias.py", ports, devices)

#!/usr/bin/env python3
from leaf import mim_cap, mosfet, resistor, std_cell, write_schematic

R_UNITS = 5
R_LENGTH = 26.0
C_SIDE = 11.0

ports = [("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "ref"), ("out", "ref_lost")]
devices = []

# INPUT
devices.append(std_cell("buf_1", "xbuf_ref", {"A": "ref", "X": "ref_high"}))
devices.append(std_cell("inv_1", "xinv_ref", {"A": "ref_high", "Y": "ref_low"}))
devices.append(std_cell("inv_1", "xen_n", {"A": "en", "Y": "en_n"}))
devices.append(mosfet("p", "Mtimer_en", "timer_top", "en_n", "vdd", "vdd", 1, 0.15))

# TWO TIMERS
# One timer is emptied while ref is high and the other while it is low, so a reference stuck at
# either level is caught without a narrow edge pulse.
for name, reset in (("a", "ref_high"), ("b", "ref_low")):
    node = f"timer_{name}"
    for unit in range(R_UNITS):
        upper = "timer_top" if unit == 0 else f"{node}_r{unit}"
        lower = node if unit == R_UNITS - 1 else f"{node}_r{unit + 1}"
        devices.append(resistor(f"R{node}{unit + 1}", upper, lower, "vss", 0.35, R_LENGTH,
                                note="five units, about 180 kohm in all" if unit == 0 and name == "a" else None))
    devices.append(mim_cap(f"C{node}", node, "vss", C_SIDE, C_SIDE,
                           note="about 0.25 pF, RC near 45 ns" if name == "a" else None))
    devices.append(mosfet("n", f"Mreset_{name}", node, reset, "vss", "vss", 1, 0.15,
                          note="empties the timer within a few hundred ps" if name == "a" else None))
    devices.append(mosfet("n", f"Mhold_{name}", node, "en_n", "vss", "vss", 0.42, 0.15))

# THRESHOLD
devices.append(std_cell("or2_1", "xlost", {"A": "timer_a", "B": "timer_b", "X": "lost_raw"},
                        note="trips near half supply"))
devices.append(std_cell("buf_2", "xout", {"A": "lost_raw", "X": "ref_lost"}))

write_schematic("refmon", "tools/schematics/frontend/refmon.py", ports, devices)

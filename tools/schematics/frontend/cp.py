#!/usr/bin/env python3
from leaf import mim_cap, mosfet, std_cell, write_schematic

TAIL_LENGTH = 1.0
TAIL_CASCODE_WIDTH = 40
TAIL_CASCODE_FINGERS = 20
TAIL_CASCODE_LENGTH = 0.5
SWITCH_WIDTH = 4
SWITCH_FINGERS = 2
TOP_WIDTH = 112
TOP_FINGERS = 56
TOP_LENGTH = 1.0
TOP_CASCODE_WIDTH = 112
TOP_CASCODE_FINGERS = 28
TOP_CASCODE_LENGTH = 0.5
REGULATOR_WIDTH = 16
REGULATOR_FINGERS = 4
REGULATOR_LENGTH = 0.5
TRIM_WIDTH = 4
TRIM_LENGTH = 1
TRIODE_WIDTH = 1.0
TRIODE_LENGTH = 1.0

ports = [("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "up"), ("in", "upb"), ("in", "dn"), ("in", "dnb"),
         ("in", "icp0"), ("in", "icp1"), ("in", "icp2"), ("in", "ib_cp"), ("in", "vcm"),
         ("io", "vctp"), ("io", "vctn")]
devices = []

# CODE GATING
for bit in range(3):
    devices.append(std_cell("and2_1", f"xcode{bit}", {"A": f"icp{bit}", "B": "en", "X": f"on{bit}"},
                            note="a code bit counts only while enabled" if bit == 0 else None))

# INPUT MIRROR
devices.append(mosfet("n", "Mdiode", "diode_d", "ib_cp", "diode_s", "vss", 8, TAIL_LENGTH, nf=4,
                      note="50 uA in, same unit as the tails"))
devices.append(mosfet("n", "Mdiode_casc", "ib_cp", "ncasc", "diode_d", "vss", 8, 0.5, nf=4,
                      note="gives the input the drain voltage of the tails at mid code"))
devices.append(mosfet("n", "Mdiode_sw", "diode_s", "en", "vss", "vss", 4, 0.15, nf=2,
                      note="matches the unit switches, opens the input when disabled"))

# STEERED TAILS
units = [("en", 8, 4, 4, 2), ("on0", 8, 4, 4, 2), ("on1", 16, 8, 8, 4), ("on2", 32, 16, 16, 8)]
for tail in ("up", "dn"):
    for index, (gate, width, fingers, switch_width, switch_fingers) in enumerate(units):
        current = 2 ** max(index - 1, 0) * 50 if index else 50
        devices.append(mosfet("n", f"Mtail_{tail}{index}", f"tail_{tail}_c", "ib_cp", f"tail_{tail}_s{index}", "vss",
                              width, TAIL_LENGTH, nf=fingers,
                              note=f"{current} uA unit, 2 um fingers, 0.2 V overdrive"))
        devices.append(mosfet("n", f"Mtail_{tail}_sw{index}", f"tail_{tail}_s{index}", gate, "vss", "vss",
                              switch_width, 0.15, nf=switch_fingers))

# TAIL CASCODES
for tail in ("up", "dn"):
    devices.append(mosfet("n", f"Mcasc_{tail}", f"tail_{tail}", "ncasc", f"tail_{tail}_c", "vss",
                          TAIL_CASCODE_WIDTH, TAIL_CASCODE_LENGTH, nf=TAIL_CASCODE_FINGERS,
                          note="keeps the tail current off the line voltage" if tail == "up" else None))

# STEERING SWITCHES
devices.append(mosfet("n", "Msw_up", "vctn", "up", "tail_up", "vss", SWITCH_WIDTH, 0.15, nf=SWITCH_FINGERS,
                      note="steering, small to cut the tail-node charge that vd moves"))
devices.append(mosfet("n", "Msw_upb", "vctp", "upb", "tail_up", "vss", SWITCH_WIDTH, 0.15, nf=SWITCH_FINGERS))
devices.append(mosfet("n", "Msw_dn", "vctp", "dn", "tail_dn", "vss", SWITCH_WIDTH, 0.15, nf=SWITCH_FINGERS))
devices.append(mosfet("n", "Msw_dnb", "vctn", "dnb", "tail_dn", "vss", SWITCH_WIDTH, 0.15, nf=SWITCH_FINGERS))

# REPLICA FOR THE TOP SOURCES
replica_units = [("en", 2, 1, 1, 1), ("on0", 2, 1, 1, 1), ("on1", 4, 2, 2, 1), ("on2", 8, 4, 4, 2)]
for index, (gate, width, fingers, switch_width, switch_fingers) in enumerate(replica_units):
    if width == 4:
        # The kit's bin for W = 4, nf = 2 at L = 1 has a negative Dsub, so two single fingers are used.
        for part in "ab":
            devices.append(mosfet("n", f"Mrep{index}{part}", "top_bias", "ib_cp", f"rep_s{index}", "vss",
                                  2, TAIL_LENGTH, nf=1))
    else:
        devices.append(mosfet("n", f"Mrep{index}", "top_bias", "ib_cp", f"rep_s{index}", "vss",
                              width, TAIL_LENGTH, nf=fingers,
                              note="quarter-scale copy of the tail" if index == 0 else None))
    devices.append(mosfet("n", f"Mrep_sw{index}", f"rep_s{index}", gate, "vss", "vss",
                          switch_width, 0.15, nf=switch_fingers))
devices.append(mosfet("p", "Mtop_diode", "top_bias", "top_bias", "vdd", "vdd", TOP_WIDTH * 2 / 7, TOP_LENGTH, nf=TOP_FINGERS * 2 // 7, lvt=True))
devices.append(mosfet("p", "Mtop_off", "top_bias", "en", "vdd", "vdd", 1, 0.15))
devices.append(mosfet("p", "Mtop_p", "top_p", "top_bias", "vdd", "vdd", TOP_WIDTH, TOP_LENGTH, nf=TOP_FINGERS, lvt=True,
                      note="7/8 of the tail current, the CMFB trims the rest. LVT for headroom"))
devices.append(mosfet("p", "Mtop_n", "top_n", "top_bias", "vdd", "vdd", TOP_WIDTH, TOP_LENGTH, nf=TOP_FINGERS, lvt=True))
devices.append(mosfet("p", "Mcasc_p", "vctp", "pcasc_p", "top_p", "vdd", TOP_CASCODE_WIDTH, TOP_CASCODE_LENGTH,
                      nf=TOP_CASCODE_FINGERS, lvt=True, note="cascode, a line leak would otherwise follow vd"))
devices.append(mosfet("p", "Mcasc_n", "vctn", "pcasc_n", "top_n", "vdd", TOP_CASCODE_WIDTH, TOP_CASCODE_LENGTH,
                      nf=TOP_CASCODE_FINGERS, lvt=True))

# COMMON-MODE TRIM
devices.append(mosfet("p", "Mtrim_p", "trim_p", "cmfb", "vdd", "vdd", TRIM_WIDTH, TRIM_LENGTH, lvt=True,
                      note="covers 1/8 of the current plus mismatch"))
devices.append(mosfet("p", "Mtrim_n", "trim_n", "cmfb", "vdd", "vdd", TRIM_WIDTH, TRIM_LENGTH, lvt=True))
# The CMFB output floats while disabled so that it restarts near its operating point.
devices.append(mosfet("p", "Mtrim_sw_p", "top_p", "en_n", "trim_p", "vdd", 2, 0.15))
devices.append(mosfet("p", "Mtrim_sw_n", "top_n", "en_n", "trim_n", "vdd", 2, 0.15))
devices.append(mosfet("n", "Men_n", "en_n", "en", "vss", "vss", 0.42, 0.15))
devices.append(mosfet("p", "Men_p", "en_n", "en", "vdd", "vdd", 0.84, 0.15))

# CMFB BIAS
devices.append(mosfet("n", "Mamp_bias", "amp_pbias", "ib_cp", "amp_bias_s", "vss", 2, TAIL_LENGTH,
                      note="12.5 uA a branch"))
devices.append(mosfet("n", "Mamp_bias_sw", "amp_bias_s", "en", "vss", "vss", 1, 0.15))
devices.append(mosfet("p", "Mamp_pdiode", "amp_pbias", "amp_pbias", "vdd", "vdd", 4, 1))
devices.append(mosfet("p", "Mamp_psrc", "amp_nbias", "amp_pbias", "vdd", "vdd", 4, 1))
devices.append(mosfet("n", "Mamp_ndiode", "amp_nbias", "amp_nbias", "amp_x", "vss", 4, 0.5))
devices.append(mosfet("n", "Mtri_b1", "amp_x", "vcm", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True,
                      note="triode, 0.1 V across"))
devices.append(mosfet("n", "Mtri_b2", "amp_x", "vcm", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True))

# REGULATED TOP CASCODES
# Each cascode gate is driven by a PMOS amplifier that holds top_p (top_n) one Vsg below vdd. The plain
# cascode let top_p follow the line by 1/20 of vd, and the top source and the trim device turned that into
# most of the idle leak.
for line in ("p", "n"):
    devices.append(mosfet("p", f"Mreg_{line}", f"pcasc_{line}", f"top_{line}", "vdd", "vdd", REGULATOR_WIDTH,
                          REGULATOR_LENGTH, nf=REGULATOR_FINGERS, lvt=True,
                          note="weak inversion, 0.43 V Vsg at tt" if line == "p" else None))
    devices.append(mosfet("n", f"Mreg_sink_{line}", f"pcasc_{line}", "ib_cp", "reg_s", "vss", 1, TAIL_LENGTH,
                          note="6 uA" if line == "p" else None))
devices.append(mosfet("n", "Mreg_sw", "reg_s", "en", "vss", "vss", 2, 0.15))

# TAIL CASCODE BIAS
devices.append(mosfet("p", "Mncasc_src", "ncasc", "amp_pbias", "vdd", "vdd", 4, 1))
devices.append(mosfet("n", "Mncasc_diode", "ncasc", "ncasc", "vss", "vss", 0.5, 1.0, note="about 1.07 V"))

# CMFB SENSE AND REFERENCE
devices.append(mosfet("p", "Msense_load", "sense_d", "sense_d", "vdd", "vdd", 4, 1))
devices.append(mosfet("n", "Msense", "sense_d", "amp_nbias", "sense_x", "vss", 4, 0.5))
devices.append(mosfet("n", "Mtri_p", "sense_x", "vctp", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True,
                      note="triode pair sums the two lines"))
devices.append(mosfet("n", "Mtri_n", "sense_x", "vctn", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True))
devices.append(mosfet("p", "Mref_load", "cmfb", "sense_d", "vdd", "vdd", 4, 1))
devices.append(mosfet("n", "Mref", "cmfb", "amp_nbias", "ref_x", "vss", 4, 0.5))
devices.append(mosfet("n", "Mtri_r1", "ref_x", "vcm", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True))
devices.append(mosfet("n", "Mtri_r2", "ref_x", "vcm", "vss", "vss", TRIODE_WIDTH, TRIODE_LENGTH, lvt=True))
for unit in range(2):
    devices.append(mim_cap(f"Ccomp{unit + 1}", "vdd", "cmfb", 31.6, 31.6,
                           note="sets the CMFB crossover well inside the R1 region" if unit == 0 else None))

write_schematic("cp", "tools/schematics/frontend/cp.py", ports, devices)

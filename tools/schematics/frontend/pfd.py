#!/usr/bin/env python3
from leaf import mosfet, std_cell, write_schematic

DELAY_STAGES = 4
GATE_N_WIDTH = 0.84
GATE_P_WIDTH = 0.84
LATCH_WIDTH = 0.42
LATCH_LENGTH = 0.3
INVERTER_N_WIDTH = 0.55
INVERTER_P_WIDTH = 1.6

ports = [("io", "vdd"), ("io", "vss"), ("in", "en"), ("in", "rst"), ("in", "ref"), ("in", "fb"),
         ("out", "up"), ("out", "upb"), ("out", "dn"), ("out", "dnb")]
devices = []

# INPUTS AND FLIP-FLOPS
devices.append(std_cell("buf_2", "xbufref", {"A": "ref", "X": "ref_clk"}, note="input buffer, same as fb side"))
devices.append(std_cell("buf_2", "xbuffb", {"A": "fb", "X": "fb_clk"}, note="input buffer, same as ref side"))
devices.append(std_cell("dfrtp_1", "xffup", {"CLK": "ref_clk", "D": "vdd", "RESET_B": "clear_n", "Q": "q_up"}))
devices.append(std_cell("dfrtp_1", "xffdn", {"CLK": "fb_clk", "D": "vdd", "RESET_B": "clear_n", "Q": "q_dn"}))

# RESET PATH
devices.append(std_cell("and2_1", "xand", {"A": "q_up", "B": "q_dn", "X": "both"}))
previous = "both"
for stage in range(DELAY_STAGES):
    following = "both_delayed" if stage == DELAY_STAGES - 1 else f"delay{stage + 1}"
    devices.append(std_cell("inv_1", f"xdelay{stage + 1}", {"A": previous, "Y": following},
                            note="reset delay stage" if stage == 0 else None))
    previous = following
devices.append(std_cell("inv_1", "xenb", {"A": "en", "Y": "en_n"}))
devices.append(std_cell("nor3_1", "xclear", {"A": "both_delayed", "B": "rst", "C": "en_n", "Y": "clear_n"}))

# COMPLEMENTARY OUTPUTS
for side, flop_output in (("up", "q_up"), ("dn", "q_dn")):
    q = f"{side}_q"
    devices.append(std_cell("buf_2", f"xbufq_{side}", {"A": flop_output, "X": q},
                            note="keeps the latch below off the flip-flop output"))
    devices.append(mosfet("n", f"Minvn_{side}", f"{side}_a", q, "vss", "vss", INVERTER_N_WIDTH, 0.15,
                          note="inverting branch, weak pull-down to match the gate"))
    devices.append(mosfet("p", f"Minvp_{side}", f"{side}_a", q, "vdd", "vdd", INVERTER_P_WIDTH, 0.15))
    devices.append(mosfet("n", f"Mtgn_{side}", q, "vdd", f"{side}_b", "vss", GATE_N_WIDTH, 0.15,
                          note="always-on gate, matches one inverter delay"))
    devices.append(mosfet("p", f"Mtgp_{side}", q, "vss", f"{side}_b", "vdd", GATE_P_WIDTH, 0.15))
    devices.append(mosfet("n", f"Mkan_{side}", f"{side}_b", f"{side}_a", "vss", "vss", LATCH_WIDTH, LATCH_LENGTH,
                          note="weak latch aligns the branches"))
    devices.append(mosfet("p", f"Mkap_{side}", f"{side}_b", f"{side}_a", "vdd", "vdd", LATCH_WIDTH, LATCH_LENGTH))
    devices.append(mosfet("n", f"Mkbn_{side}", f"{side}_a", f"{side}_b", "vss", "vss", LATCH_WIDTH, LATCH_LENGTH))
    devices.append(mosfet("p", f"Mkbp_{side}", f"{side}_a", f"{side}_b", "vdd", "vdd", LATCH_WIDTH, LATCH_LENGTH))
    devices.append(std_cell("inv_2", f"xout_{side}", {"A": f"{side}_a", "Y": side},
                            note="drives the pump switch gates"))
    devices.append(std_cell("inv_2", f"xoutb_{side}", {"A": f"{side}_b", "Y": f"{side}b"}))

write_schematic("pfd", "tools/schematics/frontend/pfd.py", ports, devices)

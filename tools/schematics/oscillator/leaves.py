#!/usr/bin/env python3
from sheet import Sheet, resistor_length


def enable_inverter(sheet):
    sheet.pmos("MINVP", "enb", "en", "vdd", 1, note="enable inverter")
    sheet.nmos("MINVN", "enb", "en", "vss", 0.5)


# VARBANK
def varbank():
    divider_end_ohms = 1500
    divider_middle_ohms = 1050
    bias_ohms = 10000
    pull_ohms = 20000
    varactor_width = 2
    varactor_length = 0.18
    varactor_fingers = 40
    blocking_side = 17
    unit_side = 7.25
    fixed_side = 25.8
    switch_width = 16

    sheet = Sheet("varbank")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "tp"), ("iopin", "tn"), ("ipin", "vctp"),
                      ("ipin", "vctn"), ("ipin", "vb1"), ("ipin", "vb2"), ("ipin", "band0"), ("ipin", "band1"),
                      ("ipin", "band2")]:
        sheet.port(kind, net)

    # SUB-PAIR DIVIDER
    end = round(resistor_length(divider_end_ohms, 1.41), 2)
    middle = round(resistor_length(divider_middle_ohms, 1.41), 2)
    sheet.resistor("RD1", "vb1", "vb1b", 1.41, end,
                   note="sub-pair offset, 1:1.4:1 from vb1 to vb2, sub-pairs 0.5 V apart in vd")
    sheet.resistor("RD2", "vb1b", "vm", 1.41, middle)
    sheet.resistor("RD3", "vm", "vb2b", 1.41, middle)
    sheet.resistor("RD4", "vb2b", "vb2", 1.41, end)

    # VARACTOR PAIRS
    bias_length = round(resistor_length(bias_ohms, 0.35), 2)
    for group, bias in [("A1", "vb1"), ("A2", "vb1b"), ("B1", "vb2"), ("B2", "vb2b")]:
        for side, tank in (("P", "tp"), ("N", "tn")):
            node = ("g" if group[0] == "A" else "w") + group.lower() + side.lower()
            first = side == "P"
            if group[0] == "A":
                sheet.varactor(f"CV{group}{side}", node, "vctp", varactor_width, varactor_length, varactor_fingers,
                               note=("wells on vctp. The format leaves out m because ngspice "
                                     "would apply VM a second time") if group == "A1" and first else None)
            else:
                sheet.varactor(f"CV{group}{side}", "vctn", node, varactor_width, varactor_length, varactor_fingers,
                               note="gates on vctn, wells through the blocking capacitor"
                               if group == "B1" and first else None)
            sheet.mim(f"CB{group}{side}", tank, node, blocking_side, blocking_side,
                      note="blocking cap, same ratio in both pairs" if group == "A1" and first else None)
            sheet.resistor(f"RB{group}{side}", node, bias, 0.35, bias_length,
                           note="bias feed, 10 k trades tank loss against settling"
                           if group == "A1" and first else None)

    # BAND BANK
    pull_length = round(resistor_length(pull_ohms, 0.35), 2)
    for bit in range(3):
        units = 2 ** bit
        first = bit == 0
        name = f"CS{bit}P" if units == 1 else f"CS{bit}P[{units - 1}:0]"
        sheet.mim(name, "tp", f"x{bit}p", unit_side, unit_side, note="bank unit, 105 fF" if first else None)
        name = f"CS{bit}N" if units == 1 else f"CS{bit}N[{units - 1}:0]"
        sheet.mim(name, "tn", f"x{bit}n", unit_side, unit_side)
        width = switch_width * units
        sheet.nmos(f"MSW{bit}", f"x{bit}p", f"sw{bit}", f"x{bit}n", width, nf=width // 2,
                   note="series switch, on while the band bit is low" if first else None)
        sheet.resistor(f"RP{bit}P", f"x{bit}p", f"band{bit}", 0.35, pull_length,
                       note="holds the switch nodes at the bit, so an open switch sits at vdd" if first else None)
        sheet.resistor(f"RP{bit}N", f"x{bit}n", f"band{bit}", 0.35, pull_length)
        sheet.pmos(f"MI{bit}P", f"sw{bit}", f"band{bit}", "vdd", 2, note="switch driver" if first else None)
        sheet.nmos(f"MI{bit}N", f"sw{bit}", f"band{bit}", "vss", 1)

    sheet.mim("CFP", "tp", "vss", fixed_side, fixed_side, note="fixed tank capacitance")
    sheet.mim("CFN", "tn", "vss", fixed_side, fixed_side)
    sheet.write()


# VARBIAS
def varbias():
    end_ohms = 1180
    middle_ohms = 6000

    sheet = Sheet("varbias")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "vcm"), ("opin", "vb1"),
                      ("opin", "vb2")]:
        sheet.port(kind, net)
    enable_inverter(sheet)

    sheet.pmos("MENP", "rt", "enb", "vdd", 40, nf=8, note="string off when disabled")
    sheet.nmos("MENN", "rb", "en", "vss", 20, nf=4)
    end = round(resistor_length(end_ohms, 1.41), 2)
    middle = round(resistor_length(middle_ohms, 1.41), 2)
    sheet.resistor("RT", "rt", "vb1", 1.41, end,
                   note="matched halves keep vb1 + vb2 at 2 vcm, about 0.7 k at each output")
    sheet.resistor("RM1", "vb1", "vcm", 1.41, middle)
    sheet.resistor("RM2", "vcm", "vb2", 1.41, middle)
    sheet.resistor("RB", "vb2", "rb", 1.41, end)
    sheet.write()


varbank()
varbias()

#!/usr/bin/env python3
from sheet import Sheet, resistor_length


def enable_inverter(sheet):
    sheet.pmos("MINVP", "enb", "en", "vdd", 1, note="enable inverter")
    sheet.nmos("MINVN", "enb", "en", "vss", 0.5)


# QVCO_CORE
def qvco_core():
    nmos_width = 60
    pmos_width = 90
    coupling_nmos_width = 30
    coupling_pmos_width = 45
    tail_width = 240
    diode_width = 5
    coupling_ohms = 800

    sheet = Sheet("qvco_core")
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("iopin", "ip"), ("iopin", "in"),
                      ("iopin", "qp"), ("iopin", "qn"), ("ipin", "ib_vco_i"), ("ipin", "ib_vco_q")]:
        sheet.port(kind, net)
    enable_inverter(sheet)

    cores = [("I", "ip", "in", "ti", "nbi", "ib_vco_i", ("qp", "qn")),
             ("Q", "qp", "qn", "tq", "nbq", "ib_vco_q", ("in", "ip"))]
    for tag, plus, minus, tail, diode, bias, (coupling_plus, coupling_minus) in cores:
        first = tag == "I"
        sheet.nmos("MN1" + tag, plus, minus, tail, nmos_width, nf=nmos_width // 5, model="nfet_01v8_lvt",
                   note="NMOS pair, lvt for headroom above the tail" if first else None)
        sheet.nmos("MN2" + tag, minus, plus, tail, nmos_width, nf=nmos_width // 5, model="nfet_01v8_lvt")
        sheet.pmos("MP1" + tag, plus, minus, "vdd", pmos_width, nf=pmos_width // 5,
                   note="PMOS pair, 1.5x the NMOS width" if first else None)
        sheet.pmos("MP2" + tag, minus, plus, "vdd", pmos_width, nf=pmos_width // 5)

        gate1, gate2 = f"g{tag.lower()}1", f"g{tag.lower()}2"
        length = round(resistor_length(coupling_ohms, 1.41), 2)
        note = ("I couples from Q directly and Q from I crossed. The lag of this resistor into the coupling "
                "gates lets only the mode with I leading Q grow") if first else None
        sheet.resistor("RC1" + tag, coupling_plus, gate1, 1.41, length, note=note)
        sheet.resistor("RC2" + tag, coupling_minus, gate2, 1.41, length)
        sheet.nmos("MNC1" + tag, plus, gate1, tail, coupling_nmos_width, nf=coupling_nmos_width // 5,
                   model="nfet_01v8_lvt", note="coupling devices, half the pair width" if first else None)
        sheet.nmos("MNC2" + tag, minus, gate2, tail, coupling_nmos_width, nf=coupling_nmos_width // 5,
                   model="nfet_01v8_lvt")
        sheet.pmos("MPC1" + tag, plus, gate1, "vdd", coupling_pmos_width, nf=coupling_pmos_width // 5)
        sheet.pmos("MPC2" + tag, minus, gate2, "vdd", coupling_pmos_width, nf=coupling_pmos_width // 5)

        sheet.nmos("MT" + tag, tail, diode, "vss", tail_width, length=0.5, nf=tail_width // 5,
                   note=f"tail, {tail_width // diode_width}x the diode" if first else None)
        sheet.nmos("MD" + tag, diode, diode, "vss", diode_width, length=0.5,
                   note="bias diode, 50 uA in" if first else None)
        sheet.nmos("MS" + tag, bias, "en", diode, 2, note="enable pass switch" if first else None)
        sheet.nmos("MK" + tag, diode, "enb", "vss", 1, note="tail off when disabled" if first else None)
    sheet.write()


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


# BUFFERS
def buffer(block, bias, load_ohms, load_width, pair_width, tail_width, load_note, tail_note):
    sheet = Sheet(block)
    for kind, net in [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "inp"), ("ipin", "inn"),
                      ("opin", "outp"), ("opin", "outn"), ("ipin", bias)]:
        sheet.port(kind, net)
    enable_inverter(sheet)

    # INPUT COUPLING AND GATE BIAS
    sheet.mim("CI1", "inp", "gp", 8, 8, note="AC coupled, so the tail sees more than the tank common mode")
    sheet.mim("CI2", "inn", "gn", 8, 8)
    feed_length = round(resistor_length(20000, 0.35), 2)
    sheet.resistor("RG1", "gp", "vbi", 0.35, feed_length, note="gate bias feed")
    sheet.resistor("RG2", "gn", "vbi", 0.35, feed_length)
    sheet.pmos("MEN", "rt", "enb", "vdd", 1, note="gate bias off when disabled")
    sheet.resistor("RBT", "rt", "vbi", 0.35, round(resistor_length(25000, 0.35), 2), note="gate bias near 1.3 V")
    sheet.resistor("RBB", "vbi", "vss", 0.35, round(resistor_length(65000, 0.35), 2))

    # PAIR, LOADS AND TAIL
    sheet.nmos("M1", "outn", "gp", "t", pair_width, nf=max(1, pair_width // 5), model="nfet_01v8_lvt",
               note="input pair")
    sheet.nmos("M2", "outp", "gn", "t", pair_width, nf=max(1, pair_width // 5), model="nfet_01v8_lvt")
    load_length = round(resistor_length(load_ohms, load_width), 2)
    sheet.resistor("R1", "vdd", "outn", load_width, load_length, note=load_note)
    sheet.resistor("R2", "vdd", "outp", load_width, load_length)
    sheet.nmos("MT", "t", "nb", "vss", tail_width, length=0.3, nf=max(1, tail_width // 5), note=tail_note)
    sheet.nmos("MD", "nb", "nb", "vss", 2, length=0.3, note="bias diode, 50 uA in")
    sheet.nmos("MS", bias, "en", "nb", 2, note="enable pass switch")
    sheet.nmos("MK", "nb", "enb", "vss", 1, note="tail off when disabled")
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


qvco_core()
varbank()
buffer("outbuf", "ib_buf", 200, 5.73, 20, 120, "200 ohm loads for 400 mVppd into 150 fF at ss", "tail 60x, 3 mA")
buffer("divbuf", "ib_div", 450, 2.85, 8, 44, "450 ohm loads, common mode near vdd - 0.25 V", "tail 22x, 1.1 mA")
varbias()

#!/usr/bin/env python3
from sheet import fet, flop, mim, resistor, write

NFET = "nfet_01v8"
NFET_LVT = "nfet_01v8_lvt"
PFET = "pfet_01v8"


# CML_DIV2
def cml_div2():
    clock_width = 8
    sense_width = 8
    hold_width = 8
    tail_width = 7
    load_length = 2.0

    clock_note = "clock pair, 8 um steers 350 uA with 0.5 Vppd"
    sense_note = "sense pair, 8 um for gain above 1 at 350 uA"
    hold_note = "hold pair, 8 um holds the full swing"
    load_note = "about 1.5k, 0.5 V swing at 350 uA"
    gate_note = "133 fF against about 15 fF of gate, keeps 0.9 of the swing"
    feed_note = "about 20k, high-pass near 60 MHz, far below 1.45 GHz"
    clock_bias_note = "clock bias at 0.71 vdd, 35 uA, keeps the clock pair out of triode"
    tail_note = "7x the diode, 350 uA a latch"
    inverter_note = "minimum inverter for en_b"

    devices = [
        # bias and enable
        fet(NFET_LVT, "M1", "ib_div", "ib_div", "vss", "vss", 1, 0.3, "bias diode, same L as the tails"),
        fet(NFET, "M2", "ib_div", "en", "tail_bias", "vss", 0.42, 0.15, "minimum switch, passes the diode voltage"),
        fet(NFET, "M3", "tail_bias", "en_b", "vss", "vss", 0.42, 0.15, "minimum pull-down, tails off with en low"),
        fet(NFET, "M4", "en_b", "en", "vss", "vss", 0.42, 0.15, inverter_note),
        fet(PFET, "M5", "en_b", "en", "vdd", "vdd", 0.42, 0.15, inverter_note),
        fet(NFET_LVT, "M6", "master_tail", "tail_bias", "vss", "vss", tail_width, 0.3, tail_note),
        fet(NFET_LVT, "M7", "slave_tail", "tail_bias", "vss", "vss", tail_width, 0.3, tail_note),

        # clock coupling and bias
        mim("C1", "clkp", "clock_gate_p", 8, 8, gate_note),
        mim("C2", "clkn", "clock_gate_n", 8, 8, gate_note),
        resistor("R1", "clock_bias", "clock_gate_p", 0.35, 20, feed_note),
        resistor("R2", "clock_bias", "clock_gate_n", 0.35, 20, feed_note),
        resistor("R3", "vdd", "clock_bias", 0.35, 16, clock_bias_note),
        resistor("R4", "clock_bias", "clock_bias_foot", 0.35, 40, clock_bias_note),
        fet(NFET, "M8", "clock_bias_foot", "en", "vss", "vss", 1, 0.15, "bias divider off with en low"),

        # master latch
        fet(NFET_LVT, "M9", "master_sense", "clock_gate_p", "master_tail", "vss", clock_width, 0.15, clock_note),
        fet(NFET_LVT, "M10", "master_hold", "clock_gate_n", "master_tail", "vss", clock_width, 0.15, clock_note),
        fet(NFET_LVT, "M11", "master_n", "outn", "master_sense", "vss", sense_width, 0.15, sense_note),
        fet(NFET_LVT, "M12", "master_p", "outp", "master_sense", "vss", sense_width, 0.15, sense_note),
        fet(NFET_LVT, "M13", "master_n", "master_p", "master_hold", "vss", hold_width, 0.15, hold_note),
        fet(NFET_LVT, "M14", "master_p", "master_n", "master_hold", "vss", hold_width, 0.15, hold_note),
        resistor("R5", "vdd", "master_p", 0.69, load_length, load_note),
        resistor("R6", "vdd", "master_n", 0.69, load_length, load_note),

        # slave latch
        fet(NFET_LVT, "M15", "slave_sense", "clock_gate_n", "slave_tail", "vss", clock_width, 0.15, clock_note),
        fet(NFET_LVT, "M16", "slave_hold", "clock_gate_p", "slave_tail", "vss", clock_width, 0.15, clock_note),
        fet(NFET_LVT, "M17", "outn", "master_p", "slave_sense", "vss", sense_width, 0.15, sense_note),
        fet(NFET_LVT, "M18", "outp", "master_n", "slave_sense", "vss", sense_width, 0.15, sense_note),
        fet(NFET_LVT, "M19", "outn", "outp", "slave_hold", "vss", hold_width, 0.15, hold_note),
        fet(NFET_LVT, "M20", "outp", "outn", "slave_hold", "vss", hold_width, 0.15, hold_note),
        resistor("R7", "vdd", "outp", 0.69, load_length, load_note),
        resistor("R8", "vdd", "outn", 0.69, load_length, load_note),
    ]
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "clkp"), ("ipin", "clkn"),
             ("opin", "outp"), ("opin", "outn"), ("iopin", "ib_div")]
    write("cml_div2", ports, devices)


# CML2CMOS
def cml2cmos():
    tail_width = 0.42
    tail_length = 0.6
    pair_width = 2
    load_width = 2
    inverter_nmos_width = 0.42
    inverter_pmos_width = 2

    pair_note = "2 um lvt, switches fully at 0.5 Vppd"
    load_note = "mirror load, as wide as the pair"
    inverter_note = "narrow n and wide p put the trip point mid-swing"
    driver_note = "drives the flip-flop clock"

    devices = [
        fet(NFET, "M1", "tail", "en", "vss", "vss", tail_width, tail_length,
            "long tail on en, sets current and duty cycle"),
        fet(NFET_LVT, "M2", "mirror", "inp", "tail", "vss", pair_width, 0.15, pair_note),
        fet(NFET_LVT, "M3", "amp", "inn", "tail", "vss", pair_width, 0.15, pair_note),
        fet(PFET, "M4", "mirror", "mirror", "vdd", "vdd", load_width, 0.15, load_note),
        fet(PFET, "M5", "amp", "mirror", "vdd", "vdd", load_width, 0.15, load_note),
        fet(NFET, "M6", "amp_b", "amp", "vss", "vss", inverter_nmos_width, 0.15, inverter_note),
        fet(PFET, "M7", "amp_b", "amp", "vdd", "vdd", inverter_pmos_width, 0.15, inverter_note),
        fet(NFET, "M8", "out", "amp_b", "vss", "vss", 0.65, 0.15, driver_note),
        fet(PFET, "M9", "out", "amp_b", "vdd", "vdd", 1.3, 0.15, driver_note),
    ]
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out")]
    write("cml2cmos", ports, devices)


# CMOS_DIV2
def cmos_div2():
    devices = [
        flop("x1", {"CLK": "clk", "D": "out_b", "RESET_B": "rst_n", "Q": "out", "Q_N": "out_b"},
             "toggle flop, Q_N back to D"),
    ]
    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "rst_n"), ("ipin", "clk"), ("opin", "out")]
    write("cmos_div2", ports, devices)


cml_div2()
cml2cmos()
cmos_div2()

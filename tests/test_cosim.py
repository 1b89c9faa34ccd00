import os
from pathlib import Path

import numpy as np
import pytest

from pirouette import cosim, ngspice

VDD = 1.8
PERIOD = 10e-9
FIRST_RISE = 5e-9
EN_RISE = 20e-9
WRITES = [(0x0, 0x05), (0x1, 0x06), (0x2, 0x01)]   # force_band and skip_trim, band 6, icp 1
WRITE_START = 505e-9
STOP = 5.7e-6

# BIAS_WAIT, HOLD_SETTLE, PUMP_LEAD and RELEASE_CYCLES of the RTL, after the reset synchroniser's two edges
EXPECTED = [("BIAS", 128), ("START", 160), ("PREPARE", 160), ("PUMP_ON", 100), ("RELEASE", 3), ("ACQUIRE", None)]
SYNC_EDGES = 2

# wake from a deposited STANDBY: the standby pin falls between reference edges, and WAKE lasts OSC_START
STANDBY_FALL = 102e-9
OSC_START = 6
POINT = 101                                        # +0.237 V, level 51
LEVEL_PINS = [f"level{bit}" for bit in range(7)]

SAVES = ["status3", "status2", "status1", "status0", "xctrl.input_unknown", "band0", "band1", "band2",
         "icp0", "icp1", "icp2", "hold0", "hold1", *LEVEL_PINS, "pfd_rst", "cp_en", "osc_en", "div_rst_n", "ref_in"]
PORTS = ("ref_in fb en standby ref_lost reg_addr0 reg_addr1 reg_addr2 reg_addr3 reg_wdata0 reg_wdata1 reg_wdata2 "
         "reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7 reg_we reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 "
         "reg_rdata4 reg_rdata5 reg_rdata6 reg_rdata7 band0 band1 band2 icp0 icp1 icp2 hold0 hold1 level0 level1 level2 "
         "level3 level4 level5 level6 pfd_rst cp_en osc_en div_en buf_en div_rst_n lock lol status0 status1 status2 "
         "status3")


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def levels(steps, edge=100e-12):
    points = [(0.0, VDD * steps[0][1])]
    for when, level in steps[1:]:
        points += [(when, points[-1][1]), (when + edge, VDD * level)]
    return pwl(points)


def register_bus():
    """The writes of WRITES on successive falling reference edges during BIAS."""
    bus = {f"reg_addr{bit}": [(0.0, 0)] for bit in range(4)}
    bus.update({f"reg_wdata{bit}": [(0.0, 0)] for bit in range(8)})
    bus["reg_we"] = [(0.0, 0)]
    for number, (address, data) in enumerate(WRITES + [(0, 0)]):
        when = WRITE_START + number * PERIOD
        for bit in range(4):
            bus[f"reg_addr{bit}"].append((when, address >> bit & 1))
        for bit in range(8):
            bus[f"reg_wdata{bit}"].append((when, data >> bit & 1))
        bus["reg_we"].append((when, int(number < len(WRITES))))
    return bus


def sequence_deck(controller, stop=STOP, reference_edge=100e-12, en=((0, 0), (EN_RISE, 1)), standby=((0, 0),)):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models and cells cannot be read")
    lines = [
        "controller sequence through d_cosim",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        f".param vdd={VDD}",
        f".include {controller}",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vref ref_source 0 pulse(0 {VDD} {FIRST_RISE} {reference_edge} {reference_edge} "
        f"{PERIOD / 2 - reference_edge} {PERIOD})",
        "rref ref_source ref_in 50",
        f"ven en 0 {levels(list(en))}",
        f"vstandby standby 0 {levels(list(standby))}",
        "vlost ref_lost 0 0",
        "vfb fb 0 0",
        *(f"v{name} {name} 0 {levels(points)}" for name, points in register_bus().items()),
        f"xctrl vdd vss {PORTS} qpll_ctrl",
        *(f"cload_{pin} {pin} 0 20f" for pin in ("band0", "band1", "band2", "icp0", "icp1", "icp2", "hold0", "hold1",
                                                  *LEVEL_PINS, "pfd_rst", "cp_en", "osc_en", "div_en", "buf_en",
                                                  "div_rst_n")),
        ".options method=trap",
        ".control",
        f"tran 100p {stop:.3e} 0 5n",
        "set wr_singlescale",
        "wrdata sequence.txt " + " ".join(f"v({node})" for node in SAVES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sequence(folder, controller=cosim.CONTROLLER, wrapper=cosim.WRAPPER, deposit=None, **options):
    cosim.compile_controller(folder, deposit, wrapper=wrapper)
    ngspice.run(sequence_deck(controller, **options), folder, "sequence")
    table = ngspice.read_table(Path(folder) / "sequence.txt")
    return table[:, 0], {node: table[:, column + 1] for column, node in enumerate(SAVES)}


def sequence_problems(time_s, waves):
    """What differs from the RTL's own sequence after en rises, as a list of sentences."""
    problems = []
    if np.max(waves["xctrl.input_unknown"]) > VDD / 2:
        problems.append("the wrapper saw an unknown input")
    codes, moving = cosim.state_codes(time_s, [waves[pin] for pin in cosim.STATUS_PINS], VDD)
    spans = cosim.state_spans(time_s, codes, moving, PERIOD)
    names = [span.state for span in spans]
    expected = [name for name, _ in EXPECTED]
    if names[:len(expected)] != expected:
        return problems + [f"states {names} against {expected}"]
    rises = FIRST_RISE + PERIOD * np.arange(int(time_s[-1] / PERIOD) + 1)
    bias_edges = int(np.sum((rises > EN_RISE) & (rises < spans[0].stop)))
    if bias_edges != SYNC_EDGES + EXPECTED[0][1]:
        problems.append(f"BIAS left after {bias_edges} reference edges from en, expected "
                        f"{SYNC_EDGES} + {EXPECTED[0][1]}")
    for span, (name, cycles) in zip(spans[1:], EXPECTED[1:]):
        if cycles is not None and span.cycles != cycles:
            problems.append(f"{name} lasted {span.cycles} cycles, expected {cycles}")

    def level(pin, when):
        return bool(np.interp(when, time_s, waves[pin]) > VDD / 2)

    def code(when):
        return sum(level(pin, when) << bit for bit, pin in enumerate(LEVEL_PINS))

    # the analog controls are decoded from the state one cycle late
    pump_on = (spans[3].start + spans[3].stop) / 2
    acquire = spans[5].start + 1.5 * PERIOD
    band = sum(level(f"band{bit}", pump_on) << bit for bit in range(3))
    icp = sum(level(f"icp{bit}", pump_on) << bit for bit in range(3))
    if (band, icp) != (WRITES[1][1], WRITES[2][1]):
        problems.append(f"band {band} and icp {icp} in PUMP_ON, expected {WRITES[1][1]} and {WRITES[2][1]}")
    held = [level(pin, pump_on) for pin in ("hold1", "hold0", "pfd_rst", "cp_en", "osc_en", "div_rst_n")]
    if held != [False, True, True, True, True, False]:
        problems.append(f"hold1, hold0, pfd_rst, cp_en, osc_en and div_rst_n read {held} in PUMP_ON")
    released = [level(pin, acquire) for pin in ("hold1", "hold0", "pfd_rst", "cp_en", "div_rst_n")]
    if released != [False, False, False, True, True]:
        problems.append(f"hold1, hold0, pfd_rst, cp_en and div_rst_n read {released} in ACQUIRE")
    if {code(pump_on), code(acquire)} != {64}:
        problems.append(f"level {code(pump_on)} in PUMP_ON and {code(acquire)} in ACQUIRE, expected 64")
    return problems


def wake_problems(time_s, waves, level_code):
    """What differs from the wake of a deposited STANDBY, as a list of sentences."""
    problems = []

    def high(pin, when):
        return bool(np.interp(when, time_s, waves[pin]) > VDD / 2)

    def code(when):
        return sum(high(pin, when) << bit for bit, pin in enumerate(LEVEL_PINS))

    def rises(pin):
        wave = waves[pin] > VDD / 2
        return time_s[1:][wave[1:] & ~wave[:-1]]

    def falls(pin):
        wave = waves[pin] > VDD / 2
        return time_s[1:][~wave[1:] & wave[:-1]]

    # the standby outputs from the first reference edge on
    asleep = 1e-9
    held = [high(pin, asleep) for pin in ("hold1", "hold0", "cp_en", "pfd_rst", "osc_en", "div_rst_n")]
    if held != [True, False, True, True, False, False] or code(asleep) != level_code:
        problems.append(f"hold1, hold0, cp_en, pfd_rst, osc_en, div_rst_n {held} and level {code(asleep)} at 1 ns, "
                        f"expected the standby hold at level {level_code}")

    # edges: standby falls before edge 0, osc_en rises at edge 3, the release at edge 3 + OSC_START
    edges = FIRST_RISE + PERIOD * np.arange(int(time_s[-1] / PERIOD) + 1)
    first = edges[edges > STANDBY_FALL][0]
    oscillator, release = rises("osc_en"), rises("div_rst_n")
    if len(oscillator) != 1 or not 0 < oscillator[0] - (first + 3 * PERIOD) < 1e-9:
        problems.append(f"osc_en rose at {oscillator * 1e9} ns, expected just after {(first + 3 * PERIOD) * 1e9:.1f} ns")
    expected = first + (3 + OSC_START) * PERIOD
    if len(release) != 1 or not 0 < release[0] - expected < 1e-9:
        problems.append(f"div_rst_n rose at {release * 1e9} ns, expected just after {expected * 1e9:.1f} ns")
        return problems
    opened = release[0] + 0.5e-9
    if high("hold1", opened) or high("hold0", opened) or code(opened) != 64 or not high("cp_en", opened):
        problems.append("hold not 00 at level 64 with the pump on at the release")
    in_wake = release[0] - 2e-9
    if not high("hold1", in_wake) or code(in_wake) != level_code or not high("cp_en", in_wake):
        problems.append("standby hold not kept through WAKE")
    detector = falls("pfd_rst")
    if len(detector) != 1 or not 0 < detector[0] - (expected + PERIOD / 2) < 1e-9:
        problems.append(f"pfd_rst fell at {detector * 1e9} ns, expected just after the falling reference edge at "
                        f"{(expected + PERIOD / 2) * 1e9:.1f} ns")
    return problems


# SEQUENCE IN NGSPICE

def test_sequence_from_en_matches_the_rtl(tmp_path):
    time_s, waves = run_sequence(tmp_path)
    assert sequence_problems(time_s, waves) == []


def test_wake_from_a_deposited_standby(tmp_path):
    deposit = cosim.Deposit("STANDBY", 0, 5, 3, point=POINT, above=True)
    time_s, waves = run_sequence(tmp_path, deposit=deposit, stop=0.5e-6, en=((0, 1),),
                                 standby=((0, 1), (STANDBY_FALL, 0)))
    assert deposit.level == 51
    assert wake_problems(time_s, waves, deposit.level) == []


def test_split_bridge_thresholds_are_caught(tmp_path):
    # A slow reference edge that spends about 1 ns between two thresholds clocks every flop twice.
    controller = tmp_path / "qpll_ctrl.spice"
    text = cosim.CONTROLLER.read_text()
    assert "in_low={vdd/2} in_high={vdd/2}" in text
    controller.write_text(text.replace("in_low={vdd/2} in_high={vdd/2}", "in_low={0.3*vdd} in_high={0.7*vdd}"))
    time_s, waves = run_sequence(tmp_path / "run", controller=controller, stop=1.6e-6, reference_edge=2.5e-9)
    problems = sequence_problems(time_s, waves)
    assert "the wrapper saw an unknown input" in problems
    assert any("BIAS left after" in problem or "states" in problem for problem in problems)


def test_missing_timescale_is_caught(tmp_path):
    wrapper = tmp_path / "qpll_ctrl_cosim.sv"
    text = cosim.WRAPPER.read_text()
    assert "`timescale" in text
    wrapper.write_text("\n".join(line for line in text.splitlines() if not line.startswith("`timescale")) + "\n")
    time_s, waves = run_sequence(tmp_path / "run", wrapper=wrapper, stop=1.6e-6)
    assert sequence_problems(time_s, waves) != []
    assert np.max(waves["hold0"]) < VDD / 2


# READING THE STATUS PINS

def synthetic_status(order, spans):
    """Status pin waves for (code, start, stop) spans, with the pins listed in the given bit order."""
    time_s = np.linspace(0.0, spans[-1][2], 20000, endpoint=False)
    codes = np.zeros_like(time_s, dtype=int)
    for code, start, stop in spans:
        codes[(time_s >= start) & (time_s < stop)] = code
    columns = [np.where(codes >> bit & 1, VDD, 0.0) for bit in order]
    return time_s, columns


def test_state_spans_count_cycles():
    spans = [(0, 0.0, 1.3e-6), (1, 1.3e-6, 2.9e-6), (8, 2.9e-6, 4.5e-6), (15, 4.5e-6, 5.5e-6)]
    time_s, columns = synthetic_status((3, 2, 1, 0), spans)
    codes, moving = cosim.state_codes(time_s, columns, VDD)
    found = cosim.state_spans(time_s, codes, moving, PERIOD)
    assert [span.state for span in found] == ["BIAS", "START", "PREPARE", "PUMP_ON"]
    assert [span.cycles for span in found[1:3]] == [160, 160]


def test_swapped_status_bits_change_the_states():
    spans = [(0, 0.0, 1.3e-6), (1, 1.3e-6, 2.9e-6), (8, 2.9e-6, 4.5e-6), (15, 4.5e-6, 5.5e-6)]
    time_s, columns = synthetic_status((0, 2, 1, 3), spans)
    codes, moving = cosim.state_codes(time_s, columns, VDD)
    found = cosim.state_spans(time_s, codes, moving, PERIOD)
    assert [span.state for span in found] != ["BIAS", "START", "PREPARE", "PUMP_ON"]


def test_passing_codes_between_states_are_dropped():
    spans = [(9, 0.0, 10e-9), (11, 10e-9, 10.05e-9), (10, 10.05e-9, 50e-9)]
    time_s, columns = synthetic_status((3, 2, 1, 0), spans)
    codes, moving = cosim.state_codes(time_s, columns, VDD)
    found = cosim.state_spans(time_s, codes, moving, PERIOD)
    assert [span.state for span in found] == ["RELEASE", "ACQUIRE"]


def test_status_that_never_settles_fails():
    time_s = np.linspace(0.0, 1e-6, 101)
    columns = [np.full_like(time_s, VDD / 2)] * 4
    codes, moving = cosim.state_codes(time_s, columns, VDD)
    with pytest.raises(cosim.CosimError):
        cosim.state_spans(time_s, codes, moving, PERIOD)


# COMPILING

def test_deposit_of_another_state_is_refused(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.compile_controller(tmp_path, cosim.Deposit("LOCKED", 0, 4, 3))


def test_deposit_out_of_range_is_refused(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.compile_controller(tmp_path, cosim.Deposit("STANDBY", 0, 8, 3))
    with pytest.raises(cosim.CosimError):
        cosim.compile_controller(tmp_path, cosim.Deposit("STANDBY", 0, 4, 3, point=256))
    with pytest.raises(cosim.CosimError):
        cosim.compile_controller(tmp_path, cosim.Deposit("STANDBY", 0, 4, 3, above=True))


def test_deposit_levels():
    assert cosim.Deposit("STANDBY", 0, 4, 3).level == 64
    assert cosim.Deposit("WAKE", 5, 4, 3, point=0).level == 0
    assert cosim.Deposit("STANDBY", 0, 4, 3, point=127).level == 64
    assert cosim.Deposit("STANDBY", 0, 4, 3, point=128).level == 64
    assert cosim.Deposit("STANDBY", 0, 4, 3, point=238).level == 119
    assert cosim.Deposit("STANDBY", 0, 4, 3, point=255).level == 127
    assert cosim.Deposit("PUMP_ON", 0, 4, 3, point=100).level == 64


def test_broken_wrapper_fails_to_compile(tmp_path):
    wrapper = tmp_path / "broken.sv"
    wrapper.write_text(cosim.WRAPPER.read_text().replace("endmodule", ""))
    with pytest.raises(cosim.CosimError):
        cosim.compile_controller(tmp_path / "out", wrapper=wrapper)

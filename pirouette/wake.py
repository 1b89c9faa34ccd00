"""Standby exit and wake of the IP on transistors, sequenced by the controller's RTL in d_cosim."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pirouette import cosim, measure, ngspice

PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
FIRST_RISE = 5e-9                       # reference rises at FIRST_RISE + k PERIOD in the standby run
STANDBY_FALL = FIRST_RISE + 2 * PERIOD + 3e-9
# The RTL enters WAKE on the third edge after standby falls (two synchroniser edges), leaves it
# after OSC_START, runs PUMP_LEAD cycles in PUMP_ON and opens the hold one edge after RELEASE.
HOLD_OPEN_EDGES = 3 + 16 + 100 + 1
STANDBY_STEP = 2e-9
STANDBY_TAIL = 320e-9                   # the common mode needs about 200 ns after the hold opens
SETTLED_CM = 0.1                        # V from vcm at the end of the standby run

# The whole-core run starts SPLIT_EDGES reference edges before RELEASE, SPLIT_AFTER after an
# edge, so the oscillator has 30 ns from its own start before the divider is released. Started with
# its cores enabled through the operating point, its amplitude settled within 10 % in 1.5 to 6 ns
# at tt, ss and both crossings.
SPLIT_EDGES = 3
SETTLED_BEFORE_RELEASE = 10e-9
SPLIT_AFTER = 3e-9
WHOLE_STEP = 6e-12
AFTER_RELEASE_CYCLES = 9                # reference cycles after the hold opens
KICK = (0.2e-9, 1.2e-9)                 # after osc_en has reached the cores
PULSES_SHOWN = 6

# The whole-core run starts from every node of these blocks and nets as the standby run left them.
# The pump's bias settles for most of the lead, and d_cosim holds cp_en low through the operating
# point, so a pump preset at its lines alone restarted from off and dragged the common mode 0.6 V.
PRESET_BLOCKS = {"xbias": "bias", "xcp": "cp", "xlf": "lf", "xvarbias": "varbias"}
PRESET_NETS = ("vctp", "vctn", "vcm", "vhi", "vlo", "vb1", "vb2", "ib_cp", "up", "upb", "dn", "dnb")
# d_cosim holds every output at zero through the operating point, which would start a run at hold 00
# with the detector live and every block off. The controller's output pins are therefore forced to
# the deposited state's levels there. With div_en low at the operating point, the divider's CML
# stages started from off at the release and gave no fb for 76 ns at sscold.
HELD_CONTROLS = {
    "STANDBY": {"cp_en": 0, "osc_en": 0, "div_en": 0, "buf_en": 0, "hold0": 1, "hold1": 0, "pfd_rst": 1,
                "div_rst_n": 0},
    "PUMP_ON": {"cp_en": 1, "osc_en": 1, "div_en": 1, "buf_en": 1, "hold0": 1, "hold1": 0, "pfd_rst": 1,
                "div_rst_n": 0},
}
CONTROL_PINS = ("osc_en", "cp_en", "hold0", "hold1", "pfd_rst", "div_rst_n")
REGISTER_INPUTS = ["reg_addr0", "reg_addr1", "reg_addr2", "reg_addr3", *(f"reg_wdata{bit}" for bit in range(8)),
                   "reg_we"]
OVERFLOW = "out of range for cosh"


class WakeError(RuntimeError):
    """The wake runs could not produce a figure."""


# DECK PARTS

def reference(vdd, first_rise):
    return [f"vref ref_source 0 pulse(0 {vdd:.4f} {first_rise - REFERENCE_EDGE / 2:.6e} {REFERENCE_EDGE:.3e} "
            f"{REFERENCE_EDGE:.3e} {PERIOD / 2 - REFERENCE_EDGE:.6e} {PERIOD:.3e})",
            "rref ref_source ref_in 50"]


def pin_driver(name, vdd, fall=None):
    """A control input of the IP through a kit buffer, high, or falling at fall."""
    level = f"{vdd:.4f}" if fall is None else \
        f"pwl(0 {vdd:.4f} {fall:.6e} {vdd:.4f} {fall + 100e-12:.6e} 0)"
    return [f"v{name} {name}_set 0 {level}", f"x{name} {name}_set vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def register_inputs():
    return ["vreg_low reg_low 0 0"] + [f"rreg_{pin} reg_low {pin} 1" for pin in REGISTER_INPUTS]


def controller_instance(fb):
    rdata = " ".join(f"reg_rdata{bit}" for bit in range(8))
    return [f"xctrl vdd vss ref_in {fb} en standby ref_lost {' '.join(REGISTER_INPUTS)}",
            f"+ {rdata} band0 band1 band2 icp0 icp1 icp2 hold0 hold1 pfd_rst cp_en osc_en div_en buf_en div_rst_n",
            "+ lock lol status0 status1 status2 status3 qpll_ctrl"]


def internal_nodes(netlist, name):
    """Nets of subcircuit name in netlist text that are not its ports."""
    lines = []
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, ports = True, set(fields[2:])
            continue
        if inside and fields[0].lower().startswith(".ends"):
            break
        if inside and fields[0].startswith("+") and lines:
            lines[-1] += fields[1:]
        elif inside and not fields[0].startswith(("*", ".")):
            lines.append(fields)
    if not inside:
        raise WakeError(f"subcircuit {name} is not in the netlist")
    nets = set()
    for fields in lines:
        kind = fields[0][0].lower()
        if kind == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            nets.update(plain[:-1])
        elif kind in "rcl":
            nets.update(fields[1:3])
        elif kind == "m":
            nets.update(fields[1:5])
    return sorted(net for net in nets - ports - {"0"} if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net))


def preset_nodes(netlist):
    text = Path(netlist).read_text(errors="replace")
    nodes = list(PRESET_NETS)
    for instance, name in PRESET_BLOCKS.items():
        nodes += [f"{instance}.{net}" for net in internal_nodes(text, name)]
    return nodes


def preset_line(values, prefix=""):
    return ".ic " + " ".join(f"v({prefix}{node})={value:.5f}" for node, value in values.items())


def held_controls(state, vdd, prefix=""):
    return preset_line({pin: vdd * level for pin, level in HELD_CONTROLS[state].items()}, prefix)


def status_saves(prefix=""):
    return [f"v({prefix}{pin})" for pin in cosim.STATUS_PINS]


# STANDBY RUN
# The pump, filter, bias, detector and both varactor ports, with the controller's RTL started in a
# deposited STANDBY. The oscillator, divider and buffers are left out, so there is no fb, and the
# bench holds the detector in reset past the release, where the RTL would let it go with nothing to
# compare. The reference reaches only the controller's pin: every edge that reached refmon and the
# detector's input buffers took about 35 time points, four fifths of the run, and refmon is left out
# with ref_lost held low. The run goes on after the hold opens until the common mode has settled,
# which presets the pump's gain run.

def standby_deck(front_end_lines, header_lines, vdd, nodes):
    stop = hold_open_estimate() + STANDBY_TAIL
    saves = ["v(vctp)-v(vctn)", "(v(vctp)+v(vctn))/2-v(vcm)", *(f"v({node})" for node in nodes),
             *status_saves(), *(f"v({pin})" for pin in CONTROL_PINS), "v(standby)", "v(ref_in)",
             "v(xctrl.input_unknown)"]
    lines = header_lines + [f".include {cosim.CONTROLLER}"] + front_end_lines + [
        *reference(vdd, FIRST_RISE),
        *pin_driver("standby", vdd, STANDBY_FALL),
        *register_inputs(),
        *controller_instance("fb_low"),
        "rref_lost reg_low ref_lost 1",
        "rfb_low reg_low fb_low 1",
        f"vpfd_hold pfd_hold 0 {vdd:.4f}",
        "xpfd vdd vss en pfd_hold fb_low fb_low up upb dn dnb pfd",
        *(f"cload_{pin} {pin} vss 10f" for pin in ("pfd_rst", "osc_en", "div_en", "buf_en", "div_rst_n")),
        held_controls("STANDBY", vdd),
        ".options method=trap noopiter",
        ".control",
        "set num_threads=1",
        f"tran {STANDBY_STEP:.3e} {stop:.6e} 0 {STANDBY_STEP:.3e}",
        "set wr_singlescale",
        "wrdata standby.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves, stop


def hold_open_estimate():
    first_after = FIRST_RISE + PERIOD * np.ceil((STANDBY_FALL - FIRST_RISE) / PERIOD)
    return float(first_after + (HOLD_OPEN_EDGES - 1) * PERIOD)


@dataclass
class Timeline:
    """Times in s from the standby run's start, or from the whole-core run's start where named so."""
    standby_fall: float
    states: list                 # (state, entered) read from the status pins
    osc_en_rise: float
    cp_en_rise: float
    hold_open: float
    divider_release: float
    detector_release: float

    def entered(self, state):
        times = [time for name, time in self.states if name == state]
        if not times:
            raise WakeError(f"the controller never entered {state}")
        return times[0]


@dataclass
class StandbyExit:
    vd: float                    # when the hold opens
    cm_at_open: float            # line common mode from vcm
    cm_worst: float              # largest common-mode excursion after the hold opens
    cm_end: float
    cm_settle: float             # from the hold opening until the common mode stays within 50 mV, s
    line_mean_end: float         # (vctp + vctn) / 2 at the end, V
    cmfb_end: float              # CMFB output at the end, V
    overflow_logged: bool
    timeline: Timeline = field(repr=False)
    split: dict = field(repr=False)   # node voltages where the whole-core run starts
    split_time: float = 0.0
    split_timer: int = 0

    def presets(self, lock_vd):
        high, low = self.line_mean_end + lock_vd / 2, self.line_mean_end - lock_vd / 2
        return {"vctp": high, "vctn": low, "xlf.zero_p": high, "xlf.zero_n": low, "xcp.cmfb": self.cmfb_end}


def overflow_lines(text):
    """Log lines of a cosh overflow, which ngspice logs during gmin stepping and recovers from."""
    return [index for index, line in enumerate(text.splitlines()) if OVERFLOW in line]


def simulate(folder, name, text, saves, stop, deposit, unknown, vdd, runs=None, record=None):
    """Compile the controller with its deposit, run the deck and read its table.

    A varactor overflow that ngspice logs during gmin stepping and recovers from is accepted, as
    long as the transient reaches its stop. Returns the time, the columns by name and whether an
    overflow was logged.
    """
    folder = Path(folder)
    cosim.compile_controller(folder, deposit)
    log = ngspice.run(text, folder, name, expected=overflow_lines)
    if record is not None:
        record(runs, name, log, True)
    table = ngspice.read_table(folder / f"{name}.txt")
    if table.shape[1] != len(saves) + 1 or table[-1, 0] < stop * 0.999:
        raise WakeError(f"the {name} run is incomplete")
    column = dict(zip(saves, table[:, 1:].T))
    if np.max(column[unknown]) > vdd / 2:
        raise WakeError(f"the controller saw an unknown input in the {name} run")
    return table[:, 0], column, bool(overflow_lines(log))


def largest_excursion(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WakeError("no samples after the hold opens")
    return float(values[np.argmax(np.abs(values))])


def first_crossing(time_s, values, level, edge, after=0.0):
    found = measure.crossings(time_s, values, level, edge)
    found = found[found > after]
    if found.size == 0:
        raise WakeError(f"no {edge} through {level:.3f} V after {after * 1e9:.1f} ns")
    return float(found[0])


def read_states(time_s, columns, vdd):
    """(state, entered) from the status pins. d_cosim holds them at zero (BIAS) until the first
    time step, which is dropped."""
    codes, moving = cosim.state_codes(time_s, columns, vdd)
    spans = cosim.state_spans(time_s, codes, moving, PERIOD)
    if len(spans) > 1 and spans[0].state == "BIAS" and spans[0].stop < 1e-9:
        spans = spans[1:]
    return [(span.state, span.start) for span in spans]


def standby_run(folder, front_end_lines, header_lines, netlist, vdd, band, icp, runs=None, record=None):
    nodes = preset_nodes(netlist)
    for node in ("xlf.zero_p", "xlf.zero_n", "xcp.cmfb"):
        if node not in nodes:
            raise WakeError(f"the standby run would not preset {node}")
    text, saves, stop = standby_deck(front_end_lines, header_lines, vdd, nodes)
    time_s, column, overflow = simulate(folder, "standby", text, saves, stop, cosim.Deposit("STANDBY", 0, band, icp),
                                        "v(xctrl.input_unknown)", vdd, runs, record)

    half = vdd / 2
    states = read_states(time_s, [column[name] for name in status_saves()], vdd)
    timeline = Timeline(
        standby_fall=first_crossing(time_s, column["v(standby)"], half, "fall"),
        states=states,
        osc_en_rise=first_crossing(time_s, column["v(osc_en)"], half, "rise"),
        cp_en_rise=first_crossing(time_s, column["v(cp_en)"], half, "rise"),
        hold_open=first_crossing(time_s, column["v(hold0)"], half, "fall", after=STANDBY_FALL),
        divider_release=first_crossing(time_s, column["v(div_rst_n)"], half, "rise"),
        detector_release=first_crossing(time_s, column["v(pfd_rst)"], half, "fall", after=STANDBY_FALL))
    expected = ["STANDBY", "WAKE", "PUMP_ON", "RELEASE", "ACQUIRE"]
    if [name for name, _ in states][:len(expected)] != expected:
        raise WakeError(f"the controller went through {[name for name, _ in states]}, expected {expected}")
    if stop - timeline.hold_open < STANDBY_TAIL * 0.9:
        raise WakeError(f"the hold opened at {timeline.hold_open * 1e9:.1f} ns, too late for the standby run's tail")

    # where the whole-core run starts: SPLIT_EDGES edges before RELEASE, SPLIT_AFTER after an edge
    pump_on_edge = FIRST_RISE + PERIOD * np.floor((timeline.entered("PUMP_ON") - FIRST_RISE) / PERIOD + 0.5)
    release_edge = FIRST_RISE + PERIOD * np.floor((timeline.entered("RELEASE") - FIRST_RISE) / PERIOD + 0.5)
    lead = int(round((release_edge - pump_on_edge) / PERIOD))
    split_time = float(release_edge - SPLIT_EDGES * PERIOD + SPLIT_AFTER)
    split_timer = lead - 1 - (lead - SPLIT_EDGES)
    split = {node: float(np.interp(split_time, time_s, column[f"v({node})"])) for node in nodes}

    opened = time_s >= timeline.hold_open + 1e-9
    cm = column["(v(vctp)+v(vctn))/2-v(vcm)"]
    outside = np.flatnonzero(opened & (np.abs(cm) > SETTLED_CM / 2))
    settle = time_s[min(outside[-1] + 1, len(time_s) - 1)] - timeline.hold_open if outside.size else 0.0
    vd, cm_open = (float(np.interp(timeline.hold_open + 1e-9, time_s, column[name]))
                   for name in ("v(vctp)-v(vctn)", "(v(vctp)+v(vctn))/2-v(vcm)"))
    return StandbyExit(vd=vd, cm_at_open=cm_open, cm_worst=largest_excursion(cm[opened]),
                       cm_end=float(cm[-1]), cm_settle=float(settle),
                       line_mean_end=float((column["v(vctp)"][-1] + column["v(vctn)"][-1]) / 2),
                       cmfb_end=float(column["v(xcp.cmfb)"][-1]), overflow_logged=overflow, timeline=timeline,
                       split=split, split_time=split_time, split_timer=split_timer)


# WHOLE-CORE RUN
# The IP's top level from the standby run's node voltages SPLIT_EDGES edges ahead of RELEASE,
# with the RTL deposited in PUMP_ON at the same timer. The oscillator starts from a kick at this
# run's own start, which stands for the noise that starts it on silicon.

TANK = "xtop.xcore.xqvco"


def top_pins():
    return ["ref_in en standby", *REGISTER_INPUTS, *(f"reg_rdata{bit}" for bit in range(8)),
            "out_ip out_in out_qp out_qn lock lol status0 status1 status2 status3"]


def whole_deck(header_lines, level_lines, vdd, standby):
    first_rise = PERIOD - SPLIT_AFTER
    hold_open = first_rise + SPLIT_EDGES * PERIOD      # the edge after RELEASE
    stop = hold_open + AFTER_RELEASE_CYCLES * PERIOD
    burst = f"4m*{{}}(2*pi*3.2e9*time)*(time>{KICK[0]:.3e})*(time<{KICK[1]:.3e})"
    core = "xtop.xcore."
    saves = [f"v({core}vctp)-v({core}vctn)", f"(v({core}vctp)+v({core}vctn))/2-v({core}vcm)",
             f"v({TANK}.ip)-v({TANK}.in)", f"v({core}up)", f"v({core}dn)", f"v({core}xpfd.ref_clk)",
             f"v({core}xpfd.fb_clk)", "v(xtop.fb)", *status_saves(),
             *(f"v(xtop.{pin})" for pin in CONTROL_PINS), "v(xtop.xctrl.input_unknown)"]
    lines = header_lines + level_lines + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *reference(vdd, first_rise),
        *pin_driver("en", vdd),
        "vstandby_low standby_set 0 0",
        "xstandby standby_set vss vss vdd vdd standby sky130_fd_sc_hd__buf_2",
        *register_inputs(),
        f"xtop vdd vss {' '.join(top_pins())} qpll",
        *(f"cload_{pin} out_{pin} 0 150f" for pin in ("ip", "in", "qp", "qn")),
        f"bkick_i {TANK}.in {TANK}.ip i={burst.format('cos')}",
        f"bkick_q {TANK}.qn {TANK}.qp i={burst.format('sin')}",
        preset_line(standby.split, core),
        held_controls("PUMP_ON", vdd, "xtop."),
        ".options method=trap noopiter",
        ".control",
        "set num_threads=1",
        f"tran {WHOLE_STEP:.3e} {stop:.6e} 0 {WHOLE_STEP:.3e}",
        "set wr_singlescale",
        "wrdata wake.txt " + " ".join(saves),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves, stop


@dataclass
class Pulse:
    start: float                 # s from the whole-core run's start, the first of the pair to rise
    up: float                    # width of UP, s
    dn: float                    # width of DN, s

    @property
    def net(self):
        return self.up - self.dn


@dataclass
class Wake:
    oscillator_running: float    # whole-core run: every cycle's amplitude within 10 % of its value before the release
    hold_open: float             # whole-core run
    divider_release: float
    detector_release: float
    first_fb: float              # at the IP's fb net
    first_fb_cycles: float       # oscillator cycles from the divider release to the first fb rise
    pulses: list
    vd_at_open: float
    cm_at_open: float
    vd_end: float
    cm_worst: float
    cm_end: float
    states: list
    overflow_logged: bool
    split_time: float            # in the standby run


def detector_pulses(time_s, up, dn, level, after):
    """UP and DN pulses after the release, paired where they overlap through the detector's reset."""
    found = {}
    for kind, wave in (("up", up), ("dn", dn)):
        rises = measure.crossings(time_s, wave, level, "rise")
        falls = measure.crossings(time_s, wave, level, "fall")
        found[kind] = [(float(rise), float(falls[falls > rise][0])) for rise in rises[rises > after]
                       if np.any(falls > rise)]
    pulses = []
    for rise, fall in found["up"]:
        partner = [(start, stop) for start, stop in found["dn"] if start < fall and stop > rise]
        dn = partner[0][1] - partner[0][0] if partner else 0.0
        pulses.append(Pulse(min(rise, partner[0][0]) if partner else rise, fall - rise, dn))
    for rise, fall in found["dn"]:
        if not any(start < fall and stop > rise for start, stop in found["up"]):
            pulses.append(Pulse(rise, 0.0, fall - rise))
    return sorted(pulses, key=lambda pulse: pulse.start)


def settled_amplitude(time_s, tank, crossings, before, tolerance=0.1):
    """Start of the first cycle from which every cycle's peak up to before stays within tolerance
    of the peak in the last 10 ns before it."""
    edges = crossings[crossings < before]
    if edges.size < 20:
        raise WakeError(f"the oscillator did not start in the whole-core run ({edges.size} cycles)")
    peaks = np.array([np.max(np.abs(tank[(time_s >= start) & (time_s < stop)]))
                      for start, stop in zip(edges[:-1], edges[1:])])
    final = float(np.median(peaks[edges[1:] > before - 10e-9]))
    if final < 0.1:
        raise WakeError(f"the oscillator's amplitude is {final:.3f} V before the release")
    outside = np.flatnonzero(np.abs(peaks / final - 1) > tolerance)
    return float(edges[outside[-1] + 1]) if outside.size else float(edges[0])


def whole_run(folder, header_lines, level_lines, vdd, band, icp, standby, runs=None, record=None):
    text, saves, stop = whole_deck(header_lines, level_lines, vdd, standby)
    time_s, column, overflow = simulate(folder, "wake", text, saves, stop,
                                        cosim.Deposit("PUMP_ON", standby.split_timer, band, icp),
                                        "v(xtop.xctrl.input_unknown)", vdd, runs, record)
    half = vdd / 2
    core = "xtop.xcore."
    hold_open = first_crossing(time_s, column["v(xtop.hold0)"], half, "fall", after=2e-9)
    divider_release = first_crossing(time_s, column["v(xtop.div_rst_n)"], half, "rise", after=2e-9)
    detector_release = first_crossing(time_s, column["v(xtop.pfd_rst)"], half, "fall", after=2e-9)
    first_fb = first_crossing(time_s, column["v(xtop.fb)"], half, "rise", after=divider_release)

    tank = column[f"v({TANK}.ip)-v({TANK}.in)"]
    crossings = measure.crossings(time_s, tank, 0.0, "rise")
    oscillator_running = settled_amplitude(time_s, tank, crossings, divider_release)
    if oscillator_running > divider_release - SETTLED_BEFORE_RELEASE:
        raise WakeError(f"the oscillator settled {(divider_release - oscillator_running) * 1e9:.1f} ns before the "
                        f"divider release, less than {SETTLED_BEFORE_RELEASE * 1e9:.0f} ns")
    cycles = crossings[(crossings > divider_release) & (crossings < first_fb)].size

    pulses = detector_pulses(time_s, column[f"v({core}up)"], column[f"v({core}dn)"], half, detector_release)
    vd, cm = column[f"v({core}vctp)-v({core}vctn)"], column[f"(v({core}vctp)+v({core}vctn))/2-v({core}vcm)"]
    opened = time_s >= hold_open
    return Wake(oscillator_running=oscillator_running, hold_open=hold_open, divider_release=divider_release,
                detector_release=detector_release, first_fb=first_fb, first_fb_cycles=cycles,
                pulses=pulses[:PULSES_SHOWN], vd_at_open=float(np.interp(hold_open + 1e-9, time_s, vd)),
                cm_at_open=float(np.interp(hold_open + 1e-9, time_s, cm)), vd_end=float(vd[-1]),
                cm_worst=largest_excursion(cm[opened]), cm_end=float(cm[-1]),
                states=read_states(time_s, [column[name] for name in status_saves()], vdd),
                overflow_logged=overflow, split_time=standby.split_time)


# STANDBY POWER
# The whole top level held in STANDBY with the reference running: bias, refmon, the detector in
# reset, the varactor biases and the held lines, with the oscillator, divider, buffers and pump off.
# The RTL's own logic draws nothing in d_cosim, so the figure holds the core and the controller's
# output buffers.

POWER_START = 20e-9
POWER_STOP = 60e-9


def standby_power_deck(header_lines, level_lines, vdd):
    lines = header_lines + level_lines + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *reference(vdd, FIRST_RISE),
        *pin_driver("en", vdd),
        *pin_driver("standby", vdd),
        *register_inputs(),
        f"xtop vdd vss {' '.join(top_pins())} qpll",
        *(f"cload_{pin} out_{pin} 0 150f" for pin in ("ip", "in", "qp", "qn")),
        held_controls("STANDBY", vdd, "xtop."),
        ".options method=trap noopiter",
        ".control",
        "set num_threads=1",
        f"tran 20p {POWER_STOP:.3e} 0 1n",
        "let supply_power = -v(vdd)*i(vsupply)",
        f"meas tran standby_power_w avg supply_power from={POWER_START:.3e} to={POWER_STOP:.3e}",
        "let state_bits = v(status3)*8+v(status2)*4+v(status1)*2+v(status0)",
        f"meas tran state_level avg state_bits from={POWER_START:.3e} to={POWER_STOP:.3e}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def standby_power(folder, header_lines, level_lines, vdd, band, icp, runs=None, record=None):
    """Supply power of the top level in STANDBY, W."""
    folder = Path(folder)
    cosim.compile_controller(folder, cosim.Deposit("STANDBY", 0, band, icp))
    log = ngspice.run(standby_power_deck(header_lines, level_lines, vdd), folder, "standby_power",
                      expected=overflow_lines)
    if record is not None:
        record(runs, "standby_power", log, True)
    values = {}
    for name in ("standby_power_w", "state_level"):
        found = [line for line in log.splitlines() if line.strip().startswith(name)]
        if not found:
            raise WakeError(f"the standby power run printed no {name}")
        values[name] = float(found[-1].split("=")[1].split()[0])
    if abs(values["state_level"] - cosim.STATES["STANDBY"] * vdd) > 0.05 * vdd:
        raise WakeError(f"the status pins read {values['state_level'] / vdd:.2f} in the standby power run, "
                        f"not STANDBY")
    return values["standby_power_w"]


# TIMELINE

def timeline_lines(standby, wake):
    """The wake's events against the controller's state, in ns from standby falling."""
    origin = standby.timeline.standby_fall
    offset = wake.split_time - origin

    def state_at(time, states):
        current = states[0][0]
        for name, entered in states:
            if entered <= time:
                current = name
        return current

    events = [("standby falls", standby.timeline.standby_fall - origin, "STANDBY"),
              *((f"{name} entered", entered - origin, name) for name, entered in standby.timeline.states[1:]
                if entered < wake.split_time),
              ("osc_en rises, oscillator enabled", standby.timeline.osc_en_rise - origin,
               state_at(standby.timeline.osc_en_rise, standby.timeline.states)),
              ("cp_en rises, pump on into the held lines", standby.timeline.cp_en_rise - origin,
               state_at(standby.timeline.cp_en_rise, standby.timeline.states)),
              ("whole-core run starts, oscillator kicked", offset, state_at(wake.split_time, standby.timeline.states)),
              ("oscillator running, amplitude settled within 10 %", offset + wake.oscillator_running,
               state_at(wake.oscillator_running, wake.states)),
              *((f"{name} entered", offset + entered, name) for name, entered in wake.states[1:]),
              ("hold opens, divider released", offset + wake.hold_open, state_at(wake.hold_open, wake.states)),
              (f"first fb rise, {wake.first_fb_cycles} oscillator cycles after the divider release",
               offset + wake.first_fb, state_at(wake.first_fb, wake.states)),
              ("detector released", offset + wake.detector_release, state_at(wake.detector_release, wake.states)),
              *((f"detector pulse, up {pulse.up * 1e12:.0f} ps, dn {pulse.dn * 1e12:.0f} ps, "
                 f"net {pulse.net * 1e12:+.0f} ps", offset + pulse.start, state_at(pulse.start, wake.states))
                for pulse in wake.pulses)]
    events.sort(key=lambda event: event[1])
    return [f"{time * 1e9:9.2f} ns  {state:8s} {name}" for name, time, state in events]

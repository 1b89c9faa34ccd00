"""Standby exit and wake of the IP on transistors, sequenced by the controller's RTL in d_cosim."""

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from pirouette import cosim, measure, ngspice

PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
FIRST_RISE = 5e-9                       # reference rises at FIRST_RISE + k PERIOD in both runs
STANDBY_TIME = 2e-6                     # the standby run, from the lock point to the held level
STANDBY_STEP = 2e-9
SETTLED_CM = 0.05                       # V from vcm, the lines' common mode through standby and the wake

# The whole-core run starts in WAKE, deposited WAKE_TIMER cycles before the release with the
# oscillator's cores enabled through the operating point, so the oscillator runs from a kick at the
# run's start for two reference cycles before the divider is released on the run's third edge. On
# silicon that release comes on the tenth edge after standby falls: two synchroniser edges, the
# state change, the decode and OSC_START = 6 cycles of WAKE, with the pin falling half a cycle
# before the first of them.
WAKE_TIMER = 1
RELEASE_EDGES = 3
STANDBY_TO_RELEASE = 9.5 * 10e-9
SETTLED_BEFORE_RELEASE = 10e-9
WHOLE_STEP = 6e-12
AFTER_RELEASE_CYCLES = 5                # reference cycles after the divider release
KICK = (0.2e-9, 1.2e-9)
PULSES_SHOWN = 6

# The whole-core run starts from every node of these blocks and nets as the standby run left them.
PRESET_BLOCKS = {"xbias": "bias", "xcp": "cp", "xlf": "lf", "xvarbias": "varbias"}
PRESET_NETS = ("vctp", "vctn", "vcm", "vhi", "vlo", "vb1", "vb2", "ib_cp", "up", "upb", "dn", "dnb")
LEVEL_PINS = tuple(f"level{bit}" for bit in range(7))
CONTROL_PINS = ("osc_en", "cp_en", "hold0", "hold1", "pfd_rst", "div_rst_n")
REGISTER_INPUTS = ["reg_addr0", "reg_addr1", "reg_addr2", "reg_addr3", *(f"reg_wdata{bit}" for bit in range(8)),
                   "reg_we"]
OVERFLOW = "out of range for cosh"


def standby_controls(deposit):
    """Controller outputs in a deposited STANDBY or WAKE with valid codes: the pump on, the detector
    and divider in reset, the lines held at the lock point, and the oscillator, divider and buffers
    off in STANDBY and on in WAKE.

    d_cosim holds every output at zero through the operating point, which would start a run at
    hold 00 with the detector live and every block off, so these levels are forced there.
    """
    level = deposit.level
    hold = (0, 1) if deposit.above else (1, 1)
    awake = int(deposit.state == "WAKE")
    controls = {"cp_en": 1, "osc_en": awake, "div_en": awake, "buf_en": awake, "hold0": hold[0], "hold1": hold[1],
                "pfd_rst": 1, "div_rst_n": 0}
    controls.update({pin: level >> bit & 1 for bit, pin in enumerate(LEVEL_PINS)})
    return controls


class WakeError(RuntimeError):
    """The wake runs could not produce a figure."""


# DECK PARTS

def reference(vdd, first_rise):
    return [f"vref ref_source 0 pulse(0 {vdd:.4f} {first_rise - REFERENCE_EDGE / 2:.6e} {REFERENCE_EDGE:.3e} "
            f"{REFERENCE_EDGE:.3e} {PERIOD / 2 - REFERENCE_EDGE:.6e} {PERIOD:.3e})",
            "rref ref_source ref_in 50"]


def pin_driver(name, vdd, high=True):
    """A control input of the IP through a kit buffer."""
    return [f"v{name} {name}_set 0 {vdd if high else 0.0:.4f}",
            f"x{name} {name}_set vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def register_inputs():
    return ["vreg_low reg_low 0 0"] + [f"rreg_{pin} reg_low {pin} 1" for pin in REGISTER_INPUTS]


def controller_instance(fb):
    rdata = " ".join(f"reg_rdata{bit}" for bit in range(8))
    return [f"xctrl vdd vss ref_in {fb} en standby ref_lost {' '.join(REGISTER_INPUTS)}",
            f"+ {rdata} band0 band1 band2 icp0 icp1 icp2 hold0 hold1 {' '.join(LEVEL_PINS)}",
            "+ pfd_rst cp_en osc_en div_en buf_en div_rst_n lock lol status0 status1 status2 status3 qpll_ctrl"]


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


def held_controls(deposit, vdd, prefix=""):
    return preset_line({pin: vdd * level for pin, level in standby_controls(deposit).items()}, prefix)


def status_saves(prefix=""):
    return [f"v({prefix}{pin})" for pin in cosim.STATUS_PINS]


# STANDBY RUN
# The pump, filter, bias, detector and both varactor ports, with the controller's RTL deposited in
# STANDBY with the chosen band's codes and lock point. The lines start at the lock point, as they
# leave lock, and settle to the held level through the hold switches while the pump runs with the
# detector in reset. The oscillator, divider and buffers are left out, so there is no fb. The
# reference reaches only the controller's pin, and refmon is left out with ref_lost held low. The
# run's last state presets the whole-core run and the pump's gain run.

def standby_deck(front_end_lines, header_lines, vdd, nodes, deposit, lock_vd, stop=STANDBY_TIME):
    saves = ["v(vctp)-v(vctn)", "(v(vctp)+v(vctn))/2-v(vcm)", "v(vhi)-v(vlo)", *(f"v({node})" for node in nodes),
             *status_saves(), *(f"v({pin})" for pin in CONTROL_PINS), "v(xctrl.input_unknown)"]
    half = vdd / 2
    lines = header_lines + [f".include {cosim.CONTROLLER}"] + front_end_lines + [
        *reference(vdd, FIRST_RISE),
        *pin_driver("standby", vdd),
        *register_inputs(),
        *controller_instance("fb_low"),
        "rref_lost reg_low ref_lost 1",
        "rfb_low reg_low fb_low 1",
        "xpfd vdd vss en pfd_rst fb_low fb_low up upb dn dnb pfd",
        *(f"cload_{pin} {pin} vss 10f" for pin in ("osc_en", "div_en", "buf_en", "div_rst_n")),
        held_controls(deposit, vdd),
        preset_line({"vctp": half + lock_vd / 2, "vctn": half - lock_vd / 2, "xlf.zero_p": half + lock_vd / 2,
                     "xlf.zero_n": half - lock_vd / 2}),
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


def held_presets(line_mean, cmfb, lock_vd):
    """Lines and C1 nodes at the lock point about the held common mode, and the CMFB output."""
    high, low = line_mean + lock_vd / 2, line_mean - lock_vd / 2
    return {"vctp": high, "vctn": low, "xlf.zero_p": high, "xlf.zero_n": low, "xcp.cmfb": cmfb}


@dataclass
class Standby:
    vd_start: float              # at the run's first point, the lock point it leaves
    vd_end: float                # held vd at the end
    target_end: float            # vhi - vlo at the end, the bias cell's held difference at the level
    level: int
    above: bool
    cm_worst: float              # largest excursion of the lines' common mode from vcm
    cm_end: float
    line_mean_end: float         # (vctp + vctn) / 2 at the end, V
    cmfb_end: float              # CMFB output at the end, V
    settle: float                # s until vd stays within 2 mV of its end value
    states: list
    overflow_logged: bool
    split: dict = field(repr=False)   # node voltages where the whole-core run starts

    def presets(self, lock_vd):
        return held_presets(self.line_mean_end, self.cmfb_end, lock_vd)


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


def standby_run(folder, front_end_lines, header_lines, netlist, vdd, deposit, lock_vd, runs=None, record=None,
                stop=STANDBY_TIME):
    nodes = preset_nodes(netlist)
    for node in ("xlf.zero_p", "xlf.zero_n", "xcp.cmfb"):
        if node not in nodes:
            raise WakeError(f"the standby run would not preset {node}")
    text, saves, stop = standby_deck(front_end_lines, header_lines, vdd, nodes, deposit, lock_vd, stop)
    time_s, column, overflow = simulate(folder, "standby", text, saves, stop, deposit, "v(xctrl.input_unknown)",
                                        vdd, runs, record)
    states = read_states(time_s, [column[name] for name in status_saves()], vdd)
    if [name for name, _ in states] != ["STANDBY"]:
        raise WakeError(f"the controller went through {[name for name, _ in states]} in the standby run")
    for pin, level in standby_controls(deposit).items():
        if pin in CONTROL_PINS and abs(column[f"v({pin})"][-1] - level * vdd) > 0.1 * vdd:
            raise WakeError(f"{pin} ends at {column[f'v({pin})'][-1]:.2f} V in the standby run, not {level}")

    vd = column["v(vctp)-v(vctn)"]
    cm = column["(v(vctp)+v(vctn))/2-v(vcm)"]
    outside = np.flatnonzero(np.abs(vd - vd[-1]) > 2e-3)
    settle = float(time_s[min(outside[-1] + 1, len(time_s) - 1)]) if outside.size else 0.0
    return Standby(vd_start=float(vd[0]), vd_end=float(vd[-1]), target_end=float(column["v(vhi)-v(vlo)"][-1]),
                   level=deposit.level, above=bool(deposit.above), cm_worst=largest_excursion(cm),
                   cm_end=float(cm[-1]), line_mean_end=float((column["v(vctp)"][-1] + column["v(vctn)"][-1]) / 2),
                   cmfb_end=float(column["v(xcp.cmfb)"][-1]), settle=settle, states=states,
                   overflow_logged=overflow, split={node: float(column[f"v({node})"][-1]) for node in nodes})


# WHOLE-CORE RUN
# The IP's top level from the standby run's last node voltages, with the RTL deposited in WAKE and
# the standby pin low. The oscillator starts from a kick at the run's start, which stands for the
# noise that starts it on silicon, and the run goes on past the release.

TANK = "xtop.xcore.xqvco"


def top_pins():
    return ["ref_in en standby", *REGISTER_INPUTS, *(f"reg_rdata{bit}" for bit in range(8)),
            "out_ip out_in out_qp out_qn lock lol status0 status1 status2 status3"]


def wake_deposit(deposit):
    return replace(deposit, state="WAKE", timer=WAKE_TIMER)


def whole_deck(header_lines, level_lines, vdd, standby, deposit):
    stop = FIRST_RISE + (RELEASE_EDGES - 1 + AFTER_RELEASE_CYCLES) * PERIOD
    burst = f"4m*{{}}(2*pi*3.2e9*time)*(time>{KICK[0]:.3e})*(time<{KICK[1]:.3e})"
    core = "xtop.xcore."
    saves = [f"v({core}vctp)-v({core}vctn)", f"(v({core}vctp)+v({core}vctn))/2-v({core}vcm)",
             f"v({TANK}.ip)-v({TANK}.in)", f"v({core}up)", f"v({core}dn)", f"v({core}xpfd.ref_clk)",
             f"v({core}xpfd.fb_clk)", "v(xtop.fb)", *status_saves(),
             *(f"v(xtop.{pin})" for pin in CONTROL_PINS), "v(xtop.xctrl.input_unknown)"]
    lines = header_lines + level_lines + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *reference(vdd, FIRST_RISE),
        *pin_driver("en", vdd),
        *pin_driver("standby", vdd, high=False),
        *register_inputs(),
        f"xtop vdd vss {' '.join(top_pins())} qpll",
        *(f"cload_{pin} out_{pin} 0 150f" for pin in ("ip", "in", "qp", "qn")),
        f"bkick_i {TANK}.in {TANK}.ip i={burst.format('cos')}",
        f"bkick_q {TANK}.qn {TANK}.qp i={burst.format('sin')}",
        preset_line(standby.split, core),
        held_controls(wake_deposit(deposit), vdd, "xtop."),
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
    # times in s from the whole-core run's start, where osc_en is already high
    oscillator_running: float    # every cycle's amplitude within 10 % of its value before the release
    hold_open: float
    divider_release: float
    detector_release: float
    first_fb: float              # at the IP's fb net
    first_fb_cycles: float       # oscillator cycles from the divider release to the first fb rise
    first_reference: float       # the reference rise at the detector that pairs with the first fb rise
    residue: float               # first fb rise less that reference rise, at the detector's clocks, s
    release_edges: int           # reference edges of the run up to the release edge
    pulses: list
    vd_at_open: float
    cm_at_open: float
    vd_end: float
    cm_worst: float
    cm_end: float
    states: list
    overflow_logged: bool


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


def whole_run(folder, header_lines, level_lines, vdd, deposit, standby, runs=None, record=None):
    text, saves, stop = whole_deck(header_lines, level_lines, vdd, standby, deposit)
    time_s, column, overflow = simulate(folder, "wake", text, saves, stop, wake_deposit(deposit),
                                        "v(xtop.xctrl.input_unknown)", vdd, runs, record)
    half = vdd / 2
    core = "xtop.xcore."
    if np.min(column["v(xtop.osc_en)"][time_s > 1e-9]) < half:
        raise WakeError("osc_en fell in the whole-core run")
    divider_release = first_crossing(time_s, column["v(xtop.div_rst_n)"], half, "rise", after=1e-9)
    hold_open = first_crossing(time_s, column["v(xtop.hold1)"], half, "fall", after=1e-9)
    detector_release = first_crossing(time_s, column["v(xtop.pfd_rst)"], half, "fall", after=divider_release)
    if stop - divider_release < (AFTER_RELEASE_CYCLES - 0.5) * PERIOD or divider_release > stop:
        raise WakeError(f"the divider was released at {divider_release * 1e9:.1f} ns, too late for "
                        f"{AFTER_RELEASE_CYCLES} cycles after it in the whole-core run")
    first_fb = first_crossing(time_s, column["v(xtop.fb)"], half, "rise", after=divider_release)
    release_edges = int(round(STANDBY_TO_RELEASE / PERIOD + 0.5))

    # the first comparison, at the detector's own flip-flop clocks
    fb_clock = first_crossing(time_s, column[f"v({core}xpfd.fb_clk)"], half, "rise", after=divider_release)
    reference_clocks = measure.crossings(time_s, column[f"v({core}xpfd.ref_clk)"], half, "rise")
    reference_clocks = reference_clocks[reference_clocks > detector_release]
    if reference_clocks.size == 0:
        raise WakeError("no reference edge reached the detector after its release")
    first_reference = float(reference_clocks[np.argmin(np.abs(reference_clocks - fb_clock))])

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
    return Wake(oscillator_running=oscillator_running, hold_open=hold_open,
                divider_release=divider_release, detector_release=detector_release, first_fb=first_fb,
                first_fb_cycles=cycles, first_reference=first_reference, residue=fb_clock - first_reference,
                release_edges=release_edges, pulses=pulses[:PULSES_SHOWN],
                vd_at_open=float(np.interp(hold_open + 1e-9, time_s, vd)),
                cm_at_open=float(np.interp(hold_open + 1e-9, time_s, cm)), vd_end=float(vd[-1]),
                cm_worst=largest_excursion(cm), cm_end=float(cm[-1]),
                states=read_states(time_s, [column[name] for name in status_saves()], vdd),
                overflow_logged=overflow)


# STANDBY POWER
# The whole top level held in STANDBY with the reference running: bias, refmon, the pump with the
# detector in reset, the varactor biases and the lines held at the lock point, with the oscillator,
# divider and buffers off.
# The RTL's own logic draws nothing in d_cosim, so the figure holds the core and the controller's
# output buffers.

POWER_START = 20e-9
POWER_STOP = 60e-9


def standby_power_deck(header_lines, level_lines, vdd, deposit):
    lines = header_lines + level_lines + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *reference(vdd, FIRST_RISE),
        *pin_driver("en", vdd),
        *pin_driver("standby", vdd),
        *register_inputs(),
        f"xtop vdd vss {' '.join(top_pins())} qpll",
        *(f"cload_{pin} out_{pin} 0 150f" for pin in ("ip", "in", "qp", "qn")),
        held_controls(deposit, vdd, "xtop."),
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


def standby_power(folder, header_lines, level_lines, vdd, deposit, runs=None, record=None):
    """Supply power of the top level in STANDBY, W."""
    folder = Path(folder)
    cosim.compile_controller(folder, deposit)
    log = ngspice.run(standby_power_deck(header_lines, level_lines, vdd, deposit), folder, "standby_power",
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

def timeline_lines(wake):
    """The wake's events against the controller's state, in ns from standby falling, placed
    STANDBY_TO_RELEASE before the run's release edge."""
    origin = FIRST_RISE + (RELEASE_EDGES - 1) * PERIOD - STANDBY_TO_RELEASE

    def state_at(time):
        current = wake.states[0][0]
        for name, entered in wake.states:
            if entered <= time:
                current = name
        return current

    events = [("standby falls", origin, "STANDBY"),
              *((f"{name} entered", entered, name) for name, entered in wake.states[1:]),
              ("whole-core run starts in WAKE, oscillator kicked", 0.0, state_at(0.0)),
              ("oscillator running, amplitude settled within 10 %", wake.oscillator_running,
               state_at(wake.oscillator_running)),
              ("divider released", wake.divider_release, state_at(wake.divider_release)),
              ("hold opens", wake.hold_open, state_at(wake.hold_open)),
              ("detector released", wake.detector_release, state_at(wake.detector_release)),
              (f"first fb rise, {wake.first_fb_cycles} oscillator cycles after the divider release, "
               f"{wake.residue * 1e12:+.0f} ps from its reference at the detector", wake.first_fb,
               state_at(wake.first_fb)),
              *((f"detector pulse, up {pulse.up * 1e12:.0f} ps, dn {pulse.dn * 1e12:.0f} ps, "
                 f"net {pulse.net * 1e12:+.0f} ps", pulse.start, state_at(pulse.start)) for pulse in wake.pulses)]
    events.sort(key=lambda event: event[1])
    return [f"{(time - origin) * 1e9:9.2f} ns  {state:8s} {name}" for name, time, state in events]


def release_cycles(wake):
    """Reference periods from standby falling to the release edge, rounded up."""
    return wake.release_edges

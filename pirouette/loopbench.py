"""Closed loop at one corner: calibration, a settling run and ten reference cycles on transistors."""

import argparse
import csv
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirouette import measure, model, ngspice, vcobench

ROOT = Path(__file__).resolve().parent.parent

TARGET_HZ = 3.2e9
RATIO = 32
REFERENCE_PERIOD = 10e-9
REFERENCE_EDGE = 100e-12
PHASE_STEP = 1e-9
HOLD_CYCLES = 20
LOCK_TOLERANCE = 20e-12
OUTPUT_LOAD = 150e-15

TRIM_VD = 0.3                 # the controller's trim points, vd = +/-0.3 V
LOCK_RANGE = 0.56             # calibration fails beyond this lock point

TRANSISTOR_STEP = 6e-12       # 52 steps a cycle at 3.2 GHz
# Larger steps leave the detector and pump pulses too coarse: at 50 and 100 ps the hold error
# moved by up to 5 ps from the 20 ps run.
SETTLING_STEP = 20e-12
START_TIME = 40e-9            # oscillator start and first divider edges
FREE_GRID = 5e-9              # reference edges while the detector is held, up to START_TIME
STEP_OFFSET = 2.75 * REFERENCE_PERIOD    # phase step after the anchor
SETTLE_BUDGET = 1.4e-6        # the tail after the step still moved 0.35 ps a cycle at ss after 1.1 us
CHECK_CYCLES = 10
CHECK_LEAD = 300e-12          # reference ahead of fb in the transistor run
ANCHOR_TOLERANCE = 10e-12     # predicted against simulated fb edge at the release
CORRECTION_CYCLES = 3

# The phase error is read at the detector's flip-flop clocks, behind the two matched input
# paths, so that the reference and divider edge shapes do not enter it.
REFERENCE_CLOCK = "v(xcore.xpfd.ref_clk)"
FEEDBACK_CLOCK = "v(xcore.xpfd.fb_clk)"
FEEDBACK_PIN = "v(xcore.fb)"

# Nodes preset from the operating point at the lock point. The pump's CMFB output slews at
# about 1 V/us, so a run that presets only the lines spends its first microsecond on common mode.
PRESET_NODES = ("xcore.vctp", "xcore.vctn", "xcore.xlf.zero_p", "xcore.xlf.zero_n", "xcore.xcp.cmfb")


class CalibrationError(RuntimeError):
    """The controller's calibration would fail at this corner."""


@dataclass
class Corner:
    folder: Path
    header: Path
    netlist: Path
    name: str
    vdd: float


@dataclass
class Calibration:
    band: int
    icp: int
    vd: float                 # lock point
    kvco: float               # chord gain over +/-0.3 V, Hz/V
    coefficients: tuple       # f = c0 + c1 vd + c2 vd^2 in the chosen band


def progress(message):
    print(f"loopbench: {message}".replace("=", ":"), file=sys.stderr, flush=True)


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"loopbench: {', '.join(missing)} not set; run it through signoff")
    return Corner(folder=Path(os.environ["SIGNOFF_DIR"]), header=Path(os.environ["SIGNOFF_HEADER"]),
                  netlist=Path(os.environ["SIGNOFF_NETLIST"]), name=os.environ["SIGNOFF_CORNER"],
                  vdd=float(os.environ["SIGNOFF_VDD"]))


# CALIBRATION
# The band whose chord lock point is nearest vd = 0, then the controller's pump trim on the counts
# that its quadratic through vd = -0.3, 0 and +0.3 V gives.

def trim(frequencies):
    """Band, lock point and chord gain from each band's frequencies at vd = -0.3 and +0.3 V."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 2 or frequencies.shape[1] != 2 or not np.all(np.isfinite(frequencies)):
        raise CalibrationError(f"trim needs a finite pair of frequencies for each band, got shape {frequencies.shape}")
    gains = (frequencies[:, 1] - frequencies[:, 0]) / (2 * TRIM_VD)
    if np.any(gains <= 0):
        raise CalibrationError(f"band {int(np.argmin(gains))} does not rise with vd between the trim points")
    lock_points = -TRIM_VD + (TARGET_HZ - frequencies[:, 0]) / gains
    band = int(np.argmin(np.abs(lock_points)))
    if abs(lock_points[band]) > LOCK_RANGE:
        raise CalibrationError(f"calibration fails, the best band's lock point is {lock_points[band]:+.3f} V")
    return band, float(lock_points[band]), float(gains[band])


def pump_code(fit, lock_vd):
    """The code that the controller trims to at this lock point, from its three counts."""
    counts = model.held_counts(fit, TRIM_VD, TARGET_HZ - fit.frequency(lock_vd), model.LoopParameters.typical())
    try:
        code = model.trim_from_counts(*counts, model.TRIM_TARGET)[1]
    except ValueError as error:
        raise CalibrationError(f"calibration fails, {error}") from None
    if code is None:
        raise CalibrationError(f"calibration fails, the trim counts {counts} ask for a pump code outside 0 to 7")
    return code


def calibrate(corner):
    # blocksbench imports this module, so it is imported here
    from pirouette import blocksbench

    # the points that the controller's search and trim count, as in the blocks bench
    points = blocksbench.TuningPoints(corner.folder / "calibration")
    band = blocksbench.controller_band(points)
    for (searched, vd), frequency in sorted(points.frequencies.items()):
        progress(f"calibration band {searched}: {frequency / 1e9:.4f} GHz at vd {vd:+.1f} V")
    low, centre, high = points.measure([(band, -TRIM_VD), (band, 0.0), (band, TRIM_VD)])
    _, lock_point, kvco = trim([[low, high]])

    # quadratic through the trim points and the centre, for the settling run's oscillator
    points = np.array([-TRIM_VD, 0.0, TRIM_VD])
    c2, c1, c0 = np.polyfit(points, [low, centre, high], 2)
    roots = np.roots([c2, c1, c0 - TARGET_HZ])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SystemExit("loopbench: the fitted tuning curve never reaches the target")
    vd = float(roots[np.argmin(np.abs(roots - lock_point))])
    code = pump_code(model.BandFit(centre=c0, slope=c1, curvature=c2), vd)
    progress(f"calibration chose band {band}, pump code {code}, lock point {vd:+.4f} V")
    return Calibration(band=band, icp=code, vd=vd, kvco=kvco, coefficients=(c0, c1, c2))


# DECK PARTS

# varbank pins but vss, and their nodes with the tank sides at vcm
BANK_PINS = ("vdd", "tp", "tn", "vctp", "vctn", "vb1", "vb2", "band0", "band1", "band2")
BANK_NODES = ("vdd", "vcm", "vcm", "vctp", "vctn", "vb1", "vb2", "band0", "band1", "band2")


def bank_pair(vss, copy=True):
    """Both varactor ports on BANK_NODES, with the Q bank's pin currents copied from the I bank.

    xbank_i sits behind a zero-volt sense source on every pin but vss, and one F source a pin
    draws the same current again from the same node into vss, which carries the Q bank's load
    exactly while both banks share every node and mismatch is off. A deck with mismatch on, or
    one that runs .noise, where the copy's noise would follow the I bank's, takes copy=False and
    both instances.
    """
    if not copy:
        return [f"xbank_{port} {BANK_NODES[0]} {vss} {' '.join(BANK_NODES[1:])} varbank" for port in ("i", "q")]
    lines = [f"vbank_i_{pin} {node} bank_i_{pin} 0" for pin, node in zip(BANK_PINS, BANK_NODES)]
    inner = [f"bank_i_{pin}" for pin in BANK_PINS]
    lines.append(f"xbank_i {inner[0]} {vss} {' '.join(inner[1:])} varbank")
    lines += [f"fbank_q_{pin} {node} {vss} vbank_i_{pin} 1" for pin, node in zip(BANK_PINS, BANK_NODES)]
    return lines


def code_drivers(levels, vdd):
    """Static register levels through kit buffers, standing for the controller's outputs."""
    lines = []
    for name, value in levels.items():
        lines.append(f"vset_{name} set_{name} 0 {vdd if value else 0.0:.4f}")
        lines.append(f"xreg_{name} set_{name} vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def reference_source(rises, vdd):
    """PWL reference with 100 ps edges, driven through 50 ohm."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, vdd),
                   (fall - REFERENCE_EDGE / 2, vdd), (fall + REFERENCE_EDGE / 2, 0.0)]
    # Written in full, because a reference corner rounded to six digits fell 5e-18 s from the
    # detector release at ff, and ngspice could not step between the two breakpoints.
    body = " ".join(f"{t:.12e} {v:.4f}" for t, v in points)
    return [f"vref ref_source 0 pwl({body})", "rref ref_source ref_in 50"]


def reference_rises(anchor, stop, shifts):
    """Rising edges on the grid of anchor up to stop; shifts is a list of (from_time, delay)."""
    first = int(np.ceil((2e-9 - anchor) / REFERENCE_PERIOD - 1e-9))
    last = int(np.floor((stop - anchor) / REFERENCE_PERIOD + 1e-9))
    rises = anchor + REFERENCE_PERIOD * np.arange(first, last + 1)
    for start, delay in shifts:
        rises = np.where(rises >= start, rises + delay, rises)
    return rises


def start_kick():
    """A 1 ns current burst into both tanks with I leading Q.

    ngspice's devices are silent and the operating point is balanced, so the oscillator needs
    this bench stimulus in place of the noise that starts it on silicon.
    """
    tank = "xcore.xqvco"
    burst = "4m*{}(2*pi*3.2e9*time)*(time<1n)"
    return [f"bkick_i {tank}.in {tank}.ip i={burst.format('cos')}",
            f"bkick_q {tank}.qn {tank}.qp i={burst.format('sin')}"]


def preset_line(presets):
    return ".ic " + " ".join(f"v({node})={presets[node]:.5f}" for node in PRESET_NODES)


def deck(corner, calibration, rises, pfd_release, settling, analysis, presets=None, extra=(), options="",
         copy_bank=True):
    levels = {"en": 1, "div_rst_n": 1, "hold0": 0, "hold1": 0}
    levels.update({f"band{bit}": calibration.band >> bit & 1 for bit in range(3)})
    levels.update({f"icp{bit}": calibration.icp >> bit & 1 for bit in range(3)})
    vdd = corner.vdd
    if settling:
        c0, c1, c2 = calibration.coefficients
        levels_above = ["spice/divider.spice", "spice/settling_core.spice"]
        core = (f"xcore vdd vss en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1 div_rst_n"
                f" ref_lost settling_core f0={c0:.6e} k1={c1:.6e} k2={c2:.6e}")
        loads = []
        ports = [".subckt varactor_ports vdd vss vcm vctp vctn vb1 vb2 band0 band1 band2",
                 *bank_pair("vss", copy_bank), ".ends varactor_ports"]
    else:
        levels_above = ["spice/coil.spice", "spice/qvco.spice", "spice/divider.spice", "spice/core.spice"]
        core = ("xcore vdd vss en en en en en ref_in pfd_rst band0 band1 band2 icp0 icp1 icp2 hold0 hold1"
                " vss vss vss vss vss vss vdd div_rst_n fb_out out_ip out_in out_qp out_qn ref_lost qpll_core")
        loads = [*start_kick()] + [f"cload_{pin} out_{pin} 0 {OUTPUT_LOAD}" for pin in ("ip", "in", "qp", "qn")]
        ports = []
    lines = [
        "closed loop at one corner",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *(f".include {ROOT / level}" for level in levels_above),
        *ports,
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *code_drivers(levels, vdd),
        # detector held idle until the oscillator and divider run
        f"vset_pfd_rst set_pfd_rst 0 pwl(0 {vdd:.4f} {pfd_release:.12e} {vdd:.4f} {pfd_release + 50e-12:.12e} 0)",
        "xreg_pfd_rst set_pfd_rst vss vss vdd vdd pfd_rst sky130_fd_sc_hd__buf_2",
        *reference_source(rises, vdd),
        core,
        *loads,
        *extra,
        *([preset_line(presets)] if presets else []),
        # direct Newton steps at the operating point overflow the varactor model's cosh, so gmin
        # stepping starts at once
        f".options method=trap noopiter {options}".rstrip(),
        ".control",
        "set num_threads=1",
        *analysis,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transient(step, stop, saves):
    return [f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", "set wr_singlescale", f"wrdata waves.txt {' '.join(saves)}"]


def simulate(corner, name, text, columns):
    folder = corner.folder / name
    log = ngspice.run(text, folder, name)
    points, seconds = run_cost(log, name)
    table = ngspice.read_table(folder / "waves.txt")
    if table.shape[1] != columns + 1:
        raise SystemExit(f"loopbench: {name} wrote {table.shape[1]} columns, expected {columns + 1}")
    return increasing(table), points, seconds


# RELEASE IN THE SAME RUN
# The transistor run starts with the detector held and pauses on the first fb rise after
# START_TIME. The anchor is the next fb edge, one measured period later, so the reference and the
# detector's reset are rewritten while the run is still ahead of the release, and the start-up of
# the whole core is simulated once. The settling run keeps its free run: any change to its time
# steps before the release moves its hold error by about 1 ps, the scatter of the error itself.

def free_rises():
    return reference_rises(FREE_GRID, START_TIME - REFERENCE_PERIOD / 2, [])


def release_offsets(stop, lead=0.0, step_offset=None):
    """Reference rises from the anchor on, as offsets from it, up to stop after it."""
    rises = REFERENCE_PERIOD * np.arange(int(np.floor(stop / REFERENCE_PERIOD + 1e-9)) + 1) - lead
    if step_offset is not None:
        rises = np.where(rises >= step_offset, rises + PHASE_STEP, rises)
    return rises


def reference_points(rises, vdd):
    """Reference PWL after the release as (offset from the anchor, volts), from t = 0."""
    points = [(None, 0.0)]
    for rise in rises:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - REFERENCE_EDGE / 2, 0.0), (rise + REFERENCE_EDGE / 2, vdd),
                   (fall - REFERENCE_EDGE / 2, vdd), (fall + REFERENCE_EDGE / 2, 0.0)]
    return points


def anchored_pwl(name, points):
    """Control lines that build a PWL vector from (offset from the anchor, value) points.

    compose takes only a few hundred values and ngspice cannot assign a range, so every value
    is set on its own line. A point without offset stands at t = 0.
    """
    lines = [f"let {name} = vector({2 * len(points)})"]
    for index, (offset, value) in enumerate(points):
        time = "0" if offset is None else f"anchor + {offset:.9e}"
        lines += [f"let {name}[{2 * index}] = {time}", f"let {name}[{2 * index + 1}] = {value:.4f}"]
    return lines


def split_transient(step, finish, rises, vdd, saves):
    """Control lines of one run: free part, release timed from fb, and the stop at anchor + finish."""
    level = f"{vdd / 2:.4f}"
    release = -REFERENCE_PERIOD / 2
    upper = START_TIME + 2 * REFERENCE_PERIOD + finish + 1e-9
    return [
        # pause on the first fb rise after START_TIME
        f"stop when time > {START_TIME:.6e}",
        f"tran {step:.3e} {upper:.6e} 0 {step:.3e}",
        "delete all",
        f"stop when {FEEDBACK_PIN} < {level}",
        "resume",
        "delete all",
        f"stop when {FEEDBACK_PIN} > {level}",
        "resume",
        "delete all",

        # anchor one fb period ahead
        f"meas tran fb_edge when {FEEDBACK_PIN}={level} rise=last",
        f"let before = fb_edge - {1.5 * REFERENCE_PERIOD:.6e}",
        f"meas tran fb_before when {FEEDBACK_PIN}={level} rise=1 td=$&before",
        "let anchor = 2 * fb_edge - fb_before",
        "print anchor",

        # reference and detector reset from the anchor on
        *anchored_pwl("reference", reference_points(rises, vdd)),
        "alter @vref[pwl] = reference",
        "let hold = vector(6)",
        "let hold[0] = 0", f"let hold[1] = {vdd:.4f}",
        f"let hold[2] = anchor + {release:.9e}", f"let hold[3] = {vdd:.4f}",
        f"let hold[4] = anchor + {release + 50e-12:.9e}", "let hold[5] = 0",
        "alter @vset_pfd_rst[pwl] = hold",

        # on to the stop
        f"let finish = anchor + {finish:.9e}",
        "stop when time > $&finish",
        "resume",
        "set wr_singlescale",
        f"wrdata waves.txt {' '.join(saves)}",
    ]


SPLIT_PAUSES = 4              # START_TIME, fb low, fb rise and the stop
INTERRUPTED = re.compile(r"^(tran )?simulation interrupted$", re.I)


def pause_lines(log):
    """Indices of the doAnalyses lines that report a pause: each is followed by an interrupted line.

    The message is not always "pause requested". The first pause of a transistor run printed
    "Too many iterations without convergence" and the run went on to its stop.
    """
    lines = [line.strip() for line in log.splitlines()]
    pauses = []
    for index, line in enumerate(lines):
        if line.lower().startswith("doanalyses:"):
            following = next((later for later in lines[index + 1:] if later), "")
            if INTERRUPTED.match(following):
                pauses.append(index)
    return pauses


def run_split(text, folder, name):
    """ngspice.run for a deck of split_transient, which must pause exactly SPLIT_PAUSES times."""
    log = ngspice.run(text, folder, name, expected=pause_lines)
    pauses = pause_lines(log)
    if len(pauses) != SPLIT_PAUSES:
        tail = "\n".join(log.splitlines()[-30:])
        raise ngspice.NgspiceError(f"{name} paused {len(pauses)} times, expected {SPLIT_PAUSES}:\n{tail}")
    return log


def printed_value(log, label, name):
    """The number printed once as label = value in a log."""
    found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
    if len(found) != 1:
        raise ngspice.NgspiceError(f"{name} printed {label} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ngspice.NgspiceError(f"{name} printed {label} as {found[0]!r}") from None
    if not np.isfinite(value):
        raise ngspice.NgspiceError(f"{name} printed a non-finite {label}")
    return value


def parse_anchor(log, name):
    """The anchor of a split run, whose release must come after the fb edge that it paused on."""
    edge, anchor = printed_value(log, "fb_edge", name), printed_value(log, "anchor", name)
    if anchor - REFERENCE_PERIOD / 2 <= edge:
        raise ngspice.NgspiceError(f"{name} put the anchor at {anchor:.4e} s, which releases the detector "
                                   f"before the fb edge at {edge:.4e} s that timed it")
    return anchor


def simulate_split(corner, name, text, columns):
    """Waves of one split run, its anchor, time points and analysis seconds."""
    folder = corner.folder / name
    log = run_split(text, folder, name)
    points, seconds = run_cost(log, name)
    anchor = parse_anchor(log, name)
    table = ngspice.read_table(folder / "waves.txt")
    if table.shape[1] != columns + 1:
        raise SystemExit(f"loopbench: {name} wrote {table.shape[1]} columns, expected {columns + 1}")
    return increasing(table), anchor, points, seconds


def increasing(table):
    """Rows whose time is later than every row before them.

    ngspice writes a time point twice where an XSPICE event and a breakpoint meet.
    """
    latest = np.maximum.accumulate(table[:, 0])
    keep = np.concatenate(([True], table[1:, 0] > latest[:-1]))
    return table[keep]


def run_cost(log, name):
    """Accepted time points and analysis seconds from the rusage lines of a log."""
    counts = dict(re.findall(r"^(Accepted timepoints|Total analysis time \(seconds\))\s*=\s*(\S+)", log, re.M))
    if len(counts) < 2:
        raise ngspice.NgspiceError(f"{name} printed no time-point count or analysis time")
    try:
        return int(counts["Accepted timepoints"]), float(counts["Total analysis time (seconds)"])
    except ValueError:
        raise ngspice.NgspiceError(f"{name} printed an unreadable time-point count or analysis time") from None


def fb_edges(table, column, level, after):
    edges = measure.crossings(table[:, 0], table[:, column], level, "rise")
    return edges[edges > after]


# OPERATING POINT
# The lines are held vd apart by a floating source, so the pump's CMFB loop settles the common
# mode and its own output as it will in the run. With the common mode free, gmin stepping drove
# the varactor model's cosh out of range, so 100 Mohm to vcm anchors the lines and 10 Gohm from
# every node to ground (rshunt) keeps the iterations bounded. Together they move the preset by
# less than 0.1 mV.

def parse_operating_point(log, nodes=PRESET_NODES):
    """Node voltages from the print lines of an op run; every node must be there exactly once."""
    return {node: printed_value(log, f"v({node})", "the operating point") for node in nodes}


GMIN_STEPPING = ("", "gminfactor=3", "gminfactor=2")


def operating_point(corner, calibration):
    hold = [f"vhold_vd xcore.vctp xcore.vctn {calibration.vd:.5f}", "ranchor xcore.vctp xcore.vcm 1e8"]
    analysis = ["op", *(f"print v({node})" for node in PRESET_NODES)]
    # Gmin stepping can overflow the varactor model's cosh on its way to the solution, which ngspice
    # logs as an error. A slower gmin ramp is tried next, and only a clean log is accepted. Both
    # banks are instantiated here, because with the Q bank copied every ramp overflowed at ss.
    for attempt, stepping in enumerate(GMIN_STEPPING):
        text = deck(corner, calibration, [], 1.0, settling=True, analysis=analysis, extra=hold,
                    options=f"rshunt=1e10 {stepping}".strip(), copy_bank=False)
        try:
            log = ngspice.run(text, corner.folder / "preset", f"preset{attempt}")
            break
        except ngspice.NgspiceError as error:
            if "out of range for cosh" not in str(error) or attempt == len(GMIN_STEPPING) - 1:
                raise
            progress(f"operating point: the varactor model's cosh overflowed with {stepping.replace('=', ' ') or 'the default'} "
                     "gmin stepping, trying a slower ramp")
    presets = parse_operating_point(log)
    progress("operating point at the lock point: " + ", ".join(f"{node} {value:.4f} V"
                                                                 for node, value in presets.items()))
    return presets


# SETTLING RUN
# Transistor detector, pump, filter, bias, varactor ports and CMOS divider stages around an
# oscillator that follows the tuning curve fitted above. A free run finds the divider's edges,
# then the reference starts in phase with them and the 1 ns step comes three cycles after release.

def settling_run(corner, calibration, presets, step=SETTLING_STEP):
    saves = [REFERENCE_CLOCK, FEEDBACK_CLOCK, "v(xcore.vctp)", "v(xcore.vctn)", FEEDBACK_PIN,
             "v(xcore.xcp.cmfb)", "v(xcore.xlf.zero_p)", "v(xcore.xlf.zero_n)"]
    level = corner.vdd / 2
    free_stop = START_TIME + 2 * REFERENCE_PERIOD
    idle = deck(corner, calibration, reference_rises(5e-9, free_stop, []), 1.0, settling=True,
                analysis=transient(step, free_stop, saves), presets=presets)
    table, free_points, free_seconds = simulate(corner, "settling_free", idle, len(saves))
    edges = fb_edges(table, 5, level, START_TIME / 2)
    if len(edges) < 2:
        raise SystemExit("loopbench: the settling run's divider gave fewer than two edges in the free run")

    anchor = edges[-1]
    pfd_release = anchor - REFERENCE_PERIOD / 2
    step_time = anchor + STEP_OFFSET
    stop = step_time + SETTLE_BUDGET
    rises = reference_rises(anchor, stop, [(step_time, PHASE_STEP)])
    progress(f"settling run from {free_stop * 1e9:.0f} ns of free run, release at {pfd_release * 1e9:.2f} ns, "
             f"step at {step_time * 1e9:.2f} ns, stop at {stop * 1e6:.3f} us")
    text = deck(corner, calibration, rises, pfd_release, settling=True, analysis=transient(step, stop, saves),
                presets=presets)
    table, points, seconds = simulate(corner, "settling", text, len(saves))

    figures = phase_figures(corner, table, pfd_release, step_time, "settling")
    figures.update({"settling_points": free_points + points, "settling_cpu_s": free_seconds + seconds})
    progress(f"settling run done, {free_points + points} time points in {free_seconds + seconds:.0f} s")
    return figures


def phase_figures(corner, table, release, step_time, run):
    """Phase error at the detector's clocks from release on, with the lock plot's data."""
    level = corner.vdd / 2
    reference = measure.crossings(table[:, 0], table[:, 1], level, "rise")
    feedback = fb_edges(table, 2, level, release)
    reference = reference[(reference > release) & (reference < feedback[-1] + REFERENCE_PERIOD / 4)]
    times, errors = measure.edge_errors(reference, feedback)
    hold = measure.hold_error(errors, HOLD_CYCLES)
    peak, sign = measure.peak_error(times, errors, step_time)
    figures = {"hold_error_ps": hold * 1e12, "peak_error_ps": sign * peak * 1e12}

    # a loop that has not settled to 20 ps still has a hold error to report, which fails its row
    try:
        figures["settle_us"] = measure.settling_time(times, errors, LOCK_TOLERANCE, step_time) * 1e6
    except measure.MeasureError as error:
        progress(f"no settling time: {error}")

    stride = max(1, len(table) // 4000)
    with open(corner.folder / "lock.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vctp_v", "vctn_v"])
        writer.writerows(table[::stride, [0, 3, 4]].tolist())
    with open(corner.folder / "phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s"])
        writer.writerows(zip(times.tolist(), errors.tolist()))
    step = {"run": run, "corner": corner.name, "release_s": release, "step_time_s": step_time,
            "phase_step_s": PHASE_STEP, "hold_cycles": HOLD_CYCLES, "lock_tolerance_s": LOCK_TOLERANCE}
    (corner.folder / "phase_step.json").write_text(json.dumps(step, indent=1) + "\n")
    return figures


# TRANSISTOR RUN
# Every block as transistors, started at the calibrated lock point. The divider's edges time the
# release, and ten reference cycles lead them by 300 ps: each fb period must hold 32 oscillator
# cycles, and over the first three the pump must raise the C1 voltage difference.

def check_anchor(corner, table, column, anchor, release, name):
    """The first fb edge after the release must land on the anchor that the run predicted."""
    edges = fb_edges(table, column, corner.vdd / 2, release)
    if edges.size == 0:
        raise SystemExit(f"loopbench: {name} gave no fb edge after the release")
    miss = edges[0] - anchor
    if abs(miss) > ANCHOR_TOLERANCE:
        raise SystemExit(f"loopbench: {name} put its first fb edge {miss * 1e12:+.1f} ps from the predicted anchor")
    return miss


def transistor_run(corner, calibration, presets, cycles=CHECK_CYCLES, name="transistor", lead=CHECK_LEAD,
                   step_time=None):
    level = corner.vdd / 2
    saves = [REFERENCE_CLOCK, FEEDBACK_CLOCK, "v(xcore.vctp)", "v(xcore.vctn)", "v(out_ip)-v(out_in)",
             "v(xcore.xlf.zero_p)-v(xcore.xlf.zero_n)", FEEDBACK_PIN]
    finish = (cycles + 0.5) * REFERENCE_PERIOD
    rises = release_offsets(finish, lead, step_time)
    text = deck(corner, calibration, free_rises(), 1.0, settling=False,
                analysis=split_transient(TRANSISTOR_STEP, finish, rises, corner.vdd, saves), presets=presets)
    progress(f"{name} run, every block as transistors, {cycles} reference cycles after the release")
    table, anchor, points, seconds = simulate_split(corner, name, text, len(saves))

    pfd_release = anchor - REFERENCE_PERIOD / 2
    miss = check_anchor(corner, table, 7, anchor, pfd_release, name)
    progress(f"{name} run released at {pfd_release * 1e9:.2f} ns, first fb edge {miss * 1e12:+.2f} ps "
             f"from the predicted anchor, stop at {(anchor + finish) * 1e9:.0f} ns")
    time = table[:, 0]
    feedback = fb_edges(table, 2, level, pfd_release)
    oscillator = measure.crossings(time, table[:, 5], 0.0, "rise")
    counts = [int(np.count_nonzero((oscillator > a) & (oscillator <= b))) for a, b in zip(feedback, feedback[1:])]
    if len(counts) < cycles - 1:
        raise SystemExit(f"loopbench: {len(feedback)} fb edges in {cycles} reference cycles")
    # the integral path (C1) shows the net charge, free of the ripple on C2 and of the loop's
    # own swing once the lead has been corrected
    integral = table[:, 6]
    release, settled = np.searchsorted(time, [pfd_release, pfd_release + CORRECTION_CYCLES * REFERENCE_PERIOD])
    if settled >= len(time):
        raise SystemExit("loopbench: the transistor run ended before the correction window")
    correction = float(integral[settled] - integral[release])
    figures = {"fb_count_min": min(counts), "fb_count_max": max(counts), "correction_mv": correction * 1e3,
               "transistor_points": points, "transistor_cpu_s": seconds}
    if step_time:
        figures.update(phase_figures(corner, table, pfd_release, anchor + step_time, name))
    progress(f"{name} run done, {points} time points in {seconds:.0f} s")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true",
                        help="one whole closed loop on transistors with the 1 ns step, instead of the two runs")
    arguments = parser.parse_args()
    corner = corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    calibration = calibrate(corner)
    print(f"band = {calibration.band}")
    print(f"icp = {calibration.icp}")
    print(f"lock_vd = {calibration.vd:.4f}")
    print(f"kvco_mhz_per_v = {calibration.kvco / 1e6:.2f}")
    presets = operating_point(corner, calibration)
    print(f"preset_cmfb_v = {presets['xcore.xcp.cmfb']:.4f}")

    if arguments.full:
        cycles = int((STEP_OFFSET + SETTLE_BUDGET) / REFERENCE_PERIOD)
        figures = transistor_run(corner, calibration, presets, cycles=cycles, name="full", lead=0.0,
                                 step_time=STEP_OFFSET)
        report(figures, ("hold_error_ps", "settle_us", "peak_error_ps", "fb_count_min", "fb_count_max",
                         "transistor_points", "transistor_cpu_s"))
        return

    # the model's fit and step start once the settling run is done, beside the transistor run
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, corner, calibration, presets)
        transistors = pool.submit(transistor_run, corner, calibration, presets)
        figures = settling.result()
        comparison = pool.submit(model_comparison, corner, calibration)
        figures.update(transistors.result())
        figures.update(comparison.result())
    report(figures, ("hold_error_ps", "settle_us", "peak_error_ps", "fb_count_min", "fb_count_max", "correction_mv",
                     "settling_points", "settling_cpu_s", "transistor_points", "transistor_cpu_s",
                     "model_settle_us", "model_peak_ps", "settle_error_pct", "peak_error_pct"))
    print(f"spice_cpu_s = {ngspice.children_cpu_seconds():.1f}")


def model_comparison(corner, calibration):
    """The model fitted at this corner repeats the settling run's phase step."""
    # blocksbench imports this module, so it is imported here
    from pirouette import blocksbench

    step = json.loads((corner.folder / "phase_step.json").read_text())
    progress("model fit at the corner and its phase step, against the settling run")
    figures = blocksbench.loop_comparison(corner.folder, corner.header, corner.netlist, corner.name, corner.vdd,
                                          calibration, corner.folder / "phase_error.csv", step["step_time_s"])
    progress(f"model against the settling run: settling {figures['settle_error_pct']:.1f} %, "
             f"peak {figures['peak_error_pct']:.1f} %")
    return figures


def report(figures, keys):
    for key in keys:
        if key not in figures:
            continue
        value = figures[key]
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.NgspiceError, CalibrationError, RuntimeError, ValueError) as error:
        print(f"loopbench: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)

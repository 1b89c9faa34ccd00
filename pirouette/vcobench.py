import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pirouette import measure, model, ngspice

BANDS = range(8)
VD_GRID = np.array([-0.7, 0.0, 0.7])                  # the ends and centre that the figures read
FULL_GRID = np.round(np.linspace(-0.7, 0.7, 7), 4)    # --full-curves, for the tuning plot
CMRR_VD = (-0.56, -0.28, 0.0, 0.28, 0.56)
CM_STEP = 0.05           # control common-mode step either way, V
DM_STEP = 0.05           # differential step either way for Kdm, V
TARGET_HZ = 3.2e9
TIME_STEP = 5e-12        # at least 50 steps a cycle up to 4 GHz
TUNE_STOP = 12e-9
WINDOW = 3e-9
KICK_STOP = 1e-9
# Oscillator decks find their operating point by source stepping alone: direct Newton and gmin
# stepping can overflow the varactor model's cosh there, which ngspice logs as an error.
OPTIONS = ".options method=trap noopiter gminsteps=0"
WORKERS = 2
LEAD_RANGE = (45.0, 135.0)
HOLD_TEMPERATURES = (-40.0, 105.0)

# COMMON-MODE RUN
CM_START = 40e-9         # start-up and first settle, ahead of the first window
CM_START_HOLD = 15e-9
CM_HOLD = 4e-9           # each later point: hold, fade, quiet time, window
CM_FADE = 1e-9
CM_QUIET = 5e-9
CM_WINDOW = 3e-9
CM_RAMP = 0.5e-9
HOLD_CONDUCTANCE = 2e-3
HOLD_FILTER = 0.3e-9     # keeps the hold off the second harmonic of the tank swing
FLOATING_PAIRS = {"ga1": "vb1", "ga2": "vb1b", "wb1": "vb2", "wb2": "vb2b"}
HELD_BIAS = ("ib_vco_i", "ib_vco_q")  # tail mirror gates of the two cores
BIAS_TRACK = 2e-9

OUTPUT_LOAD = "150f"
DIVIDER_LOAD = "18f"     # clock input of the first divider stage at 3.2 GHz

# Bias outputs the oscillator does not use end in a diode like the input of the block they feed.
BIAS_SINKS = ("ib_cp", "ib_div1", "ib_div2", "ib_div3", "ib_c2c")
SINK_DIODE = ("sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 "
              "sa=0 sb=0 sd=0 mult=1 m=1")


class BenchError(RuntimeError):
    """The oscillator bench could not produce a figure."""


# DECK

def circuit(title, controls, temperature=None):
    """Deck lines from the title to the options line, with the control sources given."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    root = Path.cwd()
    lines = [
        title,
        f".include {header}",
        # a later .temp overrides the corner's, for the runs that hold one code across temperature
        *([f".temp {temperature:g}"] if temperature is not None else []),
        f".include {netlist}",
        f".include {root / 'spice' / 'coil.spice'}",
        f".include {root / 'spice' / 'qvco.spice'}",
        "",
        "* SUPPLY AND CONTROLS",
        "* The pump's common-mode feedback holds the lines at the bias leaf's vcm, which sits a few mV",
        "* below vdd/2, so the control sources follow vcm as the pump would.",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *controls,
        "",
        "* BIAS AND ITS OTHER LOADS",
        "xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3",
        "+ ib_c2c vcm vhi vlo 0 0 0 0 0 0 vdd bias",
    ]
    for number, pin in enumerate(BIAS_SINKS, 1):
        lines.append(f"xsink{number} {pin} {pin} 0 0 {SINK_DIODE}")
    lines += [
        "",
        "* OSCILLATOR AND LOADS",
        "xq vdd 0 en en en en vcm vctp vctn band0 band1 band2 ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q",
        "+ out_ip out_in out_qp out_qn div_p div_n qvco",
        f"cload_ip out_ip 0 {OUTPUT_LOAD}",
        f"cload_in out_in 0 {OUTPUT_LOAD}",
        f"cload_qp out_qp 0 {OUTPUT_LOAD}",
        f"cload_qn out_qn 0 {OUTPUT_LOAD}",
        f"cload_dp div_p 0 {DIVIDER_LOAD}",
        f"cload_dn div_n 0 {DIVIDER_LOAD}",
        "",
        "* START WITH Q LEADING I",
        "* ngspice flattens the tank nodes to xq.ip and so on, so these stimulus sources reach them.",
        "* The burst drives Q a quarter period ahead of I for 1 ns and then stops.",
        f".param fkick={TARGET_HZ:g} tkick={KICK_STOP:g} akick=4m",
        "bkick_i xq.in xq.ip i={akick}*sin(2*pi*fkick*time)*(time<tkick)",
        "bkick_q xq.qn xq.qp i={akick}*cos(2*pi*fkick*time)*(time<tkick)",
        "",
        "* Direct Newton and gmin stepping can both overflow the varactor model's cosh at the operating",
        "* point (ff, vd = +0.33 V), so the operating point is found by source stepping alone.",
        OPTIONS,
    ]
    return lines


def deck(name, band, vd, vcm_step, stop, temperature=None):
    bits = [(band >> bit) & 1 for bit in range(3)]
    controls = [
        f"bctp vctp 0 v=v(vcm){vcm_step + vd / 2:+.6g}",
        f"bctn vctn 0 v=v(vcm){vcm_step - vd / 2:+.6g}",
        *(f"vband{bit} band{bit} 0 {'{vdd}' if bits[bit] else '0'}" for bit in range(3)),
    ]
    lines = circuit(f"qvco tuning point {name}", controls, temperature) + [
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}",
        f"wrdata {name}.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def batch_deck(title, points, temperature=None):
    """One deck that runs every point in turn, so that the kit is read once. points: (name, band, vd, vcm_step, stop)."""
    controls = [
        "bctp vctp 0 v=v(vcm)+v(line_p)",
        "bctn vctn 0 v=v(vcm)+v(line_n)",
        "vline_p line_p 0 0",
        "vline_n line_n 0 0",
        *(f"bband{bit} band{bit} 0 v=v(vdd)*v(bit{bit})" for bit in range(3)),
        *(f"vbit{bit} bit{bit} 0 0" for bit in range(3)),
    ]
    lines = circuit(f"qvco tuning points {title}", controls, temperature) + [".control", "set num_threads=1"]
    for name, band, vd, vcm_step, stop in points:
        lines += [
            f"alter vline_p dc = {vcm_step + vd / 2:.6g}",
            f"alter vline_n dc = {vcm_step - vd / 2:.6g}",
            *(f"alter vbit{bit} dc = {(band >> bit) & 1}" for bit in range(3)),
            f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}",
            f"wrdata {name}.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)",
            "destroy all",
        ]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cm_schedule():
    """Points of the common-mode run in order: (vd, vcm_step, step_time, window_start, window_end).

    Each vd takes both signs of the step in turn, and the order of the signs alternates from one vd
    to the next, so that each step changes either vd or the common mode, never both.
    """
    order = []
    for index, vd in enumerate(CMRR_VD):
        signs = (-1, 1) if index % 2 == 0 else (1, -1)
        order += [(vd, sign * CM_STEP) for sign in signs]
    points = []
    time = 0.0
    for index, (vd, vcm_step) in enumerate(order):
        settle = CM_START if index == 0 else CM_HOLD + CM_FADE + CM_QUIET
        points.append((vd, vcm_step, time, time + settle, time + settle + CM_WINDOW))
        time += settle + CM_WINDOW
    return points


def pwl(corners):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in corners) + ")"


def hold_pairs():
    """(name, positive node, negative node, bias line) of every floating varactor node pair."""
    pairs = []
    for bank in ("i", "q"):
        prefix = f"xq.xbank_{bank}"
        for pair, line in FLOATING_PAIRS.items():
            bias = f"xq.{line}" if line in ("vb1", "vb2") else f"{prefix}.{line}"
            pairs.append((f"{bank}_{pair}", f"{prefix}.{pair}p", f"{prefix}.{pair}n", bias))
    return pairs


def check_hold_nodes(netlist):
    """Fail unless the bank in netlist has every node that the hold acts on.

    ngspice would make a missing node a new one and run on with that hold doing nothing.
    """
    text = Path(netlist).read_text(errors="replace")
    bank = re.search(r"^\.subckt\s+varbank\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if bank is None:
        raise BenchError(f"{netlist} holds no varbank subcircuit")
    tokens = set(bank.group(1).lower().split())
    wanted = {f"{pair}{side}" for pair in FLOATING_PAIRS for side in "pn"} | set(FLOATING_PAIRS.values())
    missing = sorted(wanted - tokens)
    if missing:
        raise BenchError(f"the varbank subcircuit in {netlist} has no node {', '.join(missing)} for the hold")


def line_offsets(offsets=None):
    """Offset of both lines from vcm at each vd of CMRR_VD, zero where none is given."""
    if offsets is None:
        return dict.fromkeys(CMRR_VD, 0.0)
    values = [float(offset) for offset in offsets]
    if len(values) != len(CMRR_VD) or not all(np.isfinite(values)):
        raise BenchError(f"expected a finite line offset at each of the {len(CMRR_VD)} vd points, got {values}")
    return dict(zip(CMRR_VD, values))


def cm_deck(title, band, offsets=None):
    """One run that steps through every common-mode point of a band after a single start.

    offsets moves the two line sources at each vd (line_offsets) and leaves the holds as they are.
    """
    points = cm_schedule()
    shift = line_offsets(offsets)
    first_vd, first_step = points[0][:2]
    line_p = [(0.0, shift[first_vd] + first_step + first_vd / 2)]
    line_n = [(0.0, shift[first_vd] + first_step - first_vd / 2)]
    hold = [(0.0, 1.0), (CM_START_HOLD, 1.0), (CM_START_HOLD + CM_FADE, 0.0)]
    for vd, vcm_step, step_time, _, _ in points[1:]:
        line_p += [(step_time, line_p[-1][1]), (step_time + CM_RAMP, shift[vd] + vcm_step + vd / 2)]
        line_n += [(step_time, line_n[-1][1]), (step_time + CM_RAMP, shift[vd] + vcm_step - vd / 2)]
        hold += [(step_time, 0.0), (step_time + CM_RAMP / 2, 1.0), (step_time + CM_HOLD, 1.0),
                 (step_time + CM_HOLD + CM_FADE, 0.0)]
    bits = [(band >> bit) & 1 for bit in range(3)]
    controls = [
        "bctp vctp 0 v=v(vcm)+v(line_p)",
        "bctn vctn 0 v=v(vcm)+v(line_n)",
        f"vline_p line_p 0 {pwl(line_p)}",
        f"vline_n line_n 0 {pwl(line_n)}",
        *(f"vband{bit} band{bit} 0 {'{vdd}' if bits[bit] else '0'}" for bit in range(3)),
    ]
    lines = circuit(f"qvco common-mode run {title}", controls) + [
        "",
        "* HOLD AFTER EACH STEP",
        "* A step of the lines kicks the floating varactor nodes through the varactors, and the charge would",
        "* take tens of ns to drain through the 10 k resistors. While vhold is high, each p/n pair is pulled",
        "* to its own bias line. The current goes into vss, because a hold that fed the lines moved them.",
        "* The pair average cancels the fundamental of the swing, and the filter the second harmonic.",
        f"vhold hold 0 {pwl(hold)}",
    ]
    for name, positive, negative, bias in hold_pairs():
        sense = f"sense_{name}"
        lines += [
            f"b{sense} 0 {sense} i=1m*((v({positive})+v({negative}))/2-v({bias}))",
            f"r{sense} {sense} 0 1k",
            f"c{sense} {sense} 0 {HOLD_FILTER / 1e3:g}",
            f"bhold_{name}p {positive} 0 i={HOLD_CONDUCTANCE:g}*v({sense})*v(hold)",
            f"bhold_{name}n {negative} 0 i={HOLD_CONDUCTANCE:g}*v({sense})*v(hold)",
        ]
    lines += [
        "* A step also moves the tail mirror gates, which recover over several ns. Each is held at the",
        "* value it tracked before the step. This hold stays off through the start, where no earlier value",
        "* exists.",
        f"vhold_bias hold_bias 0 {pwl([(0.0, 0.0)] + hold[3:])}",
    ]
    for node in HELD_BIAS:
        target = f"target_{node}"
        lines += [
            f"b{target} 0 {target} i=1m*(v({node})-v({target}))*(1-v(hold_bias))",
            f"c{target} {target} 0 {BIAS_TRACK / 1e3:g}",
            f"bhold_{node} {node} 0 i={HOLD_CONDUCTANCE:g}*(v({node})-v({target}))*v(hold_bias)",
        ]
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {points[-1][4]:g} 0 {TIME_STEP:g}",
        f"wrdata {title}.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ONE RUN

def point_name(band, vd, vcm_step, temperature=None):
    name = f"b{band}_vd{vd:+.3f}_cm{vcm_step:+.3f}".replace("+", "p").replace("-", "m").replace(".", "_")
    if temperature is not None:
        name += f"_t{temperature:+.0f}".replace("+", "p").replace("-", "m")
    return name


def point_frequency(folder, name, band, vd, vcm_step, stop, window, table=None):
    if table is None:
        table = ngspice.read_table(Path(folder) / f"{name}.txt")
    if table.shape[1] < 4:
        raise BenchError(f"{name}: expected time and two waveforms in the wrdata file")
    if table[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the waveforms end at {table[-1, 0]:g} s, before {stop:g} s")
    table = table[table[:, 0] <= stop * (1 + 1e-9)]
    time, i_diff, q_diff = table[:, 0], table[:, 1], table[:, 3]

    start = stop - window
    lead = measure.lead_deg(time, i_diff, q_diff, start=start)
    if not LEAD_RANGE[0] <= lead <= LEAD_RANGE[1]:
        raise BenchError(
            f"band {band}, vd {vd:+.3f} V, common-mode step {vcm_step:+.3f} V: I leads Q by {lead:.1f} deg "
            f"after a start with Q leading, so the oscillator kept the wrong quadrature mode"
        )
    return measure.frequency(time, i_diff, start=start)


def run_point(folder, band, vd, vcm_step, stop, window, temperature=None):
    name = point_name(band, vd, vcm_step, temperature)
    ngspice.run(deck(name, band, vd, vcm_step, stop, temperature), folder, name)
    return point_frequency(folder, name, band, vd, vcm_step, stop, window)


def run_batch(folder, jobs, temperature=None):
    names = [point_name(band, vd, vcm_step, temperature) for band, vd, vcm_step, *_ in jobs]
    title = f"{names[0]}_x{len(jobs)}"
    points = [(name, band, vd, vcm_step, stop) for name, (band, vd, vcm_step, stop, _) in zip(names, jobs)]
    ngspice.run(batch_deck(title, points, temperature), folder, title)
    return [point_frequency(folder, name, *job) for name, job in zip(names, jobs)]


def run_common_mode(folder, band, offsets=None):
    """Frequencies of cm_schedule's points in one band, in the schedule's order."""
    title = f"b{band}_common_mode"
    check_hold_nodes(os.environ["SIGNOFF_NETLIST"])
    ngspice.run(cm_deck(title, band, offsets), folder, title)
    table = ngspice.read_table(Path(folder) / f"{title}.txt")
    return [point_frequency(folder, title, band, vd, vcm_step, end, end - start, table)
            for vd, vcm_step, _, start, end in cm_schedule()]


def run_all(folder, jobs):
    """Frequencies of jobs (band, vd, vcm_step, stop, window[, temperature]), in order.

    Jobs of one temperature share a deck for each worker, since reading the kit costs about 40% of the
    analysis of a 12 ns point. A later point of a deck can differ from its own deck by about 1 kHz,
    because its operating point search starts from where the previous point ended.
    """
    batches = []
    for temperature in dict.fromkeys(job[5] if len(job) > 5 else None for job in jobs):
        chosen = [index for index, job in enumerate(jobs) if (job[5] if len(job) > 5 else None) == temperature]
        for worker in range(min(WORKERS, len(chosen))):
            batches.append((temperature, chosen[worker::WORKERS]))
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(indices, pool.submit(run_batch, folder, [jobs[index][:5] for index in indices], temperature))
                   for temperature, indices in batches]
        for indices, future in futures:
            for index, frequency in zip(indices, future.result()):
                results[index] = frequency
    return results


# FIGURES

def on_grid(curves, grid):
    """The values at VD_GRID of curves taken over grid."""
    columns = []
    for vd in VD_GRID:
        found = np.flatnonzero(np.isclose(grid, vd))
        if found.size != 1:
            raise BenchError(f"the tuning grid has no point at vd {vd:+g} V")
        columns.append(int(found[0]))
    return [[curve[column] for column in columns] for curve in curves]


def check_rising(freq):
    """Fail unless every band rises through VD_GRID, whose ends then hold its lowest and highest frequency."""
    for band, curve in enumerate(freq):
        if len(curve) != len(VD_GRID):
            raise BenchError(f"band {band} has {len(curve)} frequencies for the {len(VD_GRID)} vd points")
        if np.any(np.diff(curve) <= 0):
            points = ", ".join(f"{value / 1e9:.4f}" for value in curve)
            grid = ", ".join(f"{vd:+g}" for vd in VD_GRID)
            raise BenchError(f"band {band} does not rise monotonically with vd ({points} GHz at {grid} V), "
                             f"so its ends are not its lowest and highest frequencies")


def band_figures(freq):
    """freq[band][k] over VD_GRID. Returns low, high and the worst neighbour overlap in percent."""
    check_rising(freq)
    centre = int(np.flatnonzero(np.isclose(VD_GRID, 0.0))[0])
    low = min(curve[0] for curve in freq)
    high = max(curve[-1] for curve in freq)
    overlaps = []
    for band in range(len(freq) - 1):
        step = freq[band + 1][centre] - freq[band][centre]
        if step <= 0:
            raise BenchError(f"band {band + 1} is not above band {band} at vd 0")
        overlaps.append(100.0 * (freq[band][-1] - freq[band + 1][0]) / step)
    return low, high, min(overlaps)


def hold_margin(curve, step, drift):
    """Tuning left once a temperature drift has moved a band calibrated at its worst accepted lock point.

    The search accepts a lock point up to half a band step from the band's frequency at vd = 0, so each
    side of the curve keeps its reach beyond that point, less the drift either way.
    """
    curve = np.asarray(curve, dtype=float)
    if curve.shape != VD_GRID.shape or not np.all(np.isfinite(curve)):
        raise BenchError(f"hold_margin needs one frequency for each of the {len(VD_GRID)} vd points")
    if not step > 0:
        raise BenchError(f"hold_margin needs a positive band step, got {step}")
    centre = curve[int(np.flatnonzero(np.isclose(VD_GRID, 0.0))[0])]
    up = curve.max() - (centre + step / 2)
    down = (centre - step / 2) - curve.min()
    return min(up, down) - abs(drift)


def lock_band(freq):
    """Band whose tuning curve holds the target with its crossing nearest vd 0.

    The crossing is the root nearest vd 0 of the quadratic through the three points, as the
    controller finds its lock point. It lies between the ends, since the curve rises through them.
    """
    check_rising(freq)
    best = None
    for band, curve in enumerate(freq):
        if curve[0] <= TARGET_HZ <= curve[-1]:
            crossing = model.fit_band(*curve, vd=VD_GRID[-1]).vd_at(TARGET_HZ)
            if best is None or abs(crossing) < abs(best[1]):
                best = (band, crossing)
    if best is None:
        raise BenchError(f"no band reaches {TARGET_HZ / 1e9:g} GHz within vd {VD_GRID[0]:g} to {VD_GRID[-1]:g} V")
    return best


def gain_points(folder, band, offsets=None):
    """Differential and common-mode tuning gains at each vd of CMRR_VD in one band.

    offsets, one for each vd, moves both lines of every point there away from vcm.
    """
    shift = line_offsets(offsets)
    dm_jobs = [(band, vd + sign * DM_STEP, shift[vd], TUNE_STOP, WINDOW) for vd in CMRR_VD for sign in (-1, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        differential = pool.submit(run_batch, folder, dm_jobs)
        common = pool.submit(run_common_mode, folder, band, offsets)
        dm = np.array(differential.result()).reshape(-1, 2)
        cm_points = common.result()
    cm = {}
    for (vd, vcm_step, *_), frequency in zip(cm_schedule(), cm_points):
        cm[(vd, vcm_step)] = frequency
    kdm = (dm[:, 1] - dm[:, 0]) / (2 * DM_STEP)
    kcm = np.array([(cm[(vd, CM_STEP)] - cm[(vd, -CM_STEP)]) / (2 * CM_STEP) for vd in CMRR_VD])
    with open(folder / "gains.csv", "w") as handle:
        handle.write("band,vd,kdm_hz_per_v,kcm_hz_per_v\n")
        for vd, differential_gain, common_gain in zip(CMRR_VD, kdm, kcm):
            handle.write(f"{band},{vd:.3f},{differential_gain:.6e},{common_gain:.6e}\n")
    return kdm, kcm


def gains(folder, band, offsets=None):
    """CMRR in dB over the gains of gain_points."""
    return measure.cmrr_db(*gain_points(folder, band, offsets))


def options(arguments):
    """(band given by --cmrr-band or None for the whole bench, whether --full-curves was given)."""
    if not arguments:
        return None, False
    if arguments == ["--full-curves"]:
        return None, True
    if len(arguments) != 2 or arguments[0] != "--cmrr-band" or arguments[1] not in [str(band) for band in BANDS]:
        raise BenchError(f"usage: vcobench [--cmrr-band 0..{BANDS[-1]} | --full-curves], got {' '.join(arguments)}")
    return int(arguments[1]), False


def main(arguments):
    only_band, full_curves = options(arguments)
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    # CMRR ALONE
    # For mismatch samples, which keep the nominal lock band and skip the tuning and temperature runs.
    if only_band is not None:
        print(f"cmrr_db = {gains(folder, only_band):.1f}")
        return

    # TUNING CURVES
    # The figures read each band at VD_GRID alone. FULL_GRID adds the points between for the plot.
    grid = FULL_GRID if full_curves else VD_GRID
    jobs = [(band, float(vd), 0.0, TUNE_STOP, WINDOW) for band in BANDS for vd in grid]
    results = run_all(folder, jobs)
    curves = [results[band * len(grid):(band + 1) * len(grid)] for band in BANDS]
    with open(folder / "tuning.csv", "w") as handle:
        handle.write("band,vd,f_hz\n")
        for band in BANDS:
            for vd, value in zip(grid, curves[band]):
                handle.write(f"{band},{vd:.4f},{value:.6e}\n")
    freq = on_grid(curves, grid)
    low, high, overlap = band_figures(freq)

    # COMMON-MODE AND DIFFERENTIAL GAINS
    # The common-mode points share one run, because the start-up moves the tank common mode, which
    # reaches the floating varactor nodes through the blocking capacitors and takes tens of ns to fade.
    band, crossing = lock_band(freq)
    print(f"cmrr in band {band}, which reaches {TARGET_HZ / 1e9:g} GHz at vd {crossing:+.3f} V", file=sys.stderr)
    cmrr = gains(folder, band)

    # ONE CODE ACROSS TEMPERATURE
    # A part calibrated cold may warm up in lock, and the reverse, with band and pump code held.
    cold, hot = run_all(folder, [(band, crossing, 0.0, TUNE_STOP, WINDOW, temperature)
                                 for temperature in HOLD_TEMPERATURES])
    centre = int(np.flatnonzero(np.isclose(VD_GRID, 0.0))[0])
    neighbours = [band + offset for offset in (-1, 1) if 0 <= band + offset < len(freq)]
    step = max(abs(freq[other][centre] - freq[band][centre]) for other in neighbours)
    margin = hold_margin(freq[band], step, hot - cold)

    print(f"band_low_ghz = {low / 1e9:.4f}")
    print(f"band_high_ghz = {high / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap:.1f}")
    print(f"cmrr_db = {cmrr:.1f}")
    print(f"temp_drift_mhz = {(hot - cold) / 1e6:.2f}")
    print(f"temp_margin_mhz = {margin / 1e6:.2f}")
    print(f"spice_cpu_s = {ngspice.children_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, ngspice.NgspiceError, OSError) as error:
        # the sign-off tool reads any line with an equals sign as a figure
        print(f"vco bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)

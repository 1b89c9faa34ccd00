import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from pirouette import iqbench, loopbench, measure, model, ngspice, spectrum, vcobench

REFERENCE_HZ = 100e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
REFERENCE_EDGE = 100e-12
REFERENCE_FIRST = 5e-9           # first rising reference edge
DIVIDER_RELEASE = 5.5e-9         # between two divider clock edges, so that the preset stages give fb on the reference grid
DETECTOR_RELEASE = 21e-9         # while ref and fb are low
STOP = 111e-9                    # 9 reference cycles after release
# The CMFB output needs about 200 ns at ss to take up the charge of the first pulses, so the
# common mode in lock is read from one longer run at the balance point.
COMMON_MODE_STOP = 331e-9
TIME_STEP = 20e-12               # 500 steps a reference cycle
HARMONICS = 3
RIPPLE_CYCLES = 6
DRIFT_CYCLES = 6
LOCKED_COLUMNS = ("time", "v(ref_in)", "v(fb)", "v(vctp)", "v(vctn)", "v(vcm)")

# The controller's trim points, vd = +/-0.3 V and 0
TRIM_VD = 0.3
GAIN_STEP = 0.05                 # vd step either side of the lock point for Kvco

# Phase search on the fb clock. A short run times the divider's delay first, so that the search
# can start from skews at the detector pins.
DELAY_SHIFT = -0.85e-9           # two flip-flops and two kit buffers
DELAY_STOP = 36e-9
SEARCH_SKEWS = (-35e-12, -5e-12)  # for a corner with no balance point on record
SEARCH_RUNS = 5
STEP_SLOPE = 4e3 / 1e-12         # V/s of drift a second of skew, for the step from a single run

# Where the full search from the two skews above ended at each corner, as clock shift plus divider
# delay. Starting there ends the search on its first run while the circuit stays as it was. Near
# balance at ff the drift changes by about 7 mV/us a ps, so both runs of the pair start there.
BALANCE_SKEWS = {
    "tt": (-17.76e-12,),
    "ss": (-25.20e-12,),
    "ff": (-5.00e-12, -7.91e-12),
}
STILL_DRIFT = 4e3                # V/s, 1 to 2 ps of detector offset
BRACKET_SKEW = 5e-12             # runs either side of the balance point, at most this far apart
WORKERS = 2

DETECTOR = "xpfd vdd 0 en pfd_rst ref_in fb up upb dn dnb pfd"
WIRE_LOADS = {"vctp": "30f", "vctn": "30f", "up": "5f", "upb": "5f", "dn": "5f", "dnb": "5f", "fb": "15f",
              "div16": "3f", "vcm": "40f"}
DETECTOR_NETS = ("up", "upb", "dn", "dnb", "fb", "div16")
SINKS = ("ib_vco_i", "ib_vco_q", "ib_buf_i", "ib_buf_q", "ib_dbuf_i", "ib_dbuf_q", "ib_div1", "ib_div2", "ib_div3",
         "ib_c2c")


SPICEINIT = ngspice.SPICEINIT


class BenchError(RuntimeError):
    """The spur bench could not produce a figure."""


# DECK

def code_drivers(levels):
    """Static register levels through kit buffers, standing for the controller's outputs."""
    lines = []
    for name, value in levels.items():
        lines.append(f"vset_{name} set_{name} 0 {'{vdd}' if value else '0'}")
        lines.append(f"xreg_{name} set_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    return lines


def step_driver(name, time, rising):
    """A level that steps at time, through a kit buffer."""
    before, after = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"vset_{name} set_{name} 0 pwl(0 {before} {time:.4e} {before} {time + 50e-12:.4e} {after})",
            f"xreg_{name} set_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def supply(header, netlist, levels):
    return [
        "spur bench: detector, pump and filter at the lock point",
        f".include {header}",
        f".include {netlist}",
        f".include {Path.cwd() / 'spice' / 'divider.spice'}",
        "",
        "* SUPPLY AND CODES",
        "vsupply vdd 0 {vdd}",
        *code_drivers(levels),
        *step_driver("pfd_rst", DETECTOR_RELEASE, rising=False),
        *step_driver("div_rst_n", DIVIDER_RELEASE, rising=True),
    ]


def edge_sources(clock_shift):
    """The reference and the fb stages, with fb set by the shift of the divider clock."""
    clock_period = REFERENCE_PERIOD / 4
    clock_first = REFERENCE_FIRST + clock_shift
    return [
        "",
        "* REFERENCE THROUGH 50 OHM",
        f"vref ref_source 0 pulse(0 {{vdd}} {REFERENCE_FIRST - REFERENCE_EDGE / 2:.4e} {REFERENCE_EDGE:g} "
        f"{REFERENCE_EDGE:g} {REFERENCE_PERIOD / 2 - REFERENCE_EDGE:.4e} {REFERENCE_PERIOD:g})",
        "rref ref_source ref_in 50",
        "",
        "* FB FROM THE LAST TWO DIVIDER STAGES",
        "* A 400 MHz clock through 50 ohm and a kit buffer stands for the stage in front of them.",
        f"vclock clock_source 0 pulse(0 {{vdd}} {clock_first - clock_period - 50e-12:.5e} 100p 100p "
        f"{clock_period / 2 - 100e-12:.4e} {clock_period:.4e})",
        "rclock clock_source clock_in 50",
        "xclock clock_in 0 0 vdd vdd div8 sky130_fd_sc_hd__buf_2",
        "xstage4 vdd 0 div_rst_n div8 div16 cmos_div2",
        "xoutput vdd 0 div_rst_n div16 fb divider_output",
    ]


def wire_loads(nets):
    return ["", "* WIRE LOADS"] + [f"cwire_{net} {net} 0 {WIRE_LOADS[net]}" for net in nets]


def circuit(header, netlist, band, icp, clock_shift, copy_bank=True):
    levels = {"en": 1, "hold0": 0, "hold1": 0}
    levels.update({f"band{bit}": band >> bit & 1 for bit in range(3)})
    levels.update({f"icp{bit}": icp >> bit & 1 for bit in range(3)})
    lines = supply(header, netlist, levels) + [
        "",
        "* BIAS AND ITS OTHER LOADS",
        "xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3",
        "+ ib_c2c vcm vhi vlo 0 0 0 0 0 0 vdd bias",
    ]
    for number, pin in enumerate(SINKS, 1):
        lines.append(f"xsink{number} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 "
                     "pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1")
    lines += [
        "",
        "* DETECTOR, PUMP, FILTER AND VARACTOR PORTS",
        "* The tank sides of both banks sit at the tank common mode, taken as vcm. Outside the operating",
        "* point the Q bank is an F source on each pin that copies the I bank's pin current, exact while",
        "* mismatch is off.",
        DETECTOR,
        "xcp vdd 0 en up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp",
        "xlf vdd 0 vctp vctn vcm vhi vlo hold0 hold1 lf",
        *loopbench.bank_pair("0", copy_bank),
        "xvarbias vdd 0 en vcm vb1 vb2 varbias",
        *edge_sources(clock_shift),
        *wire_loads(WIRE_LOADS),
        "",
        ".options method=trap",
    ]
    return lines


def delay_deck(header, netlist):
    """The reference and fb paths to the detector pins, with the detector alone as their load.

    The pump, filter, banks and bias do not reach these nets, so they are left out of this run.
    """
    lines = supply(header, netlist, {"en": 1}) + [
        "",
        "* DETECTOR",
        DETECTOR,
        *edge_sources(DELAY_SHIFT),
        *wire_loads(DETECTOR_NETS),
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {DELAY_STOP:.4e} 0 {TIME_STEP:g}",
        "set wr_singlescale",
        "wrdata waves.txt v(ref_in) v(fb)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def preset_deck(header, netlist, band, icp, vd):
    """Operating point with the detector idle and vd held by a floating source, so the CMFB sets the common mode."""
    # both banks, as in the loop bench's operating point, where gmin stepping through the copy
    # overflowed the varactor model
    lines = circuit(header, netlist, band, icp, 0.0, copy_bank=False)
    lines += [
        f"vhold vctp vctn {vd:.4f}",
        "* Gmin stepping overflows the varactor model's cosh here, so Newton starts from a guess at the",
        "* lock point instead.",
        f".nodeset v(vctp)={{vdd/2{vd / 2:+.4f}}} v(vctn)={{vdd/2{-vd / 2:+.4f}}} v(vcm)={{vdd/2}}",
        "+ v(vb1)={vdd/2+0.4} v(vb2)={vdd/2-0.4}",
        ".control",
        "set num_threads=1",
        "op",
        "print v(vctp) v(vctn) v(xcp.cmfb) v(vcm)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def deck(header, netlist, band, icp, clock_shift, preset, stop=STOP):
    lines = circuit(header, netlist, band, icp, clock_shift)
    vctp, vctn, cmfb = preset
    lines += [
        "* Direct Newton steps at the operating point overflow the varactor model's cosh.",
        ".options noopiter",
        "* The CMFB output slews slowly, so it starts from its settled value with the lines.",
        f".ic v(vctp)={vctp:.5f} v(vctn)={vctn:.5f} v(xcp.cmfb)={cmfb:.5f}",
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {stop:.4e} 0 {TIME_STEP:g}",
        "set wr_singlescale",
        "wrdata waves.txt v(ref_in) v(fb) v(vctp) v(vctn) v(vcm)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_folder(folder):
    """A run folder whose .spiceinit sets one thread and the kit switch."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


# OSCILLATOR GAIN AND PUMP CODE

def oscillator(folder, band, vd):
    """Kvco at the lock point and the pump code that the controller's trim picks there."""
    points = (-TRIM_VD, 0.0, TRIM_VD, vd - GAIN_STEP, vd + GAIN_STEP)
    jobs = [(band, point, 0.0, vcobench.TUNE_STOP, vcobench.WINDOW) for point in points]
    trim_low, trim_centre, trim_high, low, high = vcobench.run_all(run_folder(folder / "oscillator"), jobs)
    gain = (high - low) / (2 * GAIN_STEP)
    if trim_high <= trim_low or gain <= 0:
        raise BenchError(f"band {band} does not rise with vd around the lock point")
    try:
        code = loopbench.pump_code(model.fit_band(trim_low, trim_centre, trim_high, TRIM_VD), vd)
    except loopbench.CalibrationError as error:
        raise BenchError(str(error)) from None
    return gain, code


# LOCKED RUN

def preset(folder, header, netlist, band, icp, vd, name="preset"):
    """vctp, vctn, the CMFB output and vcm at the operating point of preset_deck."""
    try:
        log = ngspice.run(preset_deck(header, netlist, band, icp, vd), run_folder(folder / name), name)
    except ngspice.NgspiceError:
        # Gmin or source stepping can overflow the varactor model's cosh on its way and still
        # converge. That message alone is accepted, and only once the stepping has completed.
        log = (folder / name / f"{name}.log").read_text(errors="replace")
        errors = ngspice.log_errors(log)
        if not errors or not all("out of range for cosh" in line for line in errors) \
                or "stepping completed" not in log:
            raise
    values = {}
    for node in ("vctp", "vctn", "xcp.cmfb", "vcm"):
        match = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)", log, re.M)
        if not match:
            raise BenchError(f"the {name} run printed no value for v({node})")
        values[node] = float(match.group(1))
    return values["vctp"], values["vctn"], values["xcp.cmfb"], values["vcm"]


def common_mode(point):
    """Common mode of the lines above vcm at an operating point from preset."""
    vctp, vctn, _, vcm = point
    return (vctp + vctn) / 2 - vcm


def divider_delay(folder, header, netlist):
    """Delay from a divider clock edge to fb at the detector pin, taken against ref's own path."""
    name = "delay"
    ngspice.run(delay_deck(header, netlist), run_folder(folder / name), name)
    table = ngspice.read_table(folder / name / "waves.txt")
    if table.shape[1] != 3:
        raise BenchError(f"{name}: waves.txt has {table.shape[1]} columns, expected time, ref and fb")
    return pin_skew(table, DIVIDER_RELEASE) - DELAY_SHIFT


def pin_skew(table, after):
    """Mean time by which fb follows ref at the detector pins, over the edges after a time."""
    time, reference, feedback = table[:, 0], table[:, 1], table[:, 2]
    level = 0.5 * max(reference.max(), feedback.max())
    rises = measure.crossings(time, reference, level)
    edges = measure.crossings(time, feedback, level)
    rises = rises[(rises > after) & (rises < time[-1] - REFERENCE_PERIOD / 2)]
    edges = edges[edges > after - REFERENCE_PERIOD / 2]
    if rises.size < 2 or edges.size < 2:
        raise BenchError(f"fewer than two reference or fb edges after {after:g} s")
    _, errors = measure.edge_errors(rises, edges)
    return float(np.mean(errors))


def locked_run(folder, header, netlist, band, icp, clock_shift, lines, stop=STOP, prefix="shift"):
    name = f"{prefix}_{clock_shift * 1e12:+.1f}ps".replace("+", "p").replace("-", "m").replace(".", "_")
    log = ngspice.run(deck(header, netlist, band, icp, clock_shift, lines, stop), run_folder(folder / name), name)
    cpu = re.search(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    table = ngspice.read_table(folder / name / "waves.txt")
    time = table[:, 0]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run stopped at {time[-1]:g} s")
    try:
        figures = lock_figures(table)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None
    return {"shift": clock_shift, "cpu": float(cpu.group(1)) if cpu else None, **figures}


def lock_figures(table):
    """Skew at the detector pins, drift of vd, its tones and the lines' common mode over the last cycles."""
    if table.shape[1] != len(LOCKED_COLUMNS):
        raise BenchError(f"waves.txt has {table.shape[1]} columns, expected {', '.join(LOCKED_COLUMNS)}")
    time, vctp, vctn, vcm = table[:, 0], table[:, 3], table[:, 4], table[:, 5]
    vd = vctp - vctn
    common = (vctp + vctn) / 2 - vcm
    return {
        "skew": pin_skew(table, time[-1] - DRIFT_CYCLES * REFERENCE_PERIOD),
        "drift": spectrum.drift(time, vd, REFERENCE_HZ, DRIFT_CYCLES),
        "vd": float(np.mean(spectrum.cycle_means(time, vd, REFERENCE_HZ, RIPPLE_CYCLES))),
        "amplitudes": spectrum.tone_amplitudes(time, vd, REFERENCE_HZ, HARMONICS, RIPPLE_CYCLES),
        "common_mode": float(np.mean(spectrum.cycle_means(time, common, REFERENCE_HZ, DRIFT_CYCLES))),
    }


# PHASE SEARCH

def next_skew(points):
    """Skew at which the drift should vanish.

    The secant runs through the nearest runs on either side of zero drift once there are such,
    and otherwise through the two runs nearest zero drift. A single run steps along the typical
    slope of the drift.
    """
    if not points:
        raise BenchError("the phase search needs a run to start")
    if len(points) == 1:
        return points[0]["skew"] - points[0]["drift"] / STEP_SLOPE
    rising = [point for point in points if point["drift"] > 0]
    falling = [point for point in points if point["drift"] < 0]
    if rising and falling:
        pair = [min(rising, key=lambda point: point["drift"]), max(falling, key=lambda point: point["drift"])]
    else:
        pair = sorted(points, key=lambda point: abs(point["drift"]))[:2]
    (skew_a, drift_a), (skew_b, drift_b) = [(point["skew"], point["drift"]) for point in pair]
    if skew_a == skew_b or drift_a == drift_b:
        raise BenchError("two runs of the phase search gave the same skew or drift")
    slope = (drift_b - drift_a) / (skew_b - skew_a)
    return skew_a - drift_a / slope


def shift_for(points, skew):
    """Clock shift that puts fb at skew, taken from the run whose skew lies nearest."""
    nearest = min(points, key=lambda point: abs(point["skew"] - skew))
    return nearest["shift"] + skew - nearest["skew"]


def balance(points):
    """Runs that pin the balance point: one that holds the lines still, or a close pair either side of it."""
    best = min(points, key=lambda point: abs(point["drift"]))
    if abs(best["drift"]) <= STILL_DRIFT:
        return [best]
    rising = [point for point in points if point["drift"] > 0]
    falling = [point for point in points if point["drift"] < 0]
    if rising and falling:
        above = min(rising, key=lambda point: point["drift"])
        below = max(falling, key=lambda point: point["drift"])
        if abs(above["skew"] - below["skew"]) <= BRACKET_SKEW:
            return [above, below]
    return None


def first_skews(corner, process):
    """Skews of the first runs, from the balance on record for the corner or else its process."""
    return BALANCE_SKEWS.get(corner) or BALANCE_SKEWS.get(process) or SEARCH_SKEWS


def search(run, first_shifts):
    """Bounded secant search for the clock shift that holds the lines still.

    Near the balance point the drift can change steeply with skew, so two runs that lie either
    side of it and close together also end the search. Returns the runs that pin the balance
    point and every run made.
    """
    points = list(run(first_shifts))
    while len(points) < SEARCH_RUNS and balance(points) is None:
        points += run([shift_for(points, next_skew(points))])
    found = balance(points)
    if found is None:
        best = min(points, key=lambda point: abs(point["drift"]))
        raise BenchError(f"after {len(points)} runs vd still drifts by {best['drift'] * 1e-3:.2f} mV/us")
    return found, points


# TUNING CMRR AT THE PUMP'S COMMON MODE

def range_points(folder, header, netlist, band, icp, settle):
    """settle's result and the operating points of preset_deck at each vd of vcobench.CMRR_VD.

    settle runs in the same pool of WORKERS, so the operating points take the other worker while it
    runs and both once it has finished.
    """
    names = [f"op_vd{vd:+.2f}".replace("+", "p").replace("-", "m").replace(".", "_") for vd in vcobench.CMRR_VD]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        settled = pool.submit(settle)
        points = [pool.submit(preset, folder, header, netlist, band, icp, vd, name)
                  for vd, name in zip(vcobench.CMRR_VD, names)]
        return settled.result(), [point.result() for point in points]


def pump_offsets(cm_range, cm_op_lock, cm_lock):
    """Line offset from vcm at each vd of vcobench.CMRR_VD.

    cm_range holds the common mode of the operating points at those vd, cm_op_lock that of the
    operating point at the lock point and cm_lock that of the locked run. The locked run's own
    shift from its operating point is carried over to every vd.
    """
    values = np.asarray(cm_range, dtype=float) + (float(cm_lock) - float(cm_op_lock))
    if values.shape != (len(vcobench.CMRR_VD),) or not np.all(np.isfinite(values)):
        raise BenchError(f"expected a finite common mode at each of the {len(vcobench.CMRR_VD)} vd points")
    return values


def pump_cm_figures(offsets, kdm, kcm):
    """Worst CMRR over the vd points and the smallest and largest line offset used."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (len(vcobench.CMRR_VD),) or np.size(kdm) != offsets.size or np.size(kcm) != offsets.size:
        raise BenchError(f"expected an offset, kdm and kcm at each of the {len(vcobench.CMRR_VD)} vd points")
    return {"cmrr": measure.cmrr_db(kdm, kcm), "low": float(offsets.min()), "high": float(offsets.max())}


def write_pump_cm(path, offsets, kdm, kcm):
    with open(path, "w") as handle:
        handle.write("vd_v,offset_v,kdm_hz_per_v,kcm_hz_per_v\n")
        for vd, offset, differential, common in zip(vcobench.CMRR_VD, offsets, kdm, kcm):
            handle.write(f"{vd:.3f},{offset:.6f},{differential:.6e},{common:.6e}\n")


# RUN

def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_PROCESS") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, process = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"]
    try:
        band, vd = iqbench.lock_point(corner, process, folder)
    except iqbench.BenchError as error:
        raise BenchError(str(error)) from None

    gain, icp = oscillator(folder, band, vd)
    lock_point = preset(folder, header, netlist, band, icp, vd)
    lines = lock_point[:3]

    def run(shifts):
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            return list(pool.map(lambda shift: locked_run(folder, header, netlist, band, icp, shift, lines), shifts))

    delay = divider_delay(folder, header, netlist)
    found, points = search(run, [skew - delay for skew in first_skews(corner, process)])
    with open(folder / "search.csv", "w") as handle:
        handle.write("shift_s,skew_s,drift_v_per_s,vd_v\n")
        for point in points:
            handle.write(f"{point['shift']:.4e},{point['skew']:.4e},{point['drift']:.4e},{point['vd']:.5f}\n")

    # the worse of the runs that pin the balance point
    spurs = [spectrum.worst_spur(gain, point["amplitudes"], REFERENCE_HZ) for point in found]
    worst = int(np.argmax([level for level, _ in spurs]))
    level, harmonic = spurs[worst]
    offset = found[0]["skew"] if len(found) == 1 else next_skew(found)
    print(f"spur_dbc = {level:.2f}")
    print(f"spur_harmonic = {harmonic}")
    print(f"ripple_mv = {found[worst]['amplitudes'][0] * 1e3:.4f}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"icp = {icp}")
    print(f"offset_ps = {offset * 1e12:.2f}")
    print(f"drift_mv_per_us = {found[worst]['drift'] * 1e-3:.3f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"search_runs = {len(points)}")
    if all(point["cpu"] is not None for point in points):
        print(f"locked_cpu_s = {sum(point['cpu'] for point in points):.1f}")

    # TUNING CMRR AT THE PUMP'S COMMON MODE
    # The oscillator runs take the lines at the common mode of a longer locked run at the balance
    # point, carried over the range by operating points of the same deck.
    cm_folder = run_folder(folder / "pump_cm")
    balance_shift = shift_for(points, offset)
    settled, range_ops = range_points(
        cm_folder, header, netlist, band, icp,
        lambda: locked_run(cm_folder, header, netlist, band, icp, balance_shift, lines, COMMON_MODE_STOP, "settle"))
    cm_lock = settled["common_mode"]
    cm_range = [common_mode(point) for point in range_ops]
    offsets = pump_offsets(cm_range, common_mode(lock_point), cm_lock)
    kdm, kcm = vcobench.gain_points(cm_folder, band, offsets)
    write_pump_cm(folder / "pump_cm.csv", offsets, kdm, kcm)
    figures = pump_cm_figures(offsets, kdm, kcm)
    print(f"cmrr_pump_cm_db = {figures['cmrr']:.1f}")
    print(f"cm_lock_mv = {cm_lock * 1e3:.2f}")
    print(f"cm_short_mv = {np.mean([point['common_mode'] for point in found]) * 1e3:.2f}")
    print(f"cm_low_mv = {figures['low'] * 1e3:.2f}")
    print(f"cm_high_mv = {figures['high'] * 1e3:.2f}")
    print(f"spice_cpu_s = {ngspice.children_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ngspice.NgspiceError, vcobench.BenchError, OSError) as error:
        # the sign-off tool reads any line with an equals sign as a figure
        print(f"spur bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)

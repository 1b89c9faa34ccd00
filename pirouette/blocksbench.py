import csv
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from pirouette import cosim, loopbench, measure, model, ngspice, noise, vcobench, wake

TRIM_VD = 0.3
TRIM_TARGET = model.TRIM_TARGET
PULSE_SKEW = 100e-12          # lock-sized pulses for the pump gain
PUMP_STEP = 10e-12            # the gain reads 0.6 % lower at 15 ps and 7 % lower at 50 ps
PUMP_TAIL = 1e-9              # after the last reference edge
FB_PATH_DELAY = 105e-12       # the fb driver's inverter and 50 ohm, against the reference's 50 ohm alone
GAIN_FIRST_EDGE = 8e-9
CYCLE_SKEWS = [0.0, 0.0, 1, 1, 1, 1, 0.0, 0.0, -1, -1, -1, -1, 0.0]   # in units of PULSE_SKEW
FILTER_FREQUENCIES = np.logspace(4, 9, 26)
FIT_BAND = (1e5, 1e8)


class BenchError(RuntimeError):
    """The blocks bench could not produce a figure."""


# OSCILLATOR CALIBRATION
# The controller's own points: the band search at vd = 0, the trim points of the band it finds,
# and those of the neighbour when that lock point lies beyond 0.15 V. The bench adds vd = 0 of
# the chosen band's neighbours, which bound its accepted lock points. Bands the controller never
# visits are not run.

NEIGHBOUR_VD = 0.15           # the controller trims the neighbour beyond this lock point (n >= 64)


class MissingBand(Exception):
    """A model step read a band whose points the bench has not run yet."""

    def __init__(self, band, centre_only=False):
        super().__init__(f"band {band} has not been run")
        self.band = band
        self.centre_only = centre_only


@dataclass
class CentreOnly:
    """A band run at vd = 0 alone, as the search and the neighbour steps read it."""
    band: int
    centre: float

    def frequency(self, vd):
        raise MissingBand(self.band)

    gain = vd_at = frequency


@dataclass
class NotRun:
    band: int

    @property
    def centre(self):
        raise MissingBand(self.band, centre_only=True)

    def frequency(self, vd):
        raise MissingBand(self.band)

    gain = vd_at = frequency


class TuningPoints:
    """Oscillator frequencies at (band, vd) of one corner, each point run once."""

    def __init__(self, folder):
        self.folder = folder
        self.frequencies = {}

    def measure(self, points):
        missing = [point for point in dict.fromkeys(points) if point not in self.frequencies]
        jobs = [(band, vd, 0.0, vcobench.TUNE_STOP, vcobench.WINDOW) for band, vd in missing]
        self.frequencies.update(zip(missing, vcobench.run_all(self.folder, jobs)))
        return [self.frequencies[point] for point in points]

    def fit(self, band):
        low, centre, high = self.measure([(band, -TRIM_VD), (band, 0.0), (band, TRIM_VD)])
        return model.fit_band(low, centre, high, TRIM_VD)

    def fits(self):
        """A BandFit for each band with its three points, its centre alone for a band run at vd = 0
        only, and NotRun for the others."""
        fits = []
        for band in vcobench.BANDS:
            if all((band, vd) in self.frequencies for vd in (-TRIM_VD, 0.0, TRIM_VD)):
                fits.append(self.fit(band))
            elif (band, 0.0) in self.frequencies:
                fits.append(CentreOnly(band=band, centre=self.frequencies[(band, 0.0)]))
            else:
                fits.append(NotRun(band=band))
        return fits


def fit_from_report(band, entry):
    if entry is None:
        return NotRun(band=band)
    if set(entry) == {"centre"}:
        return CentreOnly(band=band, centre=entry["centre"])
    return model.BandFit(**entry)


def fit_to_report(fit):
    if isinstance(fit, NotRun):
        return None
    if isinstance(fit, CentreOnly):
        return {"centre": fit.centre}
    return asdict(fit)


def search(points, parameters):
    """Binary search MSB first at vd = 0, keeping a bit while the count is not above the window."""
    band = 0
    for bit in (2, 1, 0):
        trial = band | 1 << bit
        centre, = points.measure([(trial, 0.0)])
        if model.count(centre, model.SEARCH_WINDOW, parameters) <= model.SEARCH_WINDOW:
            band = trial
    return band


def calibrate(corner):
    """Band and tuning points as the controller calibrates at this corner."""
    points = TuningPoints(corner.folder / "calibration")
    band = controller_band(points)
    points.measure([(b, 0.0) for b in (band - 1, band + 1) if b in vcobench.BANDS])
    return band, points


def controller_band(points):
    """The band that the controller's search and trim keep, from the points they count."""
    typical = model.LoopParameters.typical()
    band = search(points, typical)
    lock, _ = model.trim_band(points.fit(band), TRIM_VD, typical, TRIM_TARGET)
    neighbour = band + (1 if lock > 0 else -1)
    if abs(lock) > NEIGHBOUR_VD and neighbour in vcobench.BANDS:
        other, _ = model.trim_band(points.fit(neighbour), TRIM_VD, typical, TRIM_TARGET)
        if abs(other) < abs(lock):
            band, lock = neighbour, other
    if abs(lock) > loopbench.LOCK_RANGE:
        raise loopbench.CalibrationError(f"calibration fails, the best band's lock point is {lock:+.3f} V")
    return band


def with_runs(points, step):
    """Run a model step on the bands measured so far, running a band's points whenever the step
    reads one that is missing."""
    while True:
        try:
            return step(points.fits())
        except MissingBand as missing:
            needed = [(missing.band, 0.0)] if missing.centre_only else \
                [(missing.band, vd) for vd in (-TRIM_VD, 0.0, TRIM_VD)]
            if all(point in points.frequencies for point in needed):
                raise
            points.measure(needed)


# SHARED DECK PARTS

def header(corner, title):
    return [title, f".include {corner.header}", f".include {corner.netlist}", ""]


def front_end(vdd, cp_enable="en", icp=3, band=4, copy_bank=True, codes=True):
    """Bias, pump, filter and both varactor ports, as in the core, with their bias loads.

    Without codes, band, icp and the hold level are left to the controller. With them, the hold
    level sits at the trim's code 64.
    """
    level = " ".join(f"level{bit}" for bit in range(7)) if not codes else "vss vss vss vss vss vss vdd"
    drivers = [
        *(f"vicp{bit} icp{bit}_set 0 {vdd if icp >> bit & 1 else 0.0:.4f}" for bit in range(3)),
        *(f"xicp{bit} icp{bit}_set vss vss vdd vdd icp{bit} sky130_fd_sc_hd__buf_2" for bit in range(3)),
        *(f"vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0.0:.4f}" for bit in range(3)),
    ]
    lines = [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"ven en_set 0 {vdd:.4f}",
        "xen en_set vss vss vdd vdd en sky130_fd_sc_hd__buf_2",
        *(drivers if codes else []),
        "xbias vdd vss en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3",
        f"+ ib_c2c vcm vhi vlo {level} bias",
        f"xcp vdd vss {cp_enable} up upb dn dnb icp0 icp1 icp2 ib_cp vcm vctp vctn cp",
        "xlf vdd vss vctp vctn vcm vhi vlo hold0 hold1 lf",
        *loopbench.bank_pair("vss", copy_bank),
        "xvarbias vdd vss en vcm vb1 vb2 varbias",
        *(f"xsink_{pin} {pin} {pin} vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
          f" nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1"
          for pin in ("ib_vco_i", "ib_vco_q", "ib_buf_i", "ib_buf_q", "ib_dbuf_i", "ib_dbuf_q", "ib_div1",
                      "ib_div2", "ib_div3", "ib_c2c")),
        "cwire_vctp vctp vss 30f",
        "cwire_vctn vctn vss 30f",
        "cwire_vcm vcm vss 40f",
    ]
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"


def level_steps(vdd, steps):
    """PWL of a logic level from (time, level) steps with 50 ps edges."""
    points = [(0.0, vdd * steps[0][1])]
    for when, level in steps[1:]:
        points += [(when, points[-1][1]), (when + 50e-12, vdd * level)]
    return pwl(points)


# PUMP RUNS
# The held standby state comes first: the pump runs with the detector in reset and the lines held.
# It presets the gain run (lines and C1 nodes at the lock point about the settled common mode, and
# the CMFB output), so the lock-sized pulses meet a settled pump. The blocks bench takes it from the
# end of its standby run, the dynamics bench and the model comparison from the standby point. An
# operating point with vd held by a floating source overflowed the varactor model at ff on the
# present pump. The fb driver is a kit inverter behind 50 ohm, as in the pump's own block decks.

def fb_source(vdd, rises):
    points = [(0.0, vdd)]
    for rise in rises:
        fall = rise + loopbench.REFERENCE_PERIOD / 2
        points += [(rise - 50e-12, vdd), (rise + 50e-12, 0.0), (fall - 50e-12, 0.0), (fall + 50e-12, vdd)]
    return [f"vfb fb_source 0 {pwl(points)}", "rfb fb_source fb_n 50",
            "xfbdrive fb_n vss vss vdd vdd fb sky130_fd_sc_hd__inv_2", "cwire_fb fb vss 15f"]


PRESETS = ("vctp", "vctn", "xlf.zero_p", "xlf.zero_n", "xcp.cmfb")


def pump_deck(corner, icp, band, presets):
    vdd = corner.vdd
    rises = [GAIN_FIRST_EDGE + k * loopbench.REFERENCE_PERIOD for k in range(len(CYCLE_SKEWS))]
    fb_rises = [rise - FB_PATH_DELAY + skew * PULSE_SKEW for rise, skew in zip(rises, CYCLE_SKEWS)]
    stop = rises[-1] + PUMP_TAIL
    hold = [".ic " + " ".join(f"v({node})={presets[node]:.5f}" for node in PRESETS)]
    analysis = [f"tran {PUMP_STEP:.3e} {stop:.6e} 0 {PUMP_STEP:.3e}", "set wr_singlescale",
                "wrdata pump.txt v(xpfd.ref_clk) v(xpfd.fb_clk) v(vctp)-v(vctn) v(xlf.zero_p)-v(xlf.zero_n)"
                " (v(vctp)+v(vctn))/2-v(vcm) v(vhi)-v(vlo) v(ref_in)"]
    lines = header(corner, "pump gain with lock-sized pulses") + front_end(vdd, icp=icp, band=band) + [
        "vhold0 hold0 0 0",
        "vhold1 hold1 0 0",
        f"vrst rst_set 0 {level_steps(vdd, [(0, 1), (GAIN_FIRST_EDGE - 2e-9, 0)])}",
        "xrst rst_set vss vss vdd vdd pfd_rst sky130_fd_sc_hd__buf_2",
        *hold,
        *loopbench.reference_source(rises, vdd),
        *fb_source(vdd, fb_rises),
        "xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd",
        ".options method=trap {options}",
        ".control",
        "set num_threads=1",
        *analysis,
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", rises


@dataclass
class PumpFit:
    pulse_gain: float
    held_step: float          # vd of the trim hold, vhi - vlo
    skew_up_ps: float
    skew_dn_ps: float
    slew: float               # V/s of the reference edge at the detector's input


def pump_run(corner, icp, band, lock_vd, filter_fit, standby, runs):
    """The pump's gain with lock-sized pulses, preset from a standby run or a standby point."""
    if abs(standby.cm_end) > wake.SETTLED_CM:
        raise BenchError(f"the line common mode is {standby.cm_end * 1e3:.0f} mV from vcm in the held "
                         f"standby state, so the pump is not settled for its gain run")
    folder = corner.folder / "pump"
    text, rises = pump_deck(corner, icp, band, standby.presets(lock_vd))
    log = run_operating_point(text, folder, "pump", runs, operating_point_check(text, PUMP_STEP))
    cpu_seconds(log, "pump")
    table = ngspice.read_table(folder / "pump.txt")
    if table.shape[1] != 8:
        raise BenchError(f"the pump run wrote {table.shape[1]} columns, expected 8")
    time_s = table[:, 0]
    level = corner.vdd / 2
    reference = measure.crossings(time_s, table[:, 1], level, "rise")
    feedback = measure.crossings(time_s, table[:, 2], level, "rise")
    reference = reference[reference > GAIN_FIRST_EDGE - 2e-9]
    feedback = feedback[feedback > GAIN_FIRST_EDGE - 2e-9]
    if reference.size < len(rises) or feedback.size < len(rises):
        raise BenchError(f"the pump run gave {reference.size} reference and {feedback.size} fb edges at the "
                         f"detector, expected {len(rises)}")
    skews = feedback[:len(rises)] - reference[:len(rises)]     # positive while the reference leads

    def charge(when):
        k = int(np.searchsorted(time_s, when))
        if k >= len(time_s):
            raise BenchError("the pump run ended before its last charge reading")
        return filter_fit.c1 * table[k, 4] + filter_fit.c2 * table[k, 3]

    # charge over each block of four pulses, read 2 ns before the reference edge that opens the next
    def block(first, last):
        before = charge(rises[first] - 2e-9)
        after = charge(rises[last + 1] - 2e-9)
        return after - before, float(np.sum(skews[first:last + 1]))

    up_charge, up_skew = block(2, 5)
    dn_charge, dn_skew = block(8, 11)
    if up_skew < 2 * PULSE_SKEW or dn_skew > -2 * PULSE_SKEW:
        raise BenchError(f"the detector saw {up_skew * 1e12:.0f} ps and {dn_skew * 1e12:.0f} ps over the up and "
                         f"dn blocks, so the blocks do not straddle the lock point")
    gain = (up_charge - dn_charge) / (2 * icp_current(icp) * (up_skew - dn_skew))
    # g carries the corner's static current too, which the V/R bias moves as 1 / R1
    if not 0.3 < gain < 3.0:
        raise BenchError(f"pump pulse gain {gain:.3f} is not plausible, so the run is not used")
    return PumpFit(pulse_gain=float(gain), held_step=float(np.median(table[:, 6])),
                   skew_up_ps=up_skew / 4 * 1e12, skew_dn_ps=dn_skew / 4 * 1e12,
                   slew=edge_slew(time_s, table[:, 7], measure.crossings(time_s, table[:, 7], level, "rise"), level))


# STANDBY AND WAKE ON THE TOP LEVEL
# The controller's RTL sequences both runs, deposited in STANDBY with the codes and the lock point
# that its trim counts give at this corner. The standby run gives the held state, which presets the
# pump's gain run and the whole-core run, and the whole-core run gives the release's residue.

def standby_deposit(fits, band, icp, held_step):
    counts = model.held_counts(fits[band], held_step, 0.0, model.LoopParameters.typical())
    lock_steps, _ = model.trim_from_counts(*counts, TRIM_TARGET, clip=True)
    return cosim.Deposit("STANDBY", 0, band, icp, point=model.controller_point(lock_steps), above=lock_steps >= 0)


def standby_run(corner, deposit, lock_vd, runs, stop=wake.STANDBY_TIME):
    lines = front_end(corner.vdd, cp_enable="cp_en", copy_bank=True, codes=False)
    return wake.standby_run(corner.folder / "standby", lines, header(corner, "standby at the held lock point"),
                            corner.netlist, corner.vdd, deposit, lock_vd, runs, record, stop)


# STANDBY POINT
# The dynamics bench and the model comparison take only the held state from standby, which is the
# DC operating point with the controller's STANDBY outputs. Those are driven here as static levels
# through kit buffers, as the controller's own output buffers drive them, so the RTL is left out.
# Both varactor instances are kept, because gmin stepping through the copy's sense sources took
# another path and overflowed the varactor model at ss in the loop bench's operating point.

POINT_NODES = (*PRESETS, "vcm", "vhi", "vlo")

# Gmin stepping overflowed the varactor model's cosh at ss with the default ramp and at ff with
# ramps of 10, 5, 3 and 2, all on the way to the same solution. A ramp of 1.5 gave a clean log at
# tt, ss and ff with node voltages equal to the printed digits, so it comes first. At ff on level
# code 8 it overflowed as well, and a ramp of 1.2 gave a clean log with the same lines to 0.01 mV.
STANDBY_POINT_OPTIONS = ("noopiter gminfactor=1.5", "noopiter gminfactor=1.2", "noopiter gminfactor=3", "noopiter")


def standby_point_deck(corner, deposit):
    vdd = corner.vdd
    controls = wake.standby_controls(deposit)
    levels = {**{f"band{bit}": deposit.band >> bit & 1 for bit in range(3)},
              **{f"icp{bit}": deposit.icp >> bit & 1 for bit in range(3)},
              **{pin: controls[pin] for pin in ("cp_en", "pfd_rst", "hold0", "hold1", *wake.LEVEL_PINS)}}
    lines = header(corner, "standby state at DC") + front_end(vdd, cp_enable="cp_en", copy_bank=False,
                                                              codes=False) + [
        *loopbench.code_drivers(levels, vdd),
        "vfb_low fb_low 0 0",
        "xpfd vdd vss en pfd_rst fb_low fb_low up upb dn dnb pfd",
        ".options {options}",
        ".control",
        "set num_threads=1",
        "op",
        *(f"print v({node})" for node in POINT_NODES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class StandbyPoint:
    """The held standby state at DC, named as pump_run and the level error read a standby run."""
    level: int
    above: bool
    vd_end: float                # held vd
    target_end: float            # vhi - vlo
    cm_end: float                # lines' common mode less vcm
    line_mean_end: float
    cmfb_end: float
    nodes: dict

    def presets(self, lock_vd):
        return wake.held_presets(self.line_mean_end, self.cmfb_end, lock_vd)


def standby_point(corner, deposit, runs, name="standby_point"):
    log = run_operating_point(standby_point_deck(corner, deposit), corner.folder / name, name, runs,
                              option_sets=STANDBY_POINT_OPTIONS)
    nodes = {node: loopbench.printed_value(log, f"v({node})", "the standby point") for node in POINT_NODES}
    line_mean = (nodes["vctp"] + nodes["vctn"]) / 2
    return StandbyPoint(level=deposit.level, above=bool(deposit.above), vd_end=nodes["vctp"] - nodes["vctn"],
                        target_end=nodes["vhi"] - nodes["vlo"], cm_end=line_mean - nodes["vcm"],
                        line_mean_end=line_mean, cmfb_end=nodes["xcp.cmfb"], nodes=nodes)


# The controller takes its trim counts with the lines held at vhi and vlo on the trim's own level
# code, so its lock point and hold level are in units of that step, which is 0.21 V at sscold and
# 0.31 V at ff. The deposit is solved in the same step, read here at DC.

def trim_step(corner, band, icp, runs):
    deposit = cosim.Deposit("STANDBY", 0, band, icp, point=2 * model.LEVEL_FULL, above=True)
    return standby_point(corner, deposit, runs, "trim_point").target_end


def standby_power(corner, deposit, runs):
    return wake.standby_power(corner.folder / "standby_power", header(corner, "standby power of the top level"),
                              cosim.top_level_lines(), corner.vdd, deposit, runs, record)


def wake_run(corner, deposit, standby, runs):
    return wake.whole_run(corner.folder / "wake", header(corner, "wake of the top level"), cosim.top_level_lines(),
                          corner.vdd, deposit, standby, runs, record)


def edge_slew(time_s, value, edges, level):
    """Mean slope (V/s) at the crossings, over 20 ps either side."""
    slopes = []
    for edge in edges:
        low, high = np.interp([edge - 20e-12, edge + 20e-12], time_s, value)
        slopes.append((high - low) / 40e-12)
    slope = float(np.mean(slopes))
    if not slope > 0:
        raise BenchError("the detector's reference edge does not rise")
    return slope


def icp_current(code):
    return (code + 1) * 50e-6


# FILTER AND LOOP NOISE
# Each line is held at vcm +/- vd/2 of the lock point through 1 kH, a short at DC and open above a
# few hertz, so the filter floats for AC and noise as in the loop. A floating vd source alone left
# the common mode to the pump's feedback, and the operating point then overflowed the varactor
# model at some corners. Differential test currents give the half impedance, and .noise of vd
# gives the open-loop noise of pump, filter and bias together.

def filter_deck(corner, icp, band, lock_vd, noise=True):
    vdd = corner.vdd
    # a copied Q bank would add noise correlated with the I bank's, so the noise run keeps both
    lines = header(corner, "filter impedance and loop noise") + front_end(vdd, icp=icp, band=band,
                                                                          copy_bank=not noise) + [
        "vhold0 hold0 0 0",
        "vhold1 hold1 0 0",
        f"vrst pfd_rst 0 {vdd:.4f}",
        "vref ref_in 0 0",
        "vfb fb 0 0",
        "xpfd vdd vss en pfd_rst ref_in fb up upb dn dnb pfd",
        f"vset_p set_p 0 {vdd / 2 + lock_vd / 2:.4f}",
        f"vset_n set_n 0 {vdd / 2 - lock_vd / 2:.4f}",
        "lset_p set_p vctp 1k",
        "lset_n set_n vctn 1k",
        "itest_p 0 vctp dc 0 ac 1",
        "itest_n 0 vctn dc 0 ac 1 180",
        ".options method=trap {options}",
        ".control",
        "set num_threads=1",
        f"ac dec 5 {FILTER_FREQUENCIES[0]:.3e} {FILTER_FREQUENCIES[-1]:.3e}",
        "let zr = real((v(vctp)-v(vctn))/2)",
        "let zi = imag((v(vctp)-v(vctn))/2)",
        "wrdata impedance.txt zr zi",
        *(["noise v(vctp,vctn) itest_p dec 5 1e4 1e8", "setplot noise1", "wrdata loopnoise.txt onoise_spectrum"]
          if noise else []),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def detector_deck(corner):
    """The detector's input buffer behind 50 ohm, biased at its threshold for .noise."""
    vdd = corner.vdd
    lines = header(corner, "detector input noise") + [
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vthr thr_source 0 dc 0.9 ac 1",
        "rthr thr_source thr 50",
        "xthr thr vss vss vdd vdd thr_out sky130_fd_sc_hd__buf_2",
        "xload thr_out vdd vdd vss vss vdd vdd load_q sky130_fd_sc_hd__dfrtp_1",
        ".control",
        "set num_threads=1",
        f"dc vthr 0 {vdd:.3f} 0.001",
        f"meas dc threshold when v(thr_out)={vdd / 2:.4f}",
        "alter vthr dc = $&threshold",
        f"noise v(thr_out) vthr dec 10 {DETECTOR_BAND[0]:.3e} {DETECTOR_BAND[1] * 1.3:.3e}",
        "setplot noise1",
        "wrdata detector.txt inoise_spectrum",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class FilterFit:
    r1: float
    c1: float
    c2: float
    rms_error: float


def fit_filter(frequencies, impedance):
    """R1, C1 and C2 of one half from its measured impedance."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.size < 6 or frequencies.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise BenchError("the filter impedance needs at least six finite points")
    s = 2j * np.pi * frequencies

    def half(values):
        r1, c1, c2 = np.exp(values)
        return model.LinearLoop(icp=1, kvco=1, r1=r1, c1=c1, c2=c2).filter_impedance(s)

    def residual(values):
        ratio = np.log(half(values) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, np.log([12e3, 24e-12, 1.2e-12]))
    r1, c1, c2 = np.exp(result.x)
    error = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    if error > 0.05:
        raise BenchError(f"the filter impedance does not fit R1 with C1 and C2 (rms log error {error:.3f})")
    return FilterFit(r1=float(r1), c1=float(c1), c2=float(c2), rms_error=error)


# Gmin stepping at these operating points can overflow the varactor model's cosh on one set of
# options and not on another, and ngspice logs that as an error even when it recovers. Each set
# is tried in turn; gmin of 0.1 nS is far below the filter's admittance above 10 kHz.
OPERATING_POINT_OPTIONS = ("noopiter", "noopiter gmin=1e-10", "noopiter itl1=1000", "noopiter gmin=1e-10 itl1=1000")


def run_operating_point(text, folder, name, runs=None, check=None, option_sets=OPERATING_POINT_OPTIONS):
    """Run a deck whose .options line holds {options}, with each set of options until one is clean.

    check is the same deck with a transient of two steps. It is run first with each set, so a set
    whose operating point overflows is dropped before the long transient is spent on it.
    """
    errors = []
    for options in option_sets:
        deck = name
        try:
            if check is not None:
                deck = f"{name}_check"
                log = ngspice.run(check.replace("{options}", options), folder, deck)
                record(runs, deck, log)
                deck = name
            log = ngspice.run(text.replace("{options}", options), folder, name)
            record(runs, name, log)
            return log
        except ngspice.NgspiceError as error:
            if not varactor_overflow(error, Path(folder) / f"{deck}.log"):
                raise
            errors.append(options)
    raise BenchError(f"{name}: the operating point overflowed the varactor model with every option set "
                     f"({'; '.join(errors)})")


def varactor_overflow(error, log):
    # A short run that overflowed also ends with "no simulations run", which ngspice prints ahead of
    # the log, so the log itself is searched as well as the error.
    overflow = "out of range for cosh"
    return overflow in str(error) or (log.is_file() and overflow in log.read_text(errors="replace"))


def operating_point_check(text, step):
    """The deck with its transient cut to two steps and its tables written to check_*.txt."""
    lines = []
    for line in text.splitlines():
        if line.startswith("tran "):
            line = f"tran {step:.3e} {2 * step:.3e} 0 {step:.3e}"
        elif line.startswith("wrdata "):
            line = re.sub(r"^wrdata (\S+)", r"wrdata check_\1", line)
        lines.append(line)
    if sum(line.startswith("tran ") for line in lines) != 1:
        raise BenchError("the operating point check needs a deck with one transient")
    return "\n".join(lines) + "\n"


def filter_run(corner, icp, band, lock_vd, runs, noise=True):
    folder = corner.folder / "filter"
    run_operating_point(filter_deck(corner, icp, band, lock_vd, noise), folder, "filter", runs)
    table = ngspice.read_table(folder / "impedance.txt")
    # below 100 kHz the pump's output conductance shows, which the loop never sees
    band = (table[:, 0] >= FIT_BAND[0]) & (table[:, 0] <= FIT_BAND[1])
    fit = fit_filter(table[band, 0], table[band, 1] + 1j * table[band, 3])
    if not noise:
        return fit, None
    spectrum = ngspice.read_table(folder / "loopnoise.txt")
    return fit, spectrum[:, [0, 1]]


def cpu_seconds(log, name, required=True):
    found = re.findall(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    if not found:
        if required:
            raise BenchError(f"{name} printed no analysis time")
        return 0.0
    return float(found[-1])


def log_count(log, label):
    found = re.findall(rf"^{label}\s*=\s*(\d+)", log, re.M)
    return int(found[-1]) if found else 0


def record(runs, name, log, required=False):
    """Add the analysis time, time points and Newton iterations of one ngspice log to runs[name]."""
    if runs is None:
        return
    entry = runs.setdefault(name, {"cpu_s": 0.0, "time_points": 0, "iterations": 0})
    entry["cpu_s"] += cpu_seconds(log, name, required)
    entry["time_points"] += log_count(log, "Transient timepoints")
    entry["iterations"] += log_count(log, "Total iterations")


# OSCILLATOR NOISE
# One transient of the oscillator level takes small charge kicks into the I tank at spread phases
# of the cycle. The core alone then has its tank nodes forced to points across the cycle for .noise.

KICK_CHARGE = 10e-15
KICK_WIDTH = 15e-12           # flat part; the edges add 5 ps each side
KICK_FIRST = 14e-9
KICK_SPACING = 2.51e-9        # about 8.03 cycles at 3.2 GHz, so the kicks walk across the cycle
KICKS = 30
BIAS_PHASES = 8
NOISE_FREQUENCIES = (1e4, 1e8)
# The buffer's gain at its threshold is far higher than during a 100 ps edge, so its noise is
# referred to the input and taken over the edge's own bandwidth, 0.35 / 100 ps.
DETECTOR_BAND = (1e6, 0.35 / loopbench.REFERENCE_EDGE)


def kick_times():
    return [KICK_FIRST + k * KICK_SPACING for k in range(KICKS)]


def kick_deck(band, vd):
    amplitude = KICK_CHARGE / (KICK_WIDTH + 5e-12)
    points = [(0.0, 0.0)]
    for when in kick_times():
        points += [(when - 5e-12, 0.0), (when, amplitude), (when + KICK_WIDTH, amplitude),
                   (when + KICK_WIDTH + 5e-12, 0.0)]
    stop = kick_times()[-1] + 2.5e-9
    text = vcobench.deck("kicks", band, vd, 0.0, stop)
    kick = f"ikick xq.ip xq.in {pwl_precise(points)}"
    text = text.replace(".options method=trap", "* CHARGE KICKS INTO THE I TANK\n" + kick + "\n\n.options method=trap")
    text = text.replace("wrdata kicks.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)",
                        "wrdata kicks.txt v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn) (v(xq.ip)+v(xq.in))/2 "
                        "(v(xq.qp)+v(xq.qn))/2\nrusage all")
    return text, stop


def pwl_precise(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in points) + ")"


def core_noise_deck(corner, amplitude, common_i, common_q):
    lines = header(corner, "oscillator core noise at points across the cycle") + [
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "iib_i vdd ib_vco_i 50u",
        "iib_q vdd ib_vco_q 50u",
        f"vip ip 0 dc {common_i:.4f} ac 1",
        f"vin in 0 dc {common_i:.4f}",
        f"vqp qp 0 dc {common_q:.4f}",
        f"vqn qn 0 dc {common_q:.4f}",
        "xcore vdd 0 en ip in qp qn ib_vco_i ib_vco_q qvco_core",
        "* differential noise current into the I tank, (i(vip) - i(vin)) / 2",
        "hsense_p sense_p 0 vip 0.5",
        "hsense sense sense_p vin -0.5",
        ".control",
        "set num_threads=1",
    ]
    for k in range(BIAS_PHASES):
        theta = 2 * np.pi * k / BIAS_PHASES
        i_half = amplitude / 2 * np.cos(theta)
        q_half = amplitude / 2 * np.sin(theta)
        lines += [
            f"alter vip dc = {common_i + i_half:.5f}",
            f"alter vin dc = {common_i - i_half:.5f}",
            f"alter vqp dc = {common_q + q_half:.5f}",
            f"alter vqn dc = {common_q - q_half:.5f}",
            f"noise v(sense) vip dec 5 {NOISE_FREQUENCIES[0]:.3e} {NOISE_FREQUENCIES[1]:.3e}",
            f"setplot noise{2 * k + 1}",
            f"wrdata core{k}.txt onoise_spectrum",
        ]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class OscillatorNoise:
    phases: list
    sensitivities: list       # rad/C
    amplitude: float          # V, peak differential
    frequencies: list
    core: list                # A^2/Hz at each bias phase and frequency


def oscillator_noise(corner, band, vd, runs):
    folder = corner.folder / "oscillator"
    text, stop = kick_deck(band, vd)
    log = ngspice.run(text, folder, "kicks")
    cpu_seconds(log, "kicks")
    record(runs, "kicks", log)
    table = ngspice.read_table(folder / "kicks.txt")
    if table.shape[1] != 8:
        raise BenchError(f"the kick run wrote {table.shape[1]} columns, expected 8")
    time_s, differential = table[:, 0], table[:, 1]
    quiet = (time_s > KICK_FIRST - 3e-9) & (time_s < KICK_FIRST - 0.1e-9)
    amplitude = float((differential[quiet].max() - differential[quiet].min()) / 2)
    common_i = float(np.mean(table[quiet, 5]))
    common_q = float(np.mean(table[quiet, 7]))
    if not 0.2 < amplitude < 2.0:
        raise BenchError(f"the oscillator swing before the kicks is {amplitude:.3f} V, so it is not running")
    phases, sensitivities = noise.kick_sensitivities(time_s, differential, kick_times(), KICK_CHARGE)

    log = ngspice.run(core_noise_deck(corner, amplitude, common_i, common_q), folder, "core")
    record(runs, "core", log)
    spectra = [ngspice.read_table(folder / f"core{k}.txt") for k in range(BIAS_PHASES)]
    frequencies = spectra[0][:, 0]
    core = [(spectrum[:, 1] ** 2).tolist() for spectrum in spectra]
    return OscillatorNoise(phases=phases.tolist(), sensitivities=sensitivities.tolist(), amplitude=amplitude,
                           frequencies=frequencies.tolist(), core=core)


def detector_run(corner, runs):
    """Input-referred noise (V^2) of the detector's input buffer and its 50 ohm source, at the
    buffer's threshold, over the bandwidth of a 100 ps edge."""
    folder = corner.folder / "detector"
    ngspice.run(detector_deck(corner), folder, "detector")
    table = ngspice.read_table(folder / "detector.txt")
    if table.shape[1] < 2 or table[-1, 0] < DETECTOR_BAND[1] * 0.99:
        raise BenchError("the detector noise run did not cover its band")
    return noise.integrate_power_law(table[:, 0], table[:, 1] ** 2, *DETECTOR_BAND)


# JITTER
# ngspice devices are silent in transient, so this is an estimate: the oscillator from kicked
# sensitivities and core .noise, the loop's own sources from .noise, each shaped by the loop.

OFFSETS = np.logspace(4, np.log10(50e6), 60)
COIL_INDUCTANCE = 2e-9         # differential, spice/coil.spice


def jitter_estimate(corner, linear, oscillator, loop_noise, detector_v2, slew):
    """Integrated jitter, its parts and the detector's edge jitter, and phase_noise.csv in the run folder."""
    temperature = temperature_k(corner)
    offsets = OFFSETS
    core = np.array(oscillator.core)
    frequencies = np.array(oscillator.frequencies)
    white = core[:, -1] + noise.tank_loss_current(loopbench.TARGET_HZ, COIL_INDUCTANCE, coil_q(corner), temperature)
    excess = np.clip(core - core[:, -1:], 0.0, None)

    def flicker(f):
        return np.sqrt(np.array([np.interp(np.log(f), np.log(frequencies), row) for row in excess]))

    bias = 2 * np.pi * np.arange(BIAS_PHASES) / BIAS_PHASES
    free = noise.oscillator_density(offsets, oscillator.phases, oscillator.sensitivities, bias, white, flicker)
    control = np.exp(np.interp(np.log(offsets), np.log(loop_noise[:, 0]), np.log(loop_noise[:, 1] ** 2)))
    resistor = noise.resistor_density(linear, offsets, temperature)
    sigma = np.sqrt(detector_v2) / slew
    densities = noise.shaped_densities(linear, offsets, free, control, resistor,
                                       noise.edge_density(sigma, linear.reference_hz), loopbench.TARGET_HZ)
    total = sum(densities.values())
    parts = {name: noise.jitter_from_phase_density(offsets, value, loopbench.TARGET_HZ)
             for name, value in densities.items()}
    with open(corner.folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = list(densities)
        writer.writerow(["offset_hz", *(f"{name}_dbc" for name in names), "total_dbc", "free_oscillator_dbc"])
        for k, f in enumerate(offsets):
            writer.writerow([f"{f:.6e}", *(f"{noise.to_dbc(densities[name][k]):.3f}" for name in names),
                             f"{noise.to_dbc(total[k]):.3f}", f"{noise.to_dbc(free[k]):.3f}"])
    return noise.jitter_from_phase_density(offsets, total, loopbench.TARGET_HZ), parts, sigma


def header_value(corner, pattern, name):
    """A number that the corner's header sets, such as the coil Q or the temperature."""
    found = re.findall(pattern, Path(corner.header).read_text(errors="replace"), re.M | re.I)
    if not found:
        raise BenchError(f"the corner header sets no {name}")
    return float(found[-1])


def coil_q(corner):
    return header_value(corner, r"^\.param\s+coil_q\s*=\s*(\S+)", "coil_q")


def temperature_k(corner):
    return header_value(corner, r"^\.temp\s+(\S+)", ".temp") + 273.15


# MODEL FIGURES

def corner_parameters(filter_fit, pump_fit):
    return model.LoopParameters.typical(r1=filter_fit.r1, c1=filter_fit.c1, c2=filter_fit.c2,
                                        pulse_gain=pump_fit.pulse_gain,
                                        hold_level=pump_fit.held_step)


# LOOP COMPARISON
# The loop bench hands over its settling run. The model is fitted at the same corner from its own
# pump and filter runs, takes the settling run's oscillator curve, and repeats the 1 ns step.

def read_phase_error(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"time_s", "error_s"} <= set(reader.fieldnames):
            raise BenchError(f"{path} needs the columns time_s and error_s")
        try:
            rows = [(float(row["time_s"]), float(row["error_s"])) for row in reader]
        except (TypeError, ValueError):
            raise BenchError(f"{path} holds a value that is not a number") from None
    table = np.array(rows, dtype=float).reshape(-1, 2)
    if table.shape[0] < 30 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} needs at least 30 finite rows")
    return table[:, 0], table[:, 1]


def step_figures(times, errors, step_time, hold_cycles=20):
    """Settling time to 20 ps about the final error, and the peak error after the step."""
    final = float(np.median(errors[-hold_cycles:]))
    settle = measure.settling_time(times, errors - final, loopbench.LOCK_TOLERANCE, step_time)
    peak, _ = measure.peak_error(times, errors, step_time)
    return settle, peak


def compare(model_figures, transistor_figures):
    """Percent differences of the model's settling time and peak error from the transistors'."""
    (model_settle, model_peak), (settle, peak) = model_figures, transistor_figures
    if not settle > 0 or not peak > 0:
        raise BenchError("the transistor run has no settling time or peak error to compare with")
    return {"settle_error_pct": 100 * abs(model_settle - settle) / settle,
            "peak_error_pct": 100 * abs(model_peak - peak) / peak}


def loop_comparison(folder, header, netlist, corner, vdd, calibration, phase_error_csv, step_time):
    """Model against transistors on the settling run's phase step; returns settle_error_pct and
    peak_error_pct with the figures behind them."""
    times, errors = read_phase_error(phase_error_csv)
    transistor = step_figures(times, errors, step_time)

    run = loopbench.Corner(folder=Path(folder) / "model", header=Path(header), netlist=Path(netlist), name=corner,
                           vdd=float(vdd))
    run.folder.mkdir(parents=True, exist_ok=True)
    runs = {}
    filter_fit, _ = filter_run(run, calibration.icp, calibration.band, calibration.vd, runs)
    c0, c1, c2 = calibration.coefficients
    fits = [model.BandFit(centre=c0, slope=c1, curvature=c2)] * len(vcobench.BANDS)
    held_step = trim_step(run, calibration.band, calibration.icp, runs)
    deposit = standby_deposit(fits, calibration.band, calibration.icp, held_step)
    standby = standby_point(run, deposit, runs)
    pump_fit = pump_run(run, calibration.icp, calibration.band, calibration.vd, filter_fit, standby, runs)
    parameters = corner_parameters(filter_fit, pump_fit)
    model_times, model_errors, model_step = model.step_response(parameters, fits, calibration.band,
                                                                calibration.icp, calibration.vd,
                                                                step=loopbench.PHASE_STEP)
    predicted = step_figures(model_times, model_errors, model_step)
    with open(run.folder / "model_phase_error.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s"])
        writer.writerows(zip((model_times - model_step + step_time).tolist(), model_errors.tolist()))

    figures = compare(predicted, transistor)
    figures.update({"model_settle_us": predicted[0] * 1e6, "model_peak_ps": predicted[1] * 1e12,
                    "pulse_gain": pump_fit.pulse_gain})
    return figures


# TRIM TARGET
# The controller's default target is chosen offline from the model.json of one run a corner: the
# target whose worst corner keeps the largest margin inside 3 to 5 MHz.

def target_margins(reports, targets):
    """Worst bandwidth margin (Hz) over corners and accepted lock points, for each target."""
    margins = []
    for target in targets:
        worst_margin, worst_row = None, None
        for report in reports:
            fits = [fit_from_report(band, entry) for band, entry in enumerate(report["fits"])]
            parameters = corner_parameters(FilterFit(**report["filter"]), PumpFit(**report["pump"]))
            try:
                rows = model.loop_figures(fits, report["band"], report["pump"]["held_step"], parameters, target)
            except ValueError:
                worst_margin, worst_row = -np.inf, None
                break
            row = model.worst(rows, "bw_margin")
            if worst_margin is None or row["bw_margin"] < worst_margin:
                worst_margin, worst_row = row["bw_margin"], dict(row, corner=report["corner"])
        margins.append((target, worst_margin, worst_row))
    return margins


def centre_target(paths):
    reports = [json.loads(Path(path).read_text()) for path in paths]
    if not reports:
        raise BenchError("no model.json given")
    margins = target_margins(reports, range(100, 301))
    target, margin, row = max(margins, key=lambda entry: entry[1])
    if row is None or margin == -np.inf:
        raise BenchError("no target keeps every corner's trim inside codes 0 to 7")
    corners = ", ".join(report["corner"] for report in reports)
    print(f"best trim target {target}: worst margin {margin / 1e6:.3f} MHz at {row['corner']}, "
          f"bandwidth {row['bw'] / 1e6:.3f} MHz at vd {row['vd']:+.3f} V, code {row['code']} (corners {corners})")


def calibration_runs(corner, runs):
    """Band, tuning points and pump code at the corner, with the CPU time of the oscillator runs."""
    before = ngspice.children_cpu_seconds()
    band, points = calibrate(corner)
    fits = points.fits()
    lock_vd = fits[band].vd_at(loopbench.TARGET_HZ)
    _, code = model.trim_band(fits[band], TRIM_VD, model.LoopParameters.typical(), TRIM_TARGET)
    if code is None:
        raise BenchError("the trim asks for a pump code outside 0 to 7")
    runs["calibration"] = {"cpu_s": ngspice.children_cpu_seconds() - before, "runs": len(points.frequencies)}
    return band, points, lock_vd, code


def standby_level_error(standby, pump_fit):
    """Held vd less the level the controller asked for, in the trim's own held step."""
    sign = 1 if standby.above else -1
    return standby.vd_end - sign * standby.level / model.LEVEL_FULL * pump_fit.held_step


def standby_figures(standby, lock_vd, pump_fit):
    return [
        f"standby_level = {standby.level}",
        f"standby_vd_mv = {standby.vd_end * 1e3:.2f}",
        f"standby_held_error_mv = {(standby.vd_end - lock_vd) * 1e3:.2f}",
        f"standby_level_error_mv = {standby_level_error(standby, pump_fit) * 1e3:.2f}",
        f"standby_settle_ns = {standby.settle * 1e9:.0f}",
        f"standby_cm_worst_mv = {standby.cm_worst * 1e3:.1f}",
        f"standby_cm_end_mv = {standby.cm_end * 1e3:.1f}",
    ]


def dynamics_figures(fits, band, lock_vd, filter_fit, pump_fit, standby):
    """Loop parameters, pump code, rows over the accepted lock points and the lines to print."""
    parameters = corner_parameters(filter_fit, pump_fit)
    code = model.code_at(fits[band], lock_vd, pump_fit.held_step, parameters, TRIM_TARGET)
    rows = model.loop_figures(fits, band, pump_fit.held_step, parameters, TRIM_TARGET)
    lines = [
        f"band = {band}",
        f"icp = {code}",
        f"lock_vd = {lock_vd:.4f}",
        f"kvco_lock_mhz_per_v = {fits[band].gain(lock_vd) / 1e6:.2f}",
        f"r1_kohm = {filter_fit.r1 / 1e3:.3f}",
        f"c1_pf = {filter_fit.c1 * 1e12:.3f}",
        f"c2_pf = {filter_fit.c2 * 1e12:.3f}",
        f"pulse_gain = {pump_fit.pulse_gain:.3f}",
        f"held_step_v = {pump_fit.held_step:.4f}",
        f"bw_min_mhz = {min(row['bw'] for row in rows) / 1e6:.3f}",
        f"bw_max_mhz = {max(row['bw'] for row in rows) / 1e6:.3f}",
        f"bw_mhz = {model.worst(rows, 'bw_margin')['bw'] / 1e6:.3f}",
        f"pm_deg = {model.worst(rows, 'pm')['pm']:.2f}",
    ]
    return parameters, code, rows, lines


def report_base(corner, band, code, lock_vd, fits, filter_fit, pump_fit, standby, rows, runs):
    return {"corner": corner.name, "band": band, "code": code, "lock_vd": lock_vd,
            "fits": [fit_to_report(fit) for fit in fits], "filter": asdict(filter_fit), "pump": asdict(pump_fit),
            "standby": asdict(standby), "rows": rows,
            "cpu_s": {name: entry["cpu_s"] for name, entry in runs.items()},
            "time_points": {name: entry.get("time_points", 0) for name, entry in runs.items()},
            "iterations": {name: entry.get("iterations", 0) for name, entry in runs.items()},
            "oscillator_runs": runs["calibration"]["runs"]}


def record_wake(corner, woken):
    """Write and show the wake's timeline; returns the reference cycles from standby falling to the release."""
    release_cycles = wake.release_cycles(woken)
    timeline = wake.timeline_lines(woken)
    (corner.folder / "wake_timeline.txt").write_text("\n".join(timeline + wake_figures(woken, release_cycles)) + "\n")
    print("blocksbench: wake on the top level, RTL in d_cosim, ns from standby falling:", file=sys.stderr)
    print("\n".join(f"  {line}" for line in timeline), file=sys.stderr)
    return release_cycles


def wake_figures(woken, release_cycles):
    first = woken.pulses[0] if woken.pulses else None
    return [
        f"wake_release_cycles = {release_cycles}",
        f"wake_oscillator_running_ns = {woken.oscillator_running * 1e9:.1f}",
        f"wake_first_fb_cycles = {woken.first_fb_cycles}",
        f"wake_residue_ps = {woken.residue * 1e12:.0f}",
        f"wake_vd_at_release_mv = {woken.vd_at_open * 1e3:.2f}",
        f"wake_cm_at_release_mv = {woken.cm_at_open * 1e3:.1f}",
        f"wake_cm_worst_mv = {woken.cm_worst * 1e3:.1f}",
        f"wake_vd_end_mv = {woken.vd_end * 1e3:.2f}",
        *([f"wake_first_pulse_net_ps = {first.net * 1e12:.0f}"] if first else []),
        f"wake_overflow_logged = {int(woken.overflow_logged)}",
    ]


def print_costs(runs, start):
    print(f"oscillator_runs = {runs['calibration']['runs']}")
    print(f"spice_cpu_s = {ngspice.children_cpu_seconds():.1f}")
    print(f"python_cpu_s = {time.process_time() - start:.1f}")


def dynamics():
    """Loop dynamics alone: the calibration points, filter impedance, standby point and pump pulses."""
    start = time.process_time()
    corner = loopbench.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    runs = {}

    band, points, lock_vd, code = calibration_runs(corner, runs)
    deposit = standby_deposit(points.fits(), band, code, trim_step(corner, band, code, runs))
    with ThreadPoolExecutor(max_workers=2) as pool:
        filtered = pool.submit(filter_run, corner, code, band, lock_vd, runs, False)
        standby = standby_point(corner, deposit, runs)
        filter_fit, _ = filtered.result()
    pump_fit = pump_run(corner, code, band, lock_vd, filter_fit, standby, runs)

    fits = points.fits()
    _, code, rows, lines = dynamics_figures(fits, band, lock_vd, filter_fit, pump_fit, standby)
    report = report_base(corner, band, code, lock_vd, fits, filter_fit, pump_fit, standby, rows, runs)
    (corner.folder / "model.json").write_text(json.dumps(report, indent=1))
    print("\n".join(lines))
    print_costs(runs, start)


def main():
    start = time.process_time()
    corner = loopbench.corner_from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)
    runs = {}

    band, points, lock_vd, code = calibration_runs(corner, runs)

    def front_end_runs(standby):
        filter_fit, loop_noise = filter_run(corner, code, band, lock_vd, runs)
        return filter_fit, loop_noise, pump_run(corner, code, band, lock_vd, filter_fit, standby, runs)

    deposit = standby_deposit(points.fits(), band, code, trim_step(corner, band, code, runs))

    def noise_runs():
        return oscillator_noise(corner, band, lock_vd, runs), detector_run(corner, runs), \
            standby_power(corner, deposit, runs)

    # The wake is recorded first, so that a later fit that fails still leaves its timeline.
    standby = standby_run(corner, deposit, lock_vd, runs)
    with ThreadPoolExecutor(max_workers=2) as pool:
        woken = pool.submit(wake_run, corner, deposit, standby, runs)
        front = pool.submit(front_end_runs, standby)
        noises = pool.submit(noise_runs)
        woken = woken.result()
        release_cycles = record_wake(corner, woken)
        filter_fit, loop_noise, pump_fit = front.result()
        oscillator, detector_v2, standby_power_w = noises.result()

    # BANDWIDTH AND MARGIN
    fits = points.fits()
    parameters, code, rows, lines = dynamics_figures(fits, band, lock_vd, filter_fit, pump_fit, standby)

    # JITTER AT THE CALIBRATED LOCK POINT
    linear = model.LinearLoop(icp=parameters.icp(code), kvco=fits[band].gain(lock_vd), r1=parameters.r1,
                              c1=parameters.c1, c2=parameters.c2, pulse_gain=parameters.pulse_gain)
    jitter, parts, edge_sigma = jitter_estimate(corner, linear, oscillator, loop_noise, detector_v2, pump_fit.slew)

    # RELOCK AND COLD LOCK
    # The relock starts from the held level with the standby run's error and the whole-core run's
    # residue, worst over the accepted lock points, the trim's count phases and the release's landing.
    relock, relock_case = model.worst_wake_relock(parameters, fits, band, pump_fit.held_step, TRIM_TARGET,
                                                  standby_level_error(standby, pump_fit), woken.residue,
                                                  release_cycles)
    # the model's own search and neighbour rule may read bands that the calibration did not run
    before = ngspice.children_cpu_seconds()
    cold, _, _ = with_runs(points, lambda fits: model.cold_lock_time(parameters, fits, pump_fit.held_step,
                                                                     TRIM_TARGET))
    runs["calibration"]["cpu_s"] += ngspice.children_cpu_seconds() - before
    runs["calibration"]["runs"] = len(points.frequencies)
    fits = points.fits()

    report = report_base(corner, band, code, lock_vd, fits, filter_fit, pump_fit, standby, rows, runs)
    report.update({"oscillator": asdict(oscillator), "detector_noise_v2": detector_v2, "jitter_parts_s": parts,
                   "wake": asdict(woken), "release_cycles": release_cycles, "standby_power_w": standby_power_w,
                   "relock_case": relock_case})
    (corner.folder / "model.json").write_text(json.dumps(report, indent=1))

    print("\n".join(lines))
    print("\n".join(standby_figures(standby, lock_vd, pump_fit)))
    print("\n".join(wake_figures(woken, release_cycles)))
    print(f"standby_power_mw = {standby_power_w * 1e3:.4f}")
    print("blocksbench: jitter is a model estimate from .noise and kicked sensitivities, since ngspice devices "
          "are silent in transient", file=sys.stderr)
    for name, value in parts.items():
        print(f"jitter_{name.lower()}_ps = {value * 1e12:.4f}")
    print(f"detector_edge_fs = {edge_sigma * 1e15:.2f}")
    print(f"jitter_ps = {jitter * 1e12:.4f}")
    start_vd, lock_case, residue = relock_case
    print(f"relock_start_error_mv = {(start_vd - lock_case) * 1e3:.2f}")
    print(f"relock_residue_ps = {residue * 1e12:.0f}")
    if relock is None:
        print("blocksbench: the model's relock did not reach 20 ps, so relock_us is not given", file=sys.stderr)
    else:
        print(f"relock_us = {relock * 1e6:.3f}")
    if cold is None:
        print("blocksbench: the model's cold lock did not reach 20 ps, so cold_lock_us is not given", file=sys.stderr)
    else:
        print(f"cold_lock_us = {cold * 1e6:.2f}")
    print_costs(runs, start)


if __name__ == "__main__":
    try:
        if len(sys.argv) > 2 and sys.argv[1] == "--centre-target":
            centre_target(sys.argv[2:])
        elif sys.argv[1:] == ["--dynamics"]:
            dynamics()
        elif len(sys.argv) > 1:
            raise BenchError(f"usage: blocksbench [--dynamics | --centre-target MODEL_JSON...], "
                             f"got {' '.join(sys.argv[1:])}")
        else:
            main()
    except (BenchError, MissingBand, measure.MeasureError, ngspice.NgspiceError, vcobench.BenchError,
            loopbench.CalibrationError, ValueError, OSError) as error:
        print(f"blocksbench: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)

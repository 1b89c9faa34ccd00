import os
import re
import sys
from pathlib import Path

import numpy as np

from pirouette import measure, ngspice, vcobench

# Band holding 3.2 GHz and its lock point in vd at each sign-off corner, from the vco bench's
# tuning curves at tt, ss and ff. Any other corner takes the band nearest 3.2 GHz at vd = 0.
LOCK_POINTS = {"tt": (4, -0.13), "ss": (5, 0.14), "ff": (2, -0.06)}
BAND_STEP = 43e6         # typical step between neighbouring bands at vd = 0
BAND_TRIES = 3

TIME_STEP = 5e-12        # 62 steps a cycle at 3.2 GHz
STOP = 24e-9
WINDOW = 8e-9
KICK_AMPLITUDE = 4e-3
LEAD_RANGE = (45.0, 135.0)
DRIFT_LIMIT = 0.25       # lead change between the window's halves, deg
SINKS = ("ib_cp", "ib_div1", "ib_div2", "ib_div3", "ib_c2c")


class BenchError(RuntimeError):
    """The iq bench could not produce a figure."""


# DECK

def deck(header, netlist, band, vd, stop=STOP):
    root = Path.cwd()
    lines = [
        "qvco quadrature error and output swing",
        f".include {header}",
        f".include {netlist}",
        f".include {root / 'spice' / 'coil.spice'}",
        f".include {root / 'spice' / 'qvco.spice'}",
        "",
        "* SUPPLY AND CONTROLS",
        "vsupply vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vctp vctp 0 {{vdd/2+{vd / 2:g}}}",
        f"vctn vctn 0 {{vdd/2-{vd / 2:g}}}",
        *(f"vband{bit} band{bit} 0 {'{vdd}' if band >> bit & 1 else '0'}" for bit in range(3)),
        "",
        "* BIAS AND ITS OTHER LOADS",
        "xbias vdd 0 en ib_cp ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q ib_div1 ib_div2 ib_div3",
        "+ ib_c2c vcm vhi vlo 0 0 0 0 0 0 vdd bias",
        *(f"xsink{number} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
          "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1" for number, pin in enumerate(SINKS, 1)),
        "",
        "* OSCILLATOR AND LOADS",
        "xq vdd 0 en en en en vcm vctp vctn band0 band1 band2 ib_vco_i ib_vco_q ib_buf_i ib_buf_q ib_dbuf_i ib_dbuf_q",
        "+ out_ip out_in out_qp out_qn div_p div_n qvco",
        *(f"cload_{pin} out_{pin} 0 {vcobench.OUTPUT_LOAD}" for pin in ("ip", "in", "qp", "qn")),
        f"cload_dp div_p 0 {vcobench.DIVIDER_LOAD}",
        f"cload_dn div_n 0 {vcobench.DIVIDER_LOAD}",
        "",
        "* START WITH Q LEADING I",
        "* The burst holds the tanks in the wrong quadrature mode for 1 ns, and the coupling must turn it.",
        f".param fkick={vcobench.TARGET_HZ:g} tkick={vcobench.KICK_STOP:g} akick={KICK_AMPLITUDE:g}",
        "bkick_i xq.in xq.ip i={akick}*sin(2*pi*fkick*time)*(time<tkick)",
        "bkick_q xq.qn xq.qp i={akick}*cos(2*pi*fkick*time)*(time<tkick)",
        "",
        "* Direct Newton and gmin stepping can both overflow the varactor model's cosh at the operating",
        "* point (ff, band 2, in mismatch samples), so the operating point is found by source stepping alone.",
        vcobench.OPTIONS,
        ".control",
        "set num_threads=1",
        f"tran {TIME_STEP:g} {stop:g} 0 {TIME_STEP:g}",
        "set wr_singlescale",
        "wrdata waves.txt v(out_ip)-v(out_in) v(out_qp)-v(out_qn) v(xq.ip)-v(xq.in) v(xq.qp)-v(xq.qn)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lock_point(corner, process, folder):
    """Band and vd at which the oscillator runs nearest 3.2 GHz at this corner."""
    if corner in LOCK_POINTS:
        return LOCK_POINTS[corner]
    if process not in LOCK_POINTS:
        raise BenchError(f"no lock point is known for corner {corner} or process {process}")
    band = LOCK_POINTS[process][0]
    for _ in range(BAND_TRIES):
        frequency = vcobench.run_point(folder / "band", band, 0.0, 0.0, vcobench.TUNE_STOP, vcobench.WINDOW)
        move = int(round((vcobench.TARGET_HZ - frequency) / BAND_STEP))
        if move == 0 or not 0 <= band + move <= 7:
            return band, 0.0
        band += move
    raise BenchError(f"no band found within {BAND_TRIES} runs, the last at {frequency / 1e9:.4f} GHz")


# MEASUREMENTS

def quadrature_error(time, i, q, start):
    """I/Q error in degrees after start, once I is known to lead Q and the phase has settled."""
    time = np.asarray(time, dtype=float)
    start = float(start)
    middle = (start + time[-1]) / 2
    lead = measure.lead_deg(time, i, q, start)
    if not LEAD_RANGE[0] <= lead <= LEAD_RANGE[1]:
        raise BenchError(f"I leads Q by {lead:.1f} deg after a start with Q leading, so the wrong mode held")

    early = measure.lead_deg(time[time <= middle], np.asarray(i)[time <= middle], np.asarray(q)[time <= middle],
                             start)
    late = measure.lead_deg(time, i, q, middle)
    if abs(late - early) > DRIFT_LIMIT:
        raise BenchError(f"the I/Q phase still moves by {late - early:+.2f} deg across the window")
    return measure.iq_error_deg(time, i, q, start)


def swing(time, value, start):
    """Smallest peak-to-peak value over the whole cycles after start."""
    time, value = measure._waveform(time, value)
    edges = measure.crossings(time, value)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError(f"swing needs at least 3 rising crossings after {start:g} s, found {edges.size}")
    cycles = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        cycles.append(np.ptp(value[inside]) if np.any(inside) else 0.0)
    return float(min(cycles))


# RUN

def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                 "SIGNOFF_PROCESS") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    band, vd = lock_point(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], folder)

    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], band, vd)
    log = ngspice.run(text, folder, "iq")
    cpu = re.search(r"^Total analysis time \(seconds\)\s*=\s*(\S+)", log, re.M)
    table = ngspice.read_table(folder / "waves.txt")
    if table.shape[1] != 5:
        raise BenchError(f"waves.txt has {table.shape[1]} columns, expected time and four waveforms")
    time = table[:, 0]
    start = STOP - WINDOW
    if time[-1] < STOP * (1 - 1e-6):
        raise BenchError(f"the run stopped at {time[-1]:g} s")

    error = quadrature_error(time, table[:, 1], table[:, 2], start)
    tank_error = quadrature_error(time, table[:, 3], table[:, 4], start)
    smaller = min(swing(time, table[:, 1], start), swing(time, table[:, 2], start))
    frequency = measure.frequency(time, table[:, 1], start=start)

    print(f"iq_error_deg = {error:.3f}")
    print(f"swing_mvppd = {smaller * 1e3:.1f}")
    print(f"tank_iq_error_deg = {tank_error:.3f}")
    print(f"f_ghz = {frequency / 1e9:.4f}")
    print(f"band = {band}")
    if cpu:
        print(f"cpu_s = {float(cpu.group(1)):.1f}")
    print(f"spice_cpu_s = {ngspice.children_cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vcobench.BenchError, measure.MeasureError, ngspice.NgspiceError, OSError) as error:
        # the sign-off tool reads any line with an equals sign as a figure
        print(f"iq bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)

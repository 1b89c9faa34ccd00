import bisect
import csv
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

BANDS = 8
ICP_CODES = 8

# Gauss-Legendre nodes on [0, 1] for the phase integral over one segment
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(6)
_NODES = tuple(float(x) for x in (_NODES + 1) / 2)
_WEIGHTS = tuple(float(w) for w in _WEIGHTS / 2)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


# TUNING CURVES

class TuningCurves:
    """Oscillator frequency of each band against the differential control vd."""

    def __init__(self, points, vd_range=0.7):
        if not points:
            raise ValueError("tuning curves need at least one band")
        self.vd_range = _finite("vd_range", vd_range)
        self._splines = {}
        self._points = {}
        for band, pairs in sorted(points.items()):
            pairs = sorted((_finite("vd", vd), _finite("frequency", f)) for vd, f in pairs)
            vd = np.array([p[0] for p in pairs])
            f = np.array([p[1] for p in pairs])
            if vd.size < 4:
                raise ValueError(f"band {band} has {vd.size} tuning points, at least 4 are needed")
            if np.any(np.diff(vd) <= 0):
                raise ValueError(f"band {band} repeats a vd point")
            if np.any(f <= 0):
                raise ValueError(f"band {band} has a frequency that is not positive")
            spline = CubicSpline(vd, f)
            self._splines[int(band)] = spline
            self._points[int(band)] = (vd, f)
        self._pieces = {band: (s.x.tolist(), s.c.T.tolist()) for band, s in self._splines.items()}

    @classmethod
    def from_csv(cls, path, vd_range=0.7):
        path = Path(path)
        if not path.is_file():
            raise ValueError(f"{path} does not exist")
        points = {}
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"band", "vd", "f_hz"} <= set(reader.fieldnames):
                raise ValueError(f"{path} needs the columns band, vd and f_hz")
            for number, row in enumerate(reader, 2):
                try:
                    band = int(row["band"])
                    vd = _finite("vd", row["vd"])
                    f = _finite("f_hz", row["f_hz"])
                except (TypeError, ValueError) as error:
                    raise ValueError(f"{path}:{number}: {error}") from None
                points.setdefault(band, []).append((vd, f))
        if sorted(points) != list(range(BANDS)):
            raise ValueError(f"{path} holds bands {sorted(points)}, expected 0 to {BANDS - 1}")
        return cls(points, vd_range)

    @property
    def bands(self):
        return sorted(self._splines)

    def points(self, band):
        return self._points[self._band(band)]

    def _band(self, band):
        if band not in self._splines:
            raise ValueError(f"no tuning curve for band {band!r}")
        return band

    def frequency(self, band, vd):
        """Frequency in Hz; vd is clipped to the control range."""
        breaks, pieces = self._pieces[self._band(band)]
        vd = min(max(float(vd), -self.vd_range), self.vd_range)
        k = min(max(bisect.bisect_right(breaks, vd) - 1, 0), len(pieces) - 1)
        c3, c2, c1, c0 = pieces[k]
        x = vd - breaks[k]
        return ((c3 * x + c2) * x + c1) * x + c0

    def gain(self, band, vd):
        """Local slope df/dvd in Hz/V."""
        vd = min(max(float(vd), -self.vd_range), self.vd_range)
        return float(self._splines[self._band(band)](vd, 1))


# LOOP PARAMETERS

@dataclass
class LoopParameters:
    icp_unit: float = 50e-6            # A a code step, Icp = (icp + 1) * icp_unit
    r1: float = 12.07e3
    c1: float = 23.6e-12
    c2: float = 1.2e-12                # with the varactor ports
    pulse_gain: float = 0.75           # charge of a lock-sized pulse over Icp times its width
    ratio: int = 32
    reference_hz: float = 100e6
    hold_level: float = 0.3            # V of vd for hold 2 and 3
    hold_time_constant: float = 0.25e-6
    vd_range: float = 0.7
    oscillator_start: float = 50e-9    # from enable to a running oscillator
    first_fb_cycles: int = 16          # oscillator cycles from divider release to the first fb rise

    def __post_init__(self):
        for item in fields(self):
            value = _finite(item.name, getattr(self, item.name))
            if item.name == "oscillator_start":
                if value < 0:
                    raise ValueError(f"oscillator_start must not be negative, got {value}")
            elif value <= 0:
                raise ValueError(f"{item.name} must be positive, got {value}")
        if not 0 < self.pulse_gain <= 3.0:
            raise ValueError(f"pulse_gain {self.pulse_gain} is outside 0 to 3")

    @classmethod
    def typical(cls, **overrides):
        return cls(**overrides)

    def with_values(self, **overrides):
        return replace(self, **overrides)

    def icp(self, code):
        return (code + 1) * self.icp_unit

    @property
    def reference_period(self):
        return 1.0 / self.reference_hz


# CYCLE-BY-CYCLE LOOP

@dataclass
class Controls:
    band: int = 0                 # 0..7
    icp: int = 0                  # 0..7, Icp = (icp + 1) * 50 uA
    hold: int = 1                 # 0 loop, 1 vd -> 0, 2 vd -> +0.3 V, 3 vd -> -0.3 V
    detector_reset: bool = True
    pump_enabled: bool = False
    oscillator_enabled: bool = False
    divider_reset: bool = True

    def check(self):
        for name, top in (("band", BANDS - 1), ("icp", ICP_CODES - 1), ("hold", 3)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ValueError(f"control {name} must be a whole number from 0 to {top}, got {value!r}")


class PhaseDomainLoop:
    """Detector, pump, filter, oscillator and divider, advanced one reference period at a time.

    The filter is held in differential form: vd across C2 and vc1 across C1 of one half, driven by
    2 * pulse_gain * Icp while the detector's UP or DN is on. Between edges the state is solved in
    closed form, and the oscillator phase is integrated over it, so edge times are exact to the
    quadrature and not to a time step.
    """

    def __init__(self, parameters, curves, vd=0.0, frequency_offset_hz=0.0, drift_hz_per_s=0.0, vc1=None):
        self.parameters = parameters
        self.curves = curves
        self.frequency_offset_hz = _finite("frequency_offset_hz", frequency_offset_hz)
        self.drift_hz_per_s = _finite("drift_hz_per_s", drift_hz_per_s)
        self._vd = _finite("vd", vd)
        self._vc1 = self._vd if vc1 is None else _finite("vc1", vc1)
        self.time = None
        self.phase_error_s = None
        self.detector = 0             # +1 UP on, -1 DN on
        self._origin = None
        self._running_from = None     # time the oscillator runs from, None while disabled
        self._divider_held = True
        self._cycles_to_fb = 0.0
        self._unpaired = None         # ("ref" or "fb", time) waiting for its partner
        self.fb_edges = []

        total = parameters.c1 + parameters.c2
        self._total = total
        self._tau = parameters.r1 * parameters.c1 * parameters.c2 / total

    # STATE

    @property
    def vd(self):
        return self._vd

    @property
    def vc1(self):
        return self._vc1

    def set_state(self, vd, vc1=None):
        self._vd = _finite("vd", vd)
        self._vc1 = self._vd if vc1 is None else _finite("vc1", vc1)

    def oscillator_frequency(self, band, time=None):
        time = self.time if time is None else time
        return self._frequency(band, self._vd, time)

    def _frequency(self, band, vd, time):
        drift = self.drift_hz_per_s * (time - self._origin) if self._origin is not None else 0.0
        return self.curves.frequency(band, vd) + self.frequency_offset_hz + drift

    # SEGMENT SOLUTIONS

    def _segment(self, hold, current):
        """vd(s) and the end state for a segment that starts now with a fixed drive."""
        p = self.parameters
        vd0, vc10 = self._vd, self._vc1
        if hold:
            target = (0.0, p.hold_level, -p.hold_level)[hold - 1]
            tau = p.hold_time_constant

            def vd_at(s):
                return target + (vd0 - target) * math.exp(-s / tau)

            def state_at(s):
                decay = math.exp(-s / tau)
                return target + (vd0 - target) * decay, target + (vc10 - target) * decay
            return vd_at, state_at

        charge0 = p.c2 * vd0 + p.c1 * vc10
        difference0 = vd0 - vc10
        settled = current * self._tau / p.c2
        total, tau, c1 = self._total, self._tau, p.c1

        def vd_at(s):
            difference = settled + (difference0 - settled) * math.exp(-s / tau)
            return (charge0 + current * s + c1 * difference) / total

        def state_at(s):
            difference = settled + (difference0 - settled) * math.exp(-s / tau)
            vd = (charge0 + current * s + c1 * difference) / total
            return vd, vd - difference
        return vd_at, state_at

    def _phase(self, band, vd_at, start, length):
        """Oscillator cycles over [start, start + length]."""
        if length <= 0:
            return 0.0
        total = 0.0
        for x, w in zip(_NODES, _WEIGHTS):
            s = x * length
            total += w * self._frequency(band, vd_at(s), start + s)
        return total * length

    def _crossing(self, band, vd_at, start, length, cycles):
        """Time into the segment at which the phase reaches cycles, or None beyond length."""
        if self._phase(band, vd_at, start, length) < cycles:
            return None
        low, high = 0.0, length
        s = min(length, cycles / max(self._frequency(band, vd_at(0.0), start), 1.0))
        for _ in range(40):
            error = self._phase(band, vd_at, start, s) - cycles
            if error > 0:
                high = s
            else:
                low = s
            slope = self._frequency(band, vd_at(s), start + s)
            step = s - error / slope if slope > 0 else (low + high) / 2
            if not low <= step <= high:
                step = (low + high) / 2
            if abs(step - s) < 1e-17:
                return step
            s = step
        return s

    # ADVANCE

    def advance(self, reference_edge, controls, period=10e-9):
        """Run one reference period from the cycle start and return the fb rising edges in it.

        The first call starts the loop's clock at its reference edge (or at 0 without one). Each
        later period starts where the last one ended, and its reference edge must lie inside it.
        """
        controls.check()
        period = _finite("period", period)
        if period <= 0:
            raise ValueError(f"period must be positive, got {period}")
        if self.time is None:
            self.time = 0.0 if reference_edge is None else _finite("reference_edge", reference_edge)
            self._origin = self.time
        start, end = self.time, self.time + period
        if reference_edge is not None:
            reference_edge = _finite("reference_edge", reference_edge)
            if not start - 1e-15 <= reference_edge < end:
                raise ValueError(f"reference edge {reference_edge:.6e} s lies outside the cycle "
                                 f"{start:.6e} to {end:.6e} s")
            reference_edge = max(reference_edge, start)

        p = self.parameters
        detector_on = controls.hold == 0 and controls.pump_enabled and not controls.detector_reset
        if controls.detector_reset:
            self.detector = 0

        # oscillator and divider
        if not controls.oscillator_enabled:
            self._running_from = None
        elif self._running_from is None:
            self._running_from = start + p.oscillator_start
        if controls.divider_reset:
            self._divider_held = True
        elif self._divider_held:
            self._divider_held = False
            self._cycles_to_fb = float(p.first_fb_cycles)

        current_unit = 2.0 * p.pulse_gain * p.icp(controls.icp)
        edges = []
        reference_pending = reference_edge is not None
        time = start
        while time < end:
            stops = [end]
            if reference_pending:
                stops.append(reference_edge)
            counting = self._running_from is not None and not self._divider_held
            if counting and self._running_from > time:
                stops.append(self._running_from)
            stop = min(stops)
            length = stop - time

            drive = current_unit * self.detector if detector_on else 0.0
            vd_at, state_at = self._segment(controls.hold, drive)
            fb_time = None
            if counting and self._running_from <= time and length > 0:
                s = self._crossing(controls.band, vd_at, time, length, self._cycles_to_fb)
                if s is not None:
                    fb_time = time + s
                    length = s
                else:
                    self._cycles_to_fb -= self._phase(controls.band, vd_at, time, length)
            if counting and fb_time is not None:
                self._cycles_to_fb = float(p.ratio)

            vd, vc1 = state_at(length)
            if not (math.isfinite(vd) and math.isfinite(vc1)):
                raise ValueError(f"the loop state is not finite at {time + length:.6e} s")
            limit = p.vd_range
            self._vd, self._vc1 = min(max(vd, -limit), limit), min(max(vc1, -limit), limit)
            time = time + length

            if fb_time is not None:
                edges.append(fb_time)
                self._fb_edge(fb_time, detector_on)
            elif reference_pending and time >= reference_edge:
                reference_pending = False
                self._reference_edge(reference_edge, detector_on)

        self.time = end
        self.fb_edges = edges
        return edges

    # DETECTOR

    def _reference_edge(self, time, detector_on):
        if detector_on:
            self.detector = 0 if self.detector < 0 else 1
        self._pair("ref", time)

    def _fb_edge(self, time, detector_on):
        if detector_on:
            self.detector = 0 if self.detector > 0 else -1
        self._pair("fb", time)

    def _pair(self, kind, time):
        """Phase error of each reference and fb pair, the second edge closing the pair."""
        half = self.parameters.reference_period / 2
        if self._unpaired is not None:
            other, when = self._unpaired
            if other != kind and time - when < half:
                reference, fb = (when, time) if kind == "fb" else (time, when)
                self.phase_error_s = reference - fb
                self._unpaired = None
                return
        self._unpaired = (kind, time)


# LINEAR LOOP

@dataclass
class LinearLoop:
    """Small-signal loop at one lock point, in the differential form of the pump and filter."""

    icp: float                # A, static pump current of the code
    kvco: float               # Hz/V of vd, local slope at the lock point
    r1: float
    c1: float
    c2: float
    pulse_gain: float = 1.0
    ratio: int = 32
    reference_hz: float = 100e6
    sampling_lag: bool = True

    def __post_init__(self):
        for name in ("icp", "kvco", "r1", "c1", "c2", "pulse_gain", "ratio", "reference_hz"):
            value = _finite(name, getattr(self, name))
            if value <= 0:
                raise ValueError(f"{name} must be positive, got {value}")

    def filter_impedance(self, s):
        """One half of the filter, V/A."""
        total = self.c1 + self.c2
        series = self.c1 * self.c2 / total
        return (1 + s * self.r1 * self.c1) / (s * total * (1 + s * self.r1 * series))

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        gain = 2 * self.pulse_gain * self.icp * self.filter_impedance(s) * self.kvco / (s * self.ratio)
        if self.sampling_lag:
            gain = gain * np.exp(-s / (2 * self.reference_hz))
        return gain

    def jitter_transfer(self, f):
        """Reference to output phase, normalised to 1 at low frequency."""
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        """Oscillator phase to output phase, 1 / (1 + G)."""
        return 1 / (1 + self.open_loop(f))

    def crossover_hz(self):
        grid = np.logspace(3, np.log10(self.reference_hz / 2), 4000)
        magnitude = np.abs(self.open_loop(grid))
        below = np.flatnonzero(magnitude < 1)
        if below.size == 0 or below[0] == 0:
            raise ValueError("the open-loop gain has no unity crossing between 1 kHz and half the reference")
        k = below[0]
        return _refine(lambda f: np.log(np.abs(self.open_loop(f))), grid[k - 1], grid[k])

    def phase_margin_deg(self):
        return 180.0 + float(np.degrees(np.angle(self.open_loop(self.crossover_hz()))))

    def bandwidth_hz(self):
        """-3 dB frequency of the jitter transfer, above any peaking."""
        grid = np.logspace(3, np.log10(self.reference_hz / 2), 4000)
        magnitude = np.abs(self.jitter_transfer(grid))
        above = np.flatnonzero(magnitude >= 1 / np.sqrt(2))
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ValueError("the jitter transfer has no -3 dB point below half the reference")
        k = above[-1]
        return _refine(lambda f: np.abs(self.jitter_transfer(f)) - 1 / np.sqrt(2), grid[k], grid[k + 1])

    def peaking_db(self):
        grid = np.logspace(3, np.log10(self.reference_hz / 2), 4000)
        return float(20 * np.log10(np.max(np.abs(self.jitter_transfer(grid)))))


def _refine(function, low, high):
    """Root of a function that changes sign between low and high, by bisection in log frequency."""
    a, b = np.log(low), np.log(high)
    fa = float(function(np.exp(a)))
    for _ in range(60):
        middle = (a + b) / 2
        fm = float(function(np.exp(middle)))
        if (fm > 0) == (fa > 0):
            a, fa = middle, fm
        else:
            b = middle
    return float(np.exp((a + b) / 2))


def worst(figures, key, lowest=True):
    """The entry of figures (a list of dicts) with the lowest or highest figures[key]."""
    if not figures:
        raise ValueError("no figures to pick a worst from")
    values = [_finite(key, entry[key]) for entry in figures]
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return figures[index]


# CONTROLLER ALGORITHM
# Band search, trim and lock point as the controller runs them, on counts of the model's fb.

SEARCH_WINDOW = 256
SEARCH_SETTLE = 0.2e-6
TRIM_WINDOW = 2048
TRIM_TARGET = 137             # (code + 1) times the local count difference, the controller's register 0x5
TRIM_SETTLE = 1.0e-6          # four hold time constants before each trim count
PUMP_LEAD_CYCLES = 100        # pump on with the detector in reset before the hold opens
LOCK_TOLERANCE = 20e-12


def count(frequency, window, parameters, phase=0.0):
    """fb rising edges in window reference cycles, for a divider that starts phase of a cycle in."""
    cycles = frequency * window / (parameters.ratio * parameters.reference_hz)
    return int(math.floor(cycles + phase))


def trim_code(difference, target):
    """Pump code for a count difference across the held step; None when it falls outside 0 to 7."""
    if difference <= 0:
        return None
    code = int(round(target / difference)) - 1
    return code if 0 <= code < ICP_CODES else None


@dataclass
class BandFit:
    """Tuning of one band as the blocks bench measures it."""
    centre: float             # Hz at vd = 0
    slope: float              # Hz/V at vd = 0
    curvature: float          # Hz/V^2

    def frequency(self, vd):
        return self.centre + self.slope * vd + self.curvature * vd * vd

    def gain(self, vd):
        return self.slope + 2 * self.curvature * vd

    def vd_at(self, frequency):
        """The root of frequency(vd) = frequency nearest vd = 0."""
        if abs(self.curvature) < 1e-9 * abs(self.slope):
            return (frequency - self.centre) / self.slope
        roots = np.roots([self.curvature, self.slope, self.centre - frequency])
        roots = roots[np.abs(roots.imag) < 1e-12].real
        if roots.size == 0:
            raise ValueError(f"band never reaches {frequency / 1e9:.4f} GHz")
        return float(roots[np.argmin(np.abs(roots))])


def fit_band(low, centre, high, vd=0.3):
    """Quadratic through the frequencies at vd = -vd, 0 and +vd."""
    for name, value in (("low", low), ("centre", centre), ("high", high)):
        _finite(name, value)
    curvature = (high + low - 2 * centre) / (2 * vd * vd)
    return BandFit(centre=centre, slope=(high - low) / (2 * vd), curvature=curvature)


def curves_from_fits(fits, vd_range=0.7):
    """Curves of the bands that hold a BandFit. A bench that ran only some bands leaves the
    others out, and a loop that asks for one of them fails in TuningCurves."""
    grid = np.linspace(-vd_range, vd_range, 7)
    points = {band: [(float(v), fit.frequency(float(v))) for v in grid] for band, fit in enumerate(fits)
              if isinstance(fit, BandFit)}
    return TuningCurves(points, vd_range)


def accepted_lock_points(fits, band, count=21):
    """Lock points from half a band step below the band's centre to half a step above it."""
    fit = fits[band]
    below = fit.centre - fits[band - 1].centre if band > 0 else fits[band + 1].centre - fit.centre
    above = fits[band + 1].centre - fit.centre if band + 1 < len(fits) else below
    frequencies = fit.centre + np.linspace(-below / 2, above / 2, count)
    return [fit.vd_at(f) for f in frequencies]


def trim_from_counts(low, centre, high, target, window=TRIM_WINDOW, clip=False):
    """Lock point (in held steps) and pump code from the counts at -step, 0 and +step.

    A quadratic through the three counts gives the lock point and the slope there, so the code
    follows the local gain rather than the chord across the held step.
    """
    curvature = (high + low - 2 * centre) / 2
    slope = (high - low) / 2
    if slope <= 0:
        raise ValueError("the trim counts do not rise with vd")
    if abs(curvature) < 1e-12:
        lock = (window - centre) / slope
    else:
        roots = np.roots([curvature, slope, centre - window])
        roots = roots[np.abs(roots.imag) < 1e-12].real
        if roots.size == 0:
            raise ValueError("the trim counts never reach the window's count")
        lock = float(roots[np.argmin(np.abs(roots))])
    local = 2 * (slope + 2 * curvature * lock)
    if clip:
        if local <= 0:
            return lock, ICP_CODES - 1
        return lock, min(max(int(round(target / local)) - 1, 0), ICP_CODES - 1)
    return lock, trim_code(local, target)


def held_counts(fit, held_step, shift, parameters, phases=(0.0, 0.0, 0.0)):
    return tuple(count(fit.frequency(vd) + shift, TRIM_WINDOW, parameters, phase)
                 for vd, phase in zip((-held_step, 0.0, held_step), phases))


COUNT_PHASES = [(a, b, c) for a in (0.0, 0.999) for b in (0.0, 0.999) for c in (0.0, 0.999)]


def trimmed_loops(fit, lock_vd, held_step, parameters, target, pulse_gain):
    """Linear loops at one lock point for every set of counts the trim can read (count phases).

    A code the controller would refuse (outside 0 to 7) is clipped and flagged, so the row still
    shows the loop that the nearest code gives.
    """
    shift = 3.2e9 - fit.frequency(lock_vd)
    loops = []
    for phases in COUNT_PHASES:
        counts = held_counts(fit, held_step, shift, parameters, phases)
        _, code = trim_from_counts(*counts, target, clip=True)
        clipped = trim_from_counts(*counts, target)[1] is None
        loops.append((code, clipped, LinearLoop(icp=parameters.icp(code), kvco=fit.gain(lock_vd), r1=parameters.r1,
                                                c1=parameters.c1, c2=parameters.c2, pulse_gain=pulse_gain,
                                                ratio=parameters.ratio, reference_hz=parameters.reference_hz)))
    return loops


def loop_figures(fits, band, held_step, parameters, target, bw_limits=(3e6, 5e6)):
    """Bandwidth and margin at every accepted lock point with its trim code.

    The reported bandwidth is the one nearest a limit, and the margin the smallest.
    """
    rows = []
    for vd in accepted_lock_points(fits, band):
        for code, clipped, loop in trimmed_loops(fits[band], vd, held_step, parameters, target, parameters.pulse_gain):
            bw = loop.bandwidth_hz()
            rows.append({"vd": vd, "code": code, "clipped": clipped, "kvco": loop.kvco, "bw": bw,
                         "pm": loop.phase_margin_deg(),
                         "bw_margin": min(bw - bw_limits[0], bw_limits[1] - bw)})
    return rows


def search_band(fits, parameters, target_hz=3.2e9):
    """Binary search, MSB first, keeping a bit while the count stays at or below the window."""
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        shift = target_hz - 3.2e9
        if count(fits[trial].centre - shift, SEARCH_WINDOW, parameters) <= SEARCH_WINDOW:
            band = trial
    return band


def trim_band(fit, held_step, parameters, target):
    """Lock point (V) and code from the three trim counts of one band."""
    lock, code = trim_from_counts(*held_counts(fit, held_step, 0.0, parameters), target)
    return lock * held_step, code


# TIME-DOMAIN RUNS

def settle_time(loop, controls, start, cycles, tolerance=LOCK_TOLERANCE, hold_cycles=20):
    """Run the closed loop from start and return the time of the first edge after which the phase
    error stays inside tolerance for hold_cycles, or None."""
    period = loop.parameters.reference_period
    inside = 0
    first = None
    for k in range(cycles):
        edge = start + k * period
        loop.advance(edge, controls, period)
        error = loop.phase_error_s
        if error is not None and abs(error) <= tolerance:
            if inside == 0:
                first = edge
            inside += 1
            if inside >= hold_cycles:
                return first
        else:
            inside = 0
    return None


def relock_time(parameters, fits, band, code, lock_vd, start_vd=0.0, first_fb_cycles=16,
                release_cycles=PUMP_LEAD_CYCLES, cycles=700):
    """Cold acquisition with the codes chosen: oscillator on at t = 0 with the filter held at vcm and
    the pump on, divider and detector released after release_cycles, time to 20 ps of phase error."""
    curves = curves_from_fits(fits, parameters.vd_range)
    offset = 3.2e9 - fits[band].frequency(lock_vd)
    p = parameters.with_values(first_fb_cycles=first_fb_cycles)
    loop = PhaseDomainLoop(p, curves, vd=start_vd, frequency_offset_hz=offset)
    period = p.reference_period
    held = Controls(band=band, icp=code, hold=1, detector_reset=True, pump_enabled=True, oscillator_enabled=True,
                    divider_reset=True)
    for k in range(release_cycles):
        loop.advance(k * period, held, period)

    # the hold opens with the divider release, from the vd that the transistor exit run shows
    loop.set_state(start_vd)
    closed = replace(held, hold=0, detector_reset=False, divider_reset=False)
    return settle_time(loop, closed, release_cycles * period, cycles)


# RELOCK FROM THE HELD LOCK POINT
# Standby holds the lines at the lock point that the controller solved from its trim counts,
# rounded to the hold level's unit. The wake releases the divider on a reference edge with the hold
# opening, the first fb rise follows one fb period later plus the release's residue, and the
# detector is released half a period after the release edge.

LEVEL_FULL = 64               # hold-level code of the trim's held step
LEVEL_TOP = 127
POINT_UNITS = 128             # the controller's lock point, in units of the held step / 128


def controller_point(lock_steps):
    """The controller's lock point magnitude, rounded down to 1/128 of the held step, as
    qpll_lock_point gives it."""
    return min(int(math.floor(abs(lock_steps) * POINT_UNITS)), 255)


def held_level(lock_steps):
    """Hold-level code and sign for a lock point given in held steps."""
    return min((controller_point(lock_steps) + 1) // 2, LEVEL_TOP), (1 if lock_steps >= 0 else -1)


def wake_relock_time(parameters, fits, band, code, lock_vd, start_vd, residue_s, release_cycles, cycles=700):
    """Time from standby falling to 20 ps of phase error, for a wake that releases the divider
    release_cycles reference edges after standby falls, with the lines at start_vd and the first
    fb rise residue_s after the reference edge that follows the release."""
    curves = curves_from_fits(fits, parameters.vd_range)
    offset = 3.2e9 - fits[band].frequency(lock_vd)
    period = parameters.reference_period
    frequency = fits[band].frequency(start_vd) + offset
    first = (period + residue_s) * frequency
    if first <= 1:
        raise ValueError(f"a residue of {residue_s * 1e12:.0f} ps puts the first fb rise before the release")
    p = parameters.with_values(oscillator_start=0.0, first_fb_cycles=first)
    loop = PhaseDomainLoop(p, curves, vd=start_vd, frequency_offset_hz=offset)
    release = release_cycles * period
    released = Controls(band=band, icp=code, hold=0, detector_reset=True, pump_enabled=True,
                        oscillator_enabled=True, divider_reset=False)
    loop.advance(release, released, period / 2)
    loop.advance(None, replace(released, detector_reset=False), period / 2)
    closed = replace(released, detector_reset=False)
    return settle_time(loop, closed, release + period, cycles)


def worst_wake_relock(parameters, fits, band, held_step, target, held_error, residue_s, release_cycles,
                      lock_points=None, residue_spread=1.0):
    """Longest wake relock over the accepted lock points, the trim's count phases and the release's
    residue, with (start vd, lock vd, residue) of the worst; None if any case does not settle.

    Each lock point's trim counts give the controller's lock point and code, the held level rounds
    it, and held_error (the transistor run's held vd less the level it was given) is added. The
    residue spans residue_s plus and minus residue_spread oscillator cycles, because the release
    lands anywhere in the oscillator's cycle.
    """
    fit = fits[band]
    if lock_points is None:
        points = accepted_lock_points(fits, band)
        lock_points = (points[0], points[len(points) // 2], points[-1])
    cycle = 1.0 / 3.2e9
    residues = [residue_s + k * residue_spread * cycle for k in (-1.0, -0.5, 0.0, 0.5, 1.0)]
    worst = (0.0, None)
    cases = set()
    for lock_vd in lock_points:
        shift = 3.2e9 - fit.frequency(lock_vd)
        for phases in COUNT_PHASES:
            counts = held_counts(fit, held_step, shift, parameters, phases)
            lock_steps, code = trim_from_counts(*counts, target, clip=True)
            level, sign = held_level(lock_steps)
            start_vd = sign * level / LEVEL_FULL * held_step + held_error
            cases.add((round(lock_vd, 6), code, round(start_vd, 6)))
    for lock_vd, code, start_vd in sorted(cases):
        for residue in residues:
            time = wake_relock_time(parameters, fits, band, code, lock_vd, start_vd, residue, release_cycles)
            if time is None:
                return None, (start_vd, lock_vd, residue)
            if time > worst[0]:
                worst = (time, (start_vd, lock_vd, residue))
    return worst


def code_at(fit, lock_vd, held_step, parameters, target):
    """The code the trim picks when the band's lock point is lock_vd."""
    counts = held_counts(fit, held_step, 3.2e9 - fit.frequency(lock_vd), parameters)
    return trim_from_counts(*counts, target, clip=True)[1]


def step_response(parameters, fits, band, code, lock_vd, step=1e-9, before=3, cycles=150):
    """Phase error at each reference edge after a reference step, from lock (time_s, error_s)."""
    curves = curves_from_fits(fits, parameters.vd_range)
    offset = 3.2e9 - fits[band].frequency(lock_vd)
    p = parameters.with_values(oscillator_start=0.0)
    loop = PhaseDomainLoop(p, curves, vd=lock_vd, frequency_offset_hz=offset)
    period = p.reference_period
    controls = Controls(band=band, icp=code, hold=0, detector_reset=False, pump_enabled=True,
                        oscillator_enabled=True, divider_reset=False)

    # align the divider to the reference first, so the run starts in lock
    origin = p.first_fb_cycles / loop.oscillator_frequency(band, 0.0) + period
    free = replace(controls, hold=0, detector_reset=True, pump_enabled=False)
    loop.advance(0.0, free, origin - period / 2)
    times, errors = [], []
    for k in range(before + cycles):
        edge = origin + k * period + (step if k >= before else 0.0)
        loop.advance(edge, controls, period)
        if loop.phase_error_s is not None:
            times.append(edge)
            errors.append(-loop.phase_error_s)
    return np.array(times), np.array(errors), origin + before * period


def cold_lock_time(parameters, fits, held_step, target):
    """Search, trim (and the neighbour's trim when the lock point lies beyond half a step) and
    acquisition from the last held level to 20 ps."""
    period = parameters.reference_period
    band = search_band(fits, parameters)
    elapsed = 3 * (SEARCH_SETTLE + SEARCH_WINDOW * period)
    lock, code = trim_band(fits[band], held_step, parameters, target)
    elapsed += 3 * (TRIM_SETTLE + TRIM_WINDOW * period)
    step = abs(fits[min(band + 1, len(fits) - 1)].centre - fits[max(band - 1, 0)].centre) / 2
    if abs(fits[band].frequency(lock) - fits[band].centre) > step / 2:
        neighbour = band + (1 if lock > 0 else -1)
        if 0 <= neighbour < len(fits):
            other, other_code = trim_band(fits[neighbour], held_step, parameters, target)
            elapsed += 3 * (TRIM_SETTLE + TRIM_WINDOW * period)
            if abs(other) < abs(lock):
                band, lock, code = neighbour, other, other_code
    if code is None or abs(lock) > 0.56:
        raise ValueError(f"calibration fails in the model: band {band}, lock point {lock:+.3f} V, code {code}")
    acquisition = relock_time(parameters.with_values(oscillator_start=0.0), fits, band, code,
                              fits[band].vd_at(3.2e9), start_vd=-held_step, release_cycles=PUMP_LEAD_CYCLES)
    if acquisition is None:
        return None, band, code
    return elapsed + acquisition, band, code


# COUNTING SCHEDULES
# A study of faster frequency measurements for the cold lock. The controller still counts fb over
# the windows above, so the bench reports cold_lock_time and not these.

@dataclass(frozen=True)
class CountSchedule:
    """How the cold lock measures frequency: one count every count_ratio oscillator cycles."""
    count_ratio: int = 32                  # oscillator cycles a count, 32 for fb
    search_window: int = SEARCH_WINDOW     # reference cycles
    search_settle: float = SEARCH_SETTLE
    trim_window: int = TRIM_WINDOW         # reference cycles
    trim_settle: float = TRIM_SETTLE       # before a count that moves the hold level
    band_settle: float = TRIM_SETTLE       # before the first count of the searched band, at vd = 0
    hold_residue: bool = False             # count the rest of the hold's settling inside the window
    release_from_zero: bool = False        # the loop opens from vd = 0 and not from the last held level

    def __post_init__(self):
        for item in fields(self):
            if item.name in ("hold_residue", "release_from_zero"):
                continue
            value = _finite(item.name, getattr(self, item.name))
            if value < 0 or (value == 0 and item.name in ("count_ratio", "search_window", "trim_window")):
                raise ValueError(f"{item.name} must be positive, got {value}")

    def window_count(self, window, parameters):
        """Counts in window reference cycles at exactly the target frequency."""
        return window * parameters.ratio / self.count_ratio


PRESENT_COUNTING = CountSchedule()


def held_average_frequency(fit, level, start, settle, window_s, time_constant):
    """Mean frequency over a window that opens settle after the hold moved vd from start to level.

    vd approaches level exponentially, as the model's hold does. The mean is exact for a quadratic fit.
    """
    step = start - level
    centre = fit.frequency(level)
    if step == 0:
        return centre
    above, below = fit.frequency(level + step), fit.frequency(level - step)
    decay = math.exp(-settle / time_constant)
    first = time_constant / window_s * decay * (1 - math.exp(-window_s / time_constant))
    second = time_constant / (2 * window_s) * decay ** 2 * (1 - math.exp(-2 * window_s / time_constant))
    return centre + (above - below) / 2 * first + (above + below - 2 * centre) / 2 * second


def scheduled_count(frequency, window, schedule, parameters):
    cycles = frequency * window / (schedule.count_ratio * parameters.reference_hz)
    return int(math.floor(cycles))


def scheduled_search(fits, schedule, parameters):
    band = 0
    limit = schedule.window_count(schedule.search_window, parameters)
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        if scheduled_count(fits[trial].centre, schedule.search_window, schedule, parameters) <= limit:
            band = trial
    return band


def scheduled_trim(fit, held_step, level, band_changed, schedule, parameters, target):
    """Lock point (V), code, time taken and the last held level for the counts at 0, +step and -step."""
    period = parameters.reference_period
    window_s = schedule.trim_window * period
    counts = {}
    durations = []
    for vd in (0.0, held_step, -held_step):
        settle = schedule.band_settle if vd == level and band_changed else schedule.trim_settle
        if schedule.hold_residue:
            frequency = held_average_frequency(fit, vd, level, settle, window_s, parameters.hold_time_constant)
        else:
            frequency = fit.frequency(vd)
        counts[vd] = scheduled_count(frequency, schedule.trim_window, schedule, parameters)
        durations.append(settle + window_s)
        level, band_changed = vd, False

    # the target register holds (code + 1) times the difference over the present trim window
    scale = schedule.trim_window * parameters.ratio / (TRIM_WINDOW * schedule.count_ratio)
    lock, code = trim_from_counts(counts[-held_step], counts[0.0], counts[held_step], target * scale,
                                  window=schedule.window_count(schedule.trim_window, parameters))
    return lock * held_step, code, math.fsum(durations), level


def scheduled_cold_lock_time(parameters, fits, held_step, target, schedule=PRESENT_COUNTING):
    """cold_lock_time with another frequency measurement. PRESENT_COUNTING gives the same result."""
    period = parameters.reference_period
    band = scheduled_search(fits, schedule, parameters)
    elapsed = 3 * (schedule.search_settle + schedule.search_window * period)
    lock, code, taken, level = scheduled_trim(fits[band], held_step, 0.0, True, schedule, parameters, target)
    elapsed += taken
    step = abs(fits[min(band + 1, len(fits) - 1)].centre - fits[max(band - 1, 0)].centre) / 2
    if abs(fits[band].frequency(lock) - fits[band].centre) > step / 2:
        neighbour = band + (1 if lock > 0 else -1)
        if 0 <= neighbour < len(fits):
            other, other_code, taken, level = scheduled_trim(fits[neighbour], held_step, level, True, schedule,
                                                             parameters, target)
            elapsed += taken
            if abs(other) < abs(lock):
                band, lock, code = neighbour, other, other_code
    if code is None or abs(lock) > 0.56:
        raise ValueError(f"calibration fails in the model: band {band}, lock point {lock:+.3f} V, code {code}")
    acquisition = relock_time(parameters.with_values(oscillator_start=0.0), fits, band, code,
                              fits[band].vd_at(3.2e9), start_vd=0.0 if schedule.release_from_zero else level,
                              release_cycles=PUMP_LEAD_CYCLES)
    if acquisition is None:
        return None, band, code
    return elapsed + acquisition, band, code

import itertools
import math
from pathlib import Path

from pirouette.model import TuningCurves

ROOT = Path(__file__).resolve().parents[2]
TARGET_HZ = 3.2e9
HOLD_LEVEL = 0.3
POINT_STEPS = 128             # the controller's lock point in 0.3 V / 128

# The divider is preset so that fb first rises one fb period after its release, which the
# bench takes as 33 oscillator cycles (32 after the first div4 rise). A window of N oscillator
# cycles then counts floor((N - 1) / 32).
FIRST_FB_CYCLES = 33
COUNT_LAG = (FIRST_FB_CYCLES - 32) / 32


def curves_for(corner):
    """Tuning curves of a corner, as the vco bench fitted them."""
    path = ROOT / "tests" / "cases" / f"tuning_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no tuning curves for corner {corner} ({path.relative_to(ROOT)})")
    return TuningCurves.from_csv(path), path


# PREDICTIONS FROM THE CURVES

def lock_point(curves, band, offset_hz=0.0):
    """vd at which the band reaches the target, or None outside the control range."""
    def error(vd):
        return curves.frequency(band, vd) + offset_hz - TARGET_HZ

    low, high = -curves.vd_range, curves.vd_range
    if error(low) > 0 or error(high) < 0:
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if error(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def nearest_band(curves, offset_hz=0.0):
    points = {band: lock_point(curves, band, offset_hz) for band in curves.bands}
    reachable = {band: vd for band, vd in points.items() if vd is not None}
    if not reachable:
        return None, points
    return min(reachable, key=lambda band: abs(reachable[band])), points


def trim_counts(curves, band, trim_log2, offset_hz=0.0):
    """Ideal counts over the trim window at vd = -0.3 V, 0 and +0.3 V."""
    window = 1 << trim_log2
    return tuple(window * (curves.frequency(band, vd) + offset_hz) / TARGET_HZ
                 for vd in (-HOLD_LEVEL, 0.0, HOLD_LEVEL))


def solve_counts(low, middle, high, window, target):
    """Lock point (V) and pump code from three counts, as the controller takes them.

    The quadratic through the counts gives the lock point nearest vd = 0 and the count
    difference D across 0.6 V at that point, and code + 1 = round(target / D). The code is
    None when it falls outside 0 to 7, the lock point None when the band never reaches the window.
    """
    slope = (high - low) / 2
    bend = (high + low - 2 * middle) / 2
    if slope <= 0:
        return None, None
    if abs(bend) < 1e-12:
        roots = [(window - middle) / slope]
    else:
        discriminant = slope * slope - 4 * bend * (middle - window)
        if discriminant < 0:
            return None, None
        roots = [(-slope + sign * math.sqrt(discriminant)) / (2 * bend) for sign in (1, -1)]
    x = min(roots, key=abs)
    local = 2 * (slope + 2 * bend * x)
    if local <= 0:
        return None, None
    code = int(math.floor(target / local + 0.5)) - 1
    return x * HOLD_LEVEL, code if 0 <= code <= 7 else None


def trim_outcomes(curves, band, trim_log2, target, offset_hz=0.0):
    """Lock points and codes for every rounding of the three counts (the divider's count or one more)."""
    window = 1 << trim_log2
    ideal = trim_counts(curves, band, trim_log2, offset_hz)
    points, codes = [], set()
    for phases in itertools.product((-COUNT_LAG, 1.0 - COUNT_LAG), repeat=3):
        counts = [math.floor(value + phase) for value, phase in zip(ideal, phases)]
        vd, code = solve_counts(*counts, window, target)
        if vd is not None:
            points.append(vd)
        if code is not None:
            codes.add(code)
    return points, codes


def held_levels(curves, band, trim_log2, target, offset_hz=0.0):
    """hold and level codes of the standby hold for every rounding of the three counts.

    The controller keeps n = floor(128 |x|) and holds at level round(n / 2), on hold 10 for a
    lock point above vd = 0 and hold 11 otherwise.
    """
    points, _ = trim_outcomes(curves, band, trim_log2, target, offset_hz)
    levels = set()
    for vd in points:
        steps = math.floor(POINT_STEPS * abs(vd) / HOLD_LEVEL + 1e-9)
        level = min((steps + 1) // 2, 127)
        levels.add((2 if vd > 0 else 3, level))
        if steps <= 1:
            levels.add((2 if vd <= 0 else 3, level))
    return levels

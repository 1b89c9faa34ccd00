import math
from pathlib import Path

from pirouette.model import TuningCurves

ROOT = Path(__file__).resolve().parents[2]
TARGET_HZ = 3.2e9
HOLD_LEVEL = 0.3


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


def chord_counts(curves, band, trim_log2, offset_hz=0.0):
    window = 1 << trim_log2
    high = curves.frequency(band, HOLD_LEVEL) + offset_hz
    low = curves.frequency(band, -HOLD_LEVEL) + offset_hz
    return window * (high - low) / TARGET_HZ


def icp_codes(chord, target):
    """Codes that the trim may pick for an ideal chord, one count either way."""
    codes = set()
    for value in (chord - 1.0, chord, chord + 1.0):
        if value > 0:
            codes.add(int(math.floor(5.0 * target / value + 0.5)) - 1)
    return codes

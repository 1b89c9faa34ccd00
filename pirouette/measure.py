import numpy as np

EDGES = ("rise", "fall", "both")


class MeasureError(ValueError):
    """A figure could not be measured from the given waveform."""


# INPUT CHECKS

def _array(name, values):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    elif array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains a non-finite value")
    return array


def _increasing(name, values):
    array = _array(name, values)
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _waveform(time, value, value_name="value"):
    time = _increasing("time", time)
    value = _array(value_name, value)
    if value.size != time.size:
        raise MeasureError(f"time has {time.size} samples but {value_name} has {value.size}")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    return time, value


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    return number


# CROSSINGS AND FREQUENCY

def crossings(time, value, level=0.0, edge="rise"):
    """Linearly interpolated times at which value crosses level."""
    time, value = _waveform(time, value)
    level = _number("level", level)
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {EDGES}, got {edge!r}")

    # A sample exactly on the level counts as above it, so a touch is never counted twice
    above = value >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if edge == "rise":
        index = np.flatnonzero(rising)
    elif edge == "fall":
        index = np.flatnonzero(falling)
    else:
        index = np.flatnonzero(rising | falling)

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level=0.0, start=0.0):
    """Frequency in Hz over the whole cycles between rising crossings after start."""
    start = _number("start", start)
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"frequency needs at least 3 rising crossings after {start:g} s, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE

def lead_deg(time, a, b, start=0.0):
    """Phase by which a leads b in degrees, in (-180, 180], from rising zero crossings."""
    time, a = _waveform(time, a, "a")
    _, b = _waveform(time, b, "b")
    start = _number("start", start)

    edges_a = crossings(time, a, 0.0, "rise")
    edges_b = crossings(time, b, 0.0, "rise")
    edges_a = edges_a[edges_a >= start]
    edges_b = edges_b[edges_b >= start]
    if edges_a.size < 3:
        raise MeasureError(f"lead_deg needs at least 3 rising crossings of a after {start:g} s, found {edges_a.size}")

    # one crossing of b in every cycle of a
    first = edges_a[:-1]
    last = edges_a[1:]
    position = np.searchsorted(edges_b, first, side="left")
    count = np.searchsorted(edges_b, last, side="left") - position
    if np.any(count != 1):
        cycle = int(np.flatnonzero(count != 1)[0])
        raise MeasureError(
            f"b crosses {int(count[cycle])} times in the cycle of a from {first[cycle]:.6g} s, expected once"
        )

    delay = edges_b[position] - first
    angle = 2.0 * np.pi * delay / (last - first)
    mean = np.degrees(np.angle(np.mean(np.exp(1j * angle))))
    return 180.0 if mean <= -180.0 else float(mean)


def iq_error_deg(time, i, q, start=0.0):
    """Quadrature error in degrees, where I must lead Q by 90 degrees."""
    return abs(90.0 - lead_deg(time, i, q, start))


# TUNING GAINS

def cmrr_db(kdm, kcm):
    """Worst ratio of differential- to common-mode tuning gain over the points, in dB."""
    kdm = np.abs(_array("kdm", kdm))
    kcm = np.abs(_array("kcm", kcm))
    if kdm.size != kcm.size:
        raise MeasureError(f"kdm has {kdm.size} points but kcm has {kcm.size}")
    if np.any(kdm == 0):
        raise MeasureError("kdm is zero at a point, so the ratio is undefined")

    with np.errstate(divide="ignore"):
        ratio = 20.0 * np.log10(kdm / kcm)
    return float(np.min(ratio))


# LOOP EDGES

def edge_errors(ref_edges, fb_edges):
    """Pair each reference edge with the nearest feedback edge and return (times, t_fb - t_ref)."""
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    if ref.size < 2:
        raise MeasureError("edge_errors needs at least 2 reference edges to know the period")

    period = float(np.median(np.diff(ref)))
    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    far = np.abs(errors) >= period / 2
    if np.any(far):
        edge = int(np.flatnonzero(far)[0])
        raise MeasureError(f"no feedback edge within half a period of the reference edge at {ref[edge]:.6g} s")

    # an unused feedback edge inside the paired span is a cycle slip
    if np.any(np.diff(nearest) != 1):
        edge = int(np.flatnonzero(np.diff(nearest) != 1)[0])
        raise MeasureError(f"feedback edges do not pair one to one after the reference edge at {ref[edge]:.6g} s")

    return ref, errors


def settling_time(times, errors, tolerance, step_time):
    """Time from step_time to the first sample after which |error| stays within tolerance."""
    times, errors = _waveform(times, errors, "errors")
    tolerance = _number("tolerance", tolerance)
    step_time = _number("step_time", step_time)
    if tolerance <= 0:
        raise MeasureError(f"tolerance must be positive, got {tolerance:g}")

    after = times > step_time
    if not np.any(after):
        raise MeasureError(f"no sample after the step at {step_time:g} s")
    times = times[after]
    outside = np.abs(errors[after]) > tolerance
    if outside[-1]:
        raise MeasureError(f"error is still outside {tolerance:g} at the end of the record ({times[-1]:.6g} s)")

    outside_index = np.flatnonzero(outside)
    settled = outside_index[-1] + 1 if outside_index.size else 0
    return float(times[settled] - step_time)


def hold_error(errors, cycles=20):
    """Worst |error| over the last cycles samples."""
    errors = _array("errors", errors)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, got {cycles!r}")
    cycles = int(cycles)
    if errors.size < cycles:
        raise MeasureError(f"hold_error needs {cycles} samples, got {errors.size}")
    return float(np.max(np.abs(errors[-cycles:])))


def peak_error(times, errors, step_time):
    """Largest |error| after step_time, and its sign (+1, -1, or 0 for a zero peak)."""
    times, errors = _waveform(times, errors, "errors")
    step_time = _number("step_time", step_time)

    after = errors[times > step_time]
    if after.size == 0:
        raise MeasureError(f"no sample after the step at {step_time:g} s")
    worst = after[np.argmax(np.abs(after))]
    return float(abs(worst)), float(np.sign(worst))

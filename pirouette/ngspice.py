import math
import resource
import subprocess
from pathlib import Path

import numpy as np

# ngspice's switch for the SkyWater kit more than halves the time it takes to read a deck, and
# the waveforms stay the same to the last digit. ng_nomodcheck is left out, because it also skips
# the model check that clamps A1 and A2 of some kit transistors at ff.
SPICEINIT = "set num_threads=1\nset skywaterpdk\n"
ERROR_MARKERS = ("simulation(s) aborted", "doanalyses", "transient solution failed", "timestep too small")
TAIL_LINES = 30


class NgspiceError(RuntimeError):
    """An ngspice run or its output could not be used."""


def _tail(text, lines=TAIL_LINES):
    return "\n".join(text.splitlines()[-lines:])


def log_errors(text):
    """Lines of ngspice output that report an error or a failed measure."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("error") or any(marker in lower for marker in ERROR_MARKERS):
            found.append(stripped)
        elif "meas" in lower and "failed" in lower:
            found.append(stripped)
    return found


# RUN

def children_cpu_seconds():
    """User and system CPU of every finished child of this process, the ngspice runs of a bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck_text, folder, name, timeout=None, expected=None):
    """Run a deck in batch mode in folder and return the log text.

    expected, where given, takes the log and returns the indices of its lines that the deck
    causes on purpose (the pauses of a stop and resume), which are then not read as errors.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()

    # ngspice reads .spiceinit from its working folder, so one thread is set there
    # unless the caller has put its own file in place
    spiceinit = folder / ".spiceinit"
    if not spiceinit.exists():
        spiceinit.write_text(SPICEINIT)

    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name, "-o", log.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"{deck} did not finish within {timeout} s") from None

    text = log.read_text(errors="replace") if log.exists() else ""
    output = "\n".join((result.stdout, result.stderr, text))
    if result.returncode != 0:
        raise NgspiceError(f"ngspice exited with {result.returncode} on {deck}:\n{_tail(output)}")
    if not text:
        raise NgspiceError(f"ngspice wrote no log for {deck}:\n{_tail(output)}")
    if expected is not None:
        skipped = set(expected(text))
        kept = "\n".join(line for index, line in enumerate(text.splitlines()) if index not in skipped)
        output = "\n".join((result.stdout, result.stderr, kept))
    errors = log_errors(output)
    if errors:
        raise NgspiceError(f"ngspice reported an error on {deck}: {errors[0]}\n{_tail(output)}")
    return text


# WRDATA TABLES

def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read an ngspice wrdata file into a 2-D array, one column for each field."""
    path = Path(path)
    if not path.is_file():
        raise NgspiceError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise NgspiceError(f"{path} is empty")

    # a header line written under wr_vecnames is skipped, but only when no field in it is a number
    first_number, first_fields = lines[0]
    if len(lines) > 1 and not any(_is_number(field) for field in first_fields):
        if len(first_fields) != len(lines[1][1]):
            raise NgspiceError(f"{path}:{first_number}: the header does not match the data columns")
        lines = lines[1:]

    width = len(lines[0][1])
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            raise NgspiceError(f"{path}:{number}: {len(fields)} fields where {width} were expected")
        if not all(_is_number(field) for field in fields):
            raise NgspiceError(f"{path}:{number}: a field is not a number")
        values = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in values):
            raise NgspiceError(f"{path}:{number}: a field is not finite")
        rows.append(values)
    return np.array(rows, dtype=float)

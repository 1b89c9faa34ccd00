"""The controller's RTL in ngspice: compiling the d_cosim wrapper and reading its sequence."""

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "cosim" / "qpll_ctrl_cosim.sv"
CONTROLLER = ROOT / "benches" / "cosim" / "qpll_ctrl.spice"
TOP = ROOT / "spice" / "qpll.spice"
RTL = ROOT / "rtl"
PROGRAM = "ctrl.vvp"

STATES = {
    "BIAS": 0, "START": 1, "SEARCH": 2, "TRIM_MID": 3, "TRIM_HIGH": 4, "TRIM_LOW": 5, "SOLVE": 6,
    "CHOOSE": 7, "PREPARE": 8, "RELEASE": 9, "ACQUIRE": 10, "LOCKED": 11, "STANDBY": 12, "WAKE": 13,
    "CAL_FAIL": 14, "PUMP_ON": 15,
}
STATE_NAMES = {code: name for name, code in STATES.items()}
DEPOSITS = ("STANDBY", "WAKE", "PUMP_ON")

# controller pins of the top level, with the node inside the controller's subcircuit that
# flags an unknown input
STATUS_PINS = ("status3", "status2", "status1", "status0")
UNKNOWN_NODE = "input_unknown"


class CosimError(RuntimeError):
    """The controller could not be compiled or its sequence could not be read."""


@dataclass
class Deposit:
    state: str
    timer: int
    band: int
    icp: int
    point: int | None = None      # held lock point |vd| in 0.3 V / 128, None for the hold at vcm
    above: bool = False           # lock point above vd = 0

    @property
    def level(self):
        """The hold level that STANDBY and WAKE drive, |vd| = level x 4.6875 mV."""
        if self.point is None or self.state == "PUMP_ON":
            return 64
        return min((self.point + 1) // 2, 127)


def compile_controller(folder, deposit=None, wrapper=WRAPPER):
    """Compile the wrapper and the RTL into folder/ctrl.vvp, optionally starting in a deposited state."""
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog is not on PATH")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise CosimError(f"no RTL in {RTL}")
    parameters = []
    if deposit is not None:
        if deposit.state not in DEPOSITS:
            raise CosimError(f"state {deposit.state} cannot be deposited, only {', '.join(DEPOSITS)}")
        if not 0 <= deposit.band <= 7 or not 0 <= deposit.icp <= 7 or not 0 <= deposit.timer < 1 << 16:
            raise CosimError(f"deposit {deposit} is out of range")
        if deposit.point is not None and not 0 <= deposit.point <= 255:
            raise CosimError(f"deposit {deposit}: the lock point must lie in 0 to 255")
        if deposit.above and deposit.point is None:
            raise CosimError(f"deposit {deposit}: above needs a lock point")
        values = {"DEPOSIT": 1, "DEPOSIT_STATE": STATES[deposit.state], "DEPOSIT_TIMER": deposit.timer,
                  "BAND": deposit.band, "ICP": deposit.icp, "POINT_VALID": int(deposit.point is not None),
                  "POINT": deposit.point or 0, "ABOVE": int(bool(deposit.above))}
        parameters = [f"-Pqpll_ctrl_cosim.{name}={value}" for name, value in values.items()]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(folder / PROGRAM), "-s", "qpll_ctrl_cosim", *parameters,
               str(wrapper), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / PROGRAM).is_file():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return folder / PROGRAM


def top_level_lines():
    """Includes for the IP's top level with the controller's simulation model."""
    return [f".include {ROOT / 'spice' / level}" for level in ("coil.spice", "qvco.spice", "divider.spice",
                                                                "core.spice", "qpll.spice")] + \
        [f".include {CONTROLLER}"]


# SEQUENCE

def digital(values, vdd):
    """Logic levels of analog samples, with anything between 20 and 80 % of vdd refused."""
    values = np.asarray(values, dtype=float)
    middle = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    return values > vdd / 2, middle


def state_codes(time_s, status_columns, vdd, settle=150e-12):
    """State codes from the four status pins (status3 first), sampled where they are settled."""
    bits, middle = zip(*(digital(column, vdd) for column in status_columns))
    codes = np.zeros(len(time_s), dtype=int)
    for bit in bits:
        codes = codes * 2 + bit.astype(int)
    moving = np.logical_or.reduce(middle)
    return codes, moving


@dataclass
class Span:
    state: str
    start: float
    stop: float
    cycles: int


def state_spans(time_s, codes, moving, period):
    """Runs of one state code between transitions, with their length in reference periods.

    The four pins never switch at exactly the same time, so a code held for less than a tenth
    of a period is a passing mix of the old and new codes and is dropped.
    """
    time_s = np.asarray(time_s, dtype=float)
    steady = ~np.asarray(moving, dtype=bool)
    if not np.any(steady):
        raise CosimError("the status pins never settle")
    index = np.flatnonzero(steady)
    values = np.asarray(codes)[index]
    starts = [0] + list(np.flatnonzero(np.diff(values)) + 1)
    runs = []
    for number, first in enumerate(starts):
        last = starts[number + 1] - 1 if number + 1 < len(starts) else len(index) - 1
        start, stop = time_s[index[first]], time_s[index[last]]
        if stop - start >= period / 10 or number + 1 == len(starts) or number == 0:
            runs.append((int(values[first]), float(start), float(stop)))
    spans = []
    for code, start, stop in runs:
        if spans and STATE_NAMES[code] == spans[-1].state:
            start = spans.pop().start
        spans.append(Span(STATE_NAMES[code], start, stop, int(round((stop - start) / period))))
    return spans


def transitions(spans):
    """Times at which each state was entered, as (state, time) after the first span."""
    return [(span.state, span.start) for span in spans[1:]]

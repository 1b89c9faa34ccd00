import logging
from types import SimpleNamespace

import pytest

from harness import LEVEL_TRIM, OSC_START, PUMP_LEAD, STATE, Bench

# (state, hold, level, pfd_rst, cp_en, osc_en, div_rst_n), one a cycle, each with the outputs
# that the state drives. The status pins lead the outputs by a cycle.
PREPARE = (STATE["PREPARE"], 1, LEVEL_TRIM, 1, 0, 1, 0)
PUMP = (STATE["PUMP_ON"], 1, LEVEL_TRIM, 1, 1, 1, 0)
RELEASE = (STATE["RELEASE"], 0, LEVEL_TRIM, 1, 1, 1, 1)
RELEASED = (STATE["RELEASE"], 0, LEVEL_TRIM, 0, 1, 1, 1)
LOOP = (STATE["ACQUIRE"], 0, LEVEL_TRIM, 0, 1, 1, 1)
ASLEEP = (STATE["STANDBY"], 2, 40, 1, 1, 0, 0)
AWAKE = (STATE["WAKE"], 2, 40, 1, 1, 1, 0)


def failures(outputs, reference=None):
    """Failures of the release rule over one sequence of outputs."""
    bench = object.__new__(Bench)
    bench.dut = SimpleNamespace(_log=logging.getLogger("release_rule"))
    bench.name = "release_rule"
    bench.checks = 0
    bench.failures = []
    bench.cycle = 0
    bench.ref_lost = 0
    bench.reset_rule()
    for index, (_, hold, level, pfd_rst, cp_en, osc_en, div_rst_n) in enumerate(outputs):
        status = outputs[min(index + 1, len(outputs) - 1)][0]
        bench.reference_on = reference is None or reference[index]
        bench.check_release_rule({"status": status, "hold": hold, "level": level, "pfd_rst": pfd_rst,
                                  "cp_en": cp_en, "osc_en": osc_en, "div_en": osc_en, "buf_en": osc_en,
                                  "div_rst_n": div_rst_n})
        bench.cycle += 1
    return bench.failures, bench.releases


def cold_release(lead):
    return [PREPARE] * 5 + [PUMP] * lead + [RELEASE] + [RELEASED] * 2 + [LOOP] * 5


def wake_release(cycles, asleep=ASLEEP, awake=AWAKE):
    return [PREPARE] + [asleep] * 4 + [awake] * cycles + [RELEASE] + [RELEASED] * 2 + [LOOP] * 5


def test_full_pump_window_passes_and_marks_the_release():
    found, releases = failures(cold_release(PUMP_LEAD))
    assert found == []
    assert releases == [5 + PUMP_LEAD]


@pytest.mark.parametrize("lead", [0, 1, PUMP_LEAD - 1, PUMP_LEAD + 1, 2 * PUMP_LEAD])
def test_short_or_long_pump_window_fails(lead):
    found, _ = failures(cold_release(lead))
    assert found


def test_cycles_without_a_reference_do_not_count():
    outputs = cold_release(PUMP_LEAD + 3)
    reference = [True] * len(outputs)
    for index in (10, 11, 12):
        reference[index] = False
    assert failures(outputs, reference)[0] == []


def test_wake_from_the_held_level_passes():
    found, releases = failures(wake_release(OSC_START))
    assert found == []
    assert releases == [5 + OSC_START]


def test_wake_from_vcm_with_the_pump_on_passes():
    asleep = (STATE["STANDBY"], 1, LEVEL_TRIM, 1, 1, 0, 0)
    awake = (STATE["WAKE"], 1, LEVEL_TRIM, 1, 1, 1, 0)
    assert failures(wake_release(OSC_START, asleep, awake))[0] == []


@pytest.mark.parametrize("cycles", [OSC_START - 1, OSC_START + 1])
def test_wrong_wake_length_fails(cycles):
    assert failures(wake_release(cycles))[0]


@pytest.mark.parametrize("awake", [
    (STATE["WAKE"], 2, 41, 1, 1, 1, 0),            # level moved
    (STATE["WAKE"], 3, 40, 1, 1, 1, 0),            # sign moved
    (STATE["WAKE"], 2, 40, 1, 0, 1, 0),            # pump off
    (STATE["WAKE"], 2, 40, 1, 1, 1, 1),            # divider released early
    (STATE["WAKE"], 2, 40, 1, 1, 0, 0),            # oscillator off
])
def test_wake_that_moves_the_hold_fails(awake):
    assert failures(wake_release(OSC_START, awake=awake))[0]


@pytest.mark.parametrize("outputs", [
    [(STATE["TRIM_HIGH"], 2, LEVEL_TRIM, 1, 1, 1, 0)] * 2,       # pump at a trim hold
    [(STATE["TRIM_LOW"], 3, LEVEL_TRIM, 1, 1, 1, 0)] * 2,
    [(STATE["TRIM_HIGH"], 2, 40, 1, 0, 1, 0)] * 2,               # level off 64 at a trim hold
    [(STATE["STANDBY"], 1, 40, 1, 1, 0, 0)] * 2,                 # level at hold 01
    [PREPARE, (STATE["PREPARE"], 1, LEVEL_TRIM, 0, 0, 1, 0)],     # detector free at hold 01
    [(STATE["TRIM_LOW"], 3, LEVEL_TRIM, 1, 0, 1, 0)] * 5 + [RELEASE, LOOP],  # released from hold 11
    cold_release(PUMP_LEAD)[:-7] + [RELEASE, RELEASE, RELEASE, RELEASE],     # detector still in reset
    [PREPARE] * 5 + [PUMP] * PUMP_LEAD + [(STATE["RELEASE"], 0, LEVEL_TRIM, 1, 0, 1, 1), LOOP],  # pump off
    [PREPARE] * 5 + [PUMP] * PUMP_LEAD + [(STATE["RELEASE"], 0, LEVEL_TRIM, 1, 1, 1, 0), LOOP],  # divider held
    [PREPARE] * 5 + [(STATE["PUMP_ON"], 1, LEVEL_TRIM, 1, 1, 1, 1)] * PUMP_LEAD + [RELEASE, LOOP],  # divider early
    wake_release(OSC_START)[:5 + OSC_START] + [(STATE["RELEASE"], 0, 40, 1, 1, 1, 1), LOOP],  # level kept
])
def test_broken_rule_fails(outputs):
    assert failures(outputs)[0]

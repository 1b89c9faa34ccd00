import logging
from types import SimpleNamespace

import pytest

from harness import PUMP_LEAD, Bench

HELD = (1, 1, 0)
PUMP = (1, 1, 1)
RELEASE = (0, 1, 1)
LOOP = (0, 0, 1)


def failures(outputs, reference=None):
    """Failures of the release rule over one sequence of (hold, pfd_rst, cp_en), one a cycle."""
    bench = object.__new__(Bench)
    bench.dut = SimpleNamespace(_log=logging.getLogger("release_rule"))
    bench.name = "release_rule"
    bench.checks = 0
    bench.failures = []
    bench.cycle = 0
    bench.ref_lost = 0
    bench.last_hold = None
    bench.pump_lead = 0
    bench.releases = []
    bench.released = False
    for index, (hold, pfd_rst, cp_en) in enumerate(outputs):
        bench.reference_on = reference is None or reference[index]
        bench.check_release_rule({"hold": hold, "pfd_rst": pfd_rst, "cp_en": cp_en})
        bench.cycle += 1
    return bench.failures, bench.releases


def release_after(lead):
    return [HELD] * 5 + [PUMP] * lead + [RELEASE] + [LOOP] * 5


def test_full_window_passes_and_marks_the_release():
    found, releases = failures(release_after(PUMP_LEAD))
    assert found == []
    assert releases == [5 + PUMP_LEAD]


@pytest.mark.parametrize("lead", [0, 1, PUMP_LEAD - 1, PUMP_LEAD + 1, 2 * PUMP_LEAD])
def test_short_or_long_window_fails(lead):
    found, _ = failures(release_after(lead))
    assert found


def test_cycles_without_a_reference_do_not_count():
    outputs = release_after(PUMP_LEAD + 3)
    reference = [True] * len(outputs)
    for index in (10, 11, 12):
        reference[index] = False
    assert failures(outputs, reference)[0] == []


def test_window_cut_by_standby_passes_without_a_release():
    outputs = [HELD] * 5 + [PUMP] * 40 + [HELD] * 20 + [PUMP] * PUMP_LEAD + [RELEASE, LOOP]
    found, releases = failures(outputs)
    assert found == []
    assert releases == [5 + 40 + 20 + PUMP_LEAD]


@pytest.mark.parametrize("outputs", [
    [(2, 1, 1)],                                   # pump at hold 10
    [(3, 1, 1)],                                   # pump at hold 11
    [(1, 0, 0)],                                   # detector free at hold 01
    [(3, 1, 0)] * 5 + [RELEASE, LOOP],             # released from hold 11
    release_after(PUMP_LEAD)[:-5] + [(0, 1, 1)],   # detector still in reset after the release
    [HELD] * 5 + [PUMP] * PUMP_LEAD + [(0, 1, 0), LOOP],  # pump off at the release
])
def test_broken_rule_fails(outputs):
    assert failures(outputs)[0]

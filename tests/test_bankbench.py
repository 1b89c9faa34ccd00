import math

import pytest

from pirouette import bankbench
from pirouette.bankbench import BenchError, read_capacitances, rejection_db, sensitivities, worst_rejection


def log_of(capacitance):
    """A log as the deck prints it, with the capacitance of every point from a function."""
    return "\n".join(f"cap_{index} = {capacitance(*point):.12e}" for index, point in enumerate(bankbench.points()))


def linear(differential, common):
    return lambda code, vd, step_cm: 1.2e-12 - 50e-15 * code + differential * vd + common * step_cm


# READING

def test_read_capacitances_known_answer():
    found = read_capacitances("ngspice says hello\n" + log_of(linear(-100e-15, 2e-15)))
    assert len(found) == len(bankbench.points())
    assert found[3, 0.3, 0.0] == pytest.approx(1.2e-12 - 150e-15 - 30e-15)
    assert found[7, -0.56, bankbench.CM_STEP] == pytest.approx(1.2e-12 - 350e-15 + 56e-15 + 2e-15 * bankbench.CM_STEP)


def test_read_capacitances_fails_on_a_missing_point():
    lines = log_of(linear(-100e-15, 2e-15)).splitlines()
    with pytest.raises(BenchError, match="missing"):
        read_capacitances("\n".join(lines[:17] + lines[18:]))


def test_points_hold_the_centre_only_at_vd_zero():
    assert len(bankbench.points()) == len(bankbench.CODES) * (4 * len(bankbench.VD_GRID) + 1)
    assert (4, 0.0, 0) in bankbench.points()
    assert (4, 0.28, 0) not in bankbench.points()


def test_read_capacitances_fails_on_an_empty_log():
    with pytest.raises(BenchError):
        read_capacitances("")


@pytest.mark.parametrize("value", ["nan", "-1.0e-12", "0.0", "1.2e-12x"])
def test_read_capacitances_fails_on_a_garbled_value(value):
    lines = log_of(linear(-100e-15, 2e-15)).splitlines()
    lines[5] = f"cap_5 = {value}"
    with pytest.raises(BenchError):
        read_capacitances("\n".join(lines))


def test_read_capacitances_fails_on_an_index_beyond_the_deck():
    text = log_of(linear(-100e-15, 2e-15)) + f"\ncap_{len(bankbench.points())} = 1e-12"
    with pytest.raises(BenchError):
        read_capacitances(text)


# SENSITIVITIES

def test_sensitivities_known_answer():
    found = read_capacitances(log_of(linear(-100e-15, 2e-15)))
    assert found[2, 0.0, 0] == pytest.approx(1.2e-12 - 100e-15)
    differential, common = sensitivities(found, 2, 0.14)
    assert differential == pytest.approx(-100e-15, rel=1e-6)
    assert common == pytest.approx(2e-15, rel=1e-6)


def test_sensitivities_of_a_curve_keep_the_second_order_small():
    # C = C0 + k vd^2: the central difference gives 2 k vd exactly
    found = read_capacitances(log_of(lambda code, vd, step_cm: 1e-12 + 300e-15 * vd * vd + 1e-15 * step_cm))
    assert sensitivities(found, 0, 0.42)[0] == pytest.approx(2 * 300e-15 * 0.42, rel=1e-6)


def test_rejection_db_known_answer_and_sign():
    assert rejection_db(-100e-15, 1e-15) == pytest.approx(40.0)
    assert rejection_db(100e-15, -5e-15) == pytest.approx(20 * math.log10(20))


def test_rejection_db_fails_without_a_differential_slope():
    with pytest.raises(BenchError):
        rejection_db(0.0, 1e-15)


# WORST CASE

@pytest.mark.parametrize("bad_code, bad_vd", [(0, -0.56), (7, 0.56), (3, 0.0)])
def test_worst_rejection_finds_the_weakest_point_wherever_it_is(bad_code, bad_vd):
    def shifted(code, vd, step_cm):
        # the common-mode slope belongs to the centre point, not to the vd steps around it
        centre = min(bankbench.VD_GRID, key=lambda grid: abs(grid - vd))
        common = 10e-15 if (code, centre) == (bad_code, bad_vd) else 1e-15
        return 1.2e-12 - 100e-15 * vd + common * step_cm

    found = read_capacitances(log_of(shifted))
    worst, code, vd = worst_rejection(found)
    assert (code, vd) == (bad_code, bad_vd)
    assert worst == pytest.approx(20.0)

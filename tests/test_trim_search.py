import math

import numpy as np
import pytest

from digra.trim_search import TrimResult, differential_nonlinearity, search

STEP = 1.6e-3  # held-output step at typical
BIT_ERRORS = (0.05, -0.04, 0.06, -0.05, 0.08, -0.1)  # steps, T0 first, a monotonic DAC
OFFSETS = np.arange(-50e-3, 50e-3 + 1e-9, 0.05e-3)


def worst_residual(**kwargs):
    return max(abs(search(offset, STEP, **kwargs).residual) for offset in OFFSETS)


# RESIDUAL OVER THE RANGE
def test_residual_within_half_step():
    assert worst_residual() <= 0.5 * STEP + 1e-12
    assert worst_residual() > 0.45 * STEP


def test_residual_within_half_step_plus_dnl():
    dnl = differential_nonlinearity(BIT_ERRORS)
    assert 0.1 < dnl < 0.25
    assert worst_residual(bit_errors=BIT_ERRORS) <= (0.5 + dnl) * STEP + 1e-12


def test_wrong_centering_sign_is_caught():
    worst = worst_residual(centering=-0.5)
    assert 1.4 * STEP < worst <= 1.5 * STEP + 1e-12
    assert worst > 0.5 * STEP + differential_nonlinearity(BIT_ERRORS) * STEP


def test_without_centering_ends_a_step_off():
    assert 0.95 * STEP < worst_residual(centering=0.0) <= STEP + 1e-12


def test_comparator_offset_moves_residual():
    shifted = search(0.0, STEP, comparator_offset=1.0e-3)
    assert -1.0e-3 - 0.5 * STEP <= shifted.residual <= -1.0e-3 + 0.5 * STEP
    opposite = search(0.0, STEP, comparator_offset=-1.0e-3)
    assert 1.0e-3 - 0.5 * STEP <= opposite.residual <= 1.0e-3 + 0.5 * STEP


# BIT ORDER AND POLARITY
def test_decisions_bit_five_first():
    result = search(-20.6 * STEP, STEP)
    assert result.code == 0b110100
    assert result.decisions == (0, 0, 1, 0, 1, 1)


@pytest.mark.parametrize(
    "steps, code",
    [(-40.2, 63), (-20.6, 52), (-0.3, 32), (0.2, 31), (13.3, 18), (31.4, 0), (40.0, 0)],
)
def test_codes_agree_with_rtl_cosimulation(steps, code):
    assert search(steps * STEP, STEP).code == code


def test_positive_offset_lowers_code():
    assert search(10.2 * STEP, STEP).code == 21
    assert search(-10.2 * STEP, STEP).code == 42


def test_first_decision_clears_bit_five_on_positive_offset():
    assert search(5 * STEP, STEP).decisions[0] == 1
    assert search(-5 * STEP, STEP).decisions[0] == 0


# SATURATION
def test_saturates_at_code_zero():
    result = search(60e-3, STEP)
    assert result.code == 0
    assert result.residual == pytest.approx(60e-3 - 31.5 * STEP)


def test_saturates_at_code_63():
    result = search(-60e-3, STEP)
    assert result.code == 63
    assert result.residual == pytest.approx(-60e-3 + 31.5 * STEP)


# INPUT CHECKS
@pytest.mark.parametrize("step", [0.0, -STEP, math.nan, None, "1.6m"])
def test_bad_step_fails(step):
    with pytest.raises(ValueError):
        search(1e-3, step)


@pytest.mark.parametrize("offset", [math.nan, math.inf, None, "0.001"])
def test_bad_offset_fails(offset):
    with pytest.raises(ValueError):
        search(offset, STEP)


def test_wrong_number_of_bit_errors_fails():
    with pytest.raises(ValueError):
        search(1e-3, STEP, bit_errors=(0.0,) * 5)
    with pytest.raises(ValueError):
        differential_nonlinearity((0.0,) * 7)


def test_result_fields():
    result = search(0.0, STEP)
    assert isinstance(result, TrimResult)
    assert len(result.decisions) == 6

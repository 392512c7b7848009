"""Trim procedure tests"""

import math

import pytest

from wimtrimfilter.trim import (
    AIM_HZ, CODES, TrimError, check_table, choose_code, code_bits, reach_hz)

# Designed law with a = b = 28, normalised to code 8
LAW = tuple(math.sqrt((28 + code) / (43 - code) / (36 / 35)) for code in range(CODES))


def test_law_is_a_valid_table():
    assert check_table(LAW)[8] == pytest.approx(1.0)


def test_low_f0_rises_to_code_12():
    # code 11 gives 68.58 MHz and code 12 gives 70.56 MHz
    result = choose_code(63e6, LAW, 70e6)
    assert result.code == 12
    assert result.predicted_hz == pytest.approx(70.5627e6, rel=1e-5)
    assert result.residual_pct == pytest.approx(0.8039, abs=1e-3)


def test_high_f0_falls_to_code_3():
    # code 3 gives 69.44 MHz and code 4 gives 71.45 MHz
    result = choose_code(80e6, LAW, 70e6)
    assert result.code == 3
    assert result.residual_pct == pytest.approx(-0.7967, abs=1e-3)


def test_on_target_keeps_mid_code():
    result = choose_code(70e6, LAW, 70e6)
    assert result.code == 8
    assert result.residual_pct == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("code", range(CODES))
def test_every_code_is_reached(code):
    result = choose_code(AIM_HZ / LAW[code], LAW)
    assert result.code == code


@pytest.mark.parametrize("lower", [2, 7, 8, 13])
def test_tie_gives_lower_code_in_both_orders(lower):
    f0_hz = 2 * 70e6 / (LAW[lower] + LAW[lower + 1])
    rising = {code: LAW[code] for code in range(CODES)}
    falling = {code: LAW[code] for code in reversed(range(CODES))}
    assert choose_code(f0_hz, rising, 70e6).code == lower
    assert choose_code(f0_hz, falling, 70e6).code == lower
    assert choose_code(f0_hz, list(LAW), 70e6).code == lower


def test_near_tie_picks_the_nearer_code_either_side():
    f0_hz = 2 * 70e6 / (LAW[7] + LAW[8])
    assert choose_code(f0_hz * (1 + 1e-6), LAW, 70e6).code == 7
    assert choose_code(f0_hz * (1 - 1e-6), LAW, 70e6).code == 8


@pytest.mark.parametrize("measurement", [
    None, float("nan"), float("inf"), -70e6, 0.0, "70e6", "70 MHz", True, [70e6], 1j])
def test_garbled_measurement_raises(measurement):
    with pytest.raises(TrimError):
        choose_code(measurement, LAW)


def test_reach_matches_half_end_steps():
    low, high = reach_hz(LAW)
    assert low == pytest.approx(AIM_HZ / (LAW[15] * math.sqrt(LAW[15] / LAW[14])))
    assert high == pytest.approx(AIM_HZ / LAW[0] * math.sqrt(LAW[1] / LAW[0]))


def test_aim_sits_above_70_mhz_and_residual_is_from_70_mhz():
    # the mid code lands exactly on the aim, 1.71 % above 70 MHz
    result = choose_code(AIM_HZ, LAW)
    assert AIM_HZ == pytest.approx(71.2e6)
    assert result.code == 8
    assert result.residual_pct == pytest.approx(1.7143, abs=1e-3)


def test_aim_moves_the_code_up_by_its_ratio():
    # 69.5 MHz at the mid code: code 9 gives 71.49 MHz, nearest the aim, and
    # code 8 is nearest 70 MHz
    assert choose_code(69.5e6, LAW).code == 9
    assert choose_code(69.5e6, LAW, 70e6).code == 8


@pytest.mark.parametrize("aim", [None, 0.0, -71.5e6, float("nan"), "71.5e6", True])
def test_garbled_aim_raises(aim):
    with pytest.raises(TrimError, match="trim aim"):
        choose_code(70e6, LAW, aim)


@pytest.mark.parametrize("measurement", [35e6, 50e6, 100e6, 140e6])
def test_out_of_reach_raises(measurement):
    with pytest.raises(TrimError, match="outside the trim reach"):
        choose_code(measurement, LAW)


@pytest.mark.parametrize("table", [
    LAW[:15],
    LAW + (1.3,),
    tuple(reversed(LAW)),
    tuple(ratio * 1.01 for ratio in LAW),
    LAW[:3] + (float("nan"),) + LAW[4:],
    LAW[:3] + ("0.8",) + LAW[4:],
    LAW[:9] + (LAW[8],) + LAW[10:],
    {code: LAW[code] for code in range(1, CODES)},
    "LAW",
    None,
])
def test_bad_table_raises(table):
    with pytest.raises(TrimError):
        choose_code(70e6, table)


def test_code_bits_put_trim0_first():
    assert code_bits(8) == (0, 0, 0, 1)
    assert code_bits(1) == (1, 0, 0, 0)
    assert code_bits(6) == (0, 1, 1, 0)


@pytest.mark.parametrize("code", [-1, 16, 2.0, "3", None, True])
def test_bad_code_raises(code):
    with pytest.raises(TrimError):
        code_bits(code)

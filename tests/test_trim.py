import math

import pytest

from bioamp.trim import TrimError, parse_reading, trim


def linear_part(i7, step=0.05, mid_code=7):
    """Readings of a part whose current moves by exactly one step a code."""
    calls = []

    def read_current(code):
        calls.append(code)
        return f"{i7 + (code - mid_code) * step:.6f}"

    return read_current, calls


def scripted(*readings):
    calls = []
    remaining = list(readings)

    def read_current(code):
        calls.append(code)
        return remaining.pop(0)

    return read_current, calls


# known codes

def test_known_code():
    read_current, calls = linear_part(2.40)
    result = trim(read_current)
    assert result.code == 9
    assert result.i7_ua == pytest.approx(2.40)
    assert result.confirm_ua == pytest.approx(2.50)
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)
    assert calls == [7, 9]


@pytest.mark.parametrize("i7, code", [(2.38, 9), (2.62, 5), (2.31, 11), (2.69, 3), (2.50, 7)])
def test_currents_below_and_above_target(i7, code):
    read_current, _ = linear_part(i7)
    assert trim(read_current).code == code


def test_residual_keeps_its_sign():
    read_current, _ = scripted("2.38", "2.48")
    assert trim(read_current).error_pct == pytest.approx(-0.8)
    read_current, _ = scripted("2.62", "2.52")
    assert trim(read_current).error_pct == pytest.approx(0.8)


def test_numbers_as_readings():
    read_current, _ = scripted(2.40, 2.50)
    assert trim(read_current).code == 9


# rounding and the ends of the range

@pytest.mark.parametrize("i7, code", [(2.475, 8), (2.525, 7), (2.425, 9), (2.575, 6)])
def test_half_step_rounds_up(i7, code):
    read_current, _ = linear_part(i7)
    assert trim(read_current).code == code


@pytest.mark.parametrize("i7, code", [(2.85, 0), (2.875, 0), (2.10, 15), (2.125, 15)])
def test_ends_of_range_accepted(i7, code):
    read_current, _ = linear_part(i7)
    assert trim(read_current).code == code


@pytest.mark.parametrize("i7", [2.90, 2.876, 2.05, 2.075])
def test_one_step_beyond_the_range_raises(i7):
    read_current, calls = linear_part(i7)
    with pytest.raises(TrimError, match="outside 0 to 15"):
        trim(read_current)
    assert calls == [7]


# bad readings

BAD = [None, "", "   ", "abc", "2.4.1", "2.4uA", "1_2", "nan", "inf", "-inf", math.nan, math.inf,
       "-2.4", -2.4, "0", 0, 0.0, "2.4e-6", 2.4e-6, "2400", 2400.0, True, [2.4]]


@pytest.mark.parametrize("reading", BAD)
def test_bad_reading_raises(reading):
    with pytest.raises(TrimError):
        parse_reading(reading)


@pytest.mark.parametrize("reading", BAD)
def test_bad_mid_code_reading_stops_the_trim(reading):
    read_current, calls = scripted(reading, "2.50")
    with pytest.raises(TrimError):
        trim(read_current)
    assert calls == [7]


@pytest.mark.parametrize("reading", BAD)
def test_bad_confirming_reading_stops_the_trim(reading):
    read_current, calls = scripted("2.40", reading)
    with pytest.raises(TrimError):
        trim(read_current)
    assert calls == [7, 9]


@pytest.mark.parametrize("text, value", [("2.4", 2.4), (" 2.5e+00\n", 2.5), ("1", 1.0), ("5.0", 5.0), (".25e1", 2.5)])
def test_good_reading(text, value):
    assert parse_reading(text) == value


@pytest.mark.parametrize("confirm", ["2.56", "2.44", "2.40", "2.70"])
def test_confirming_reading_off_by_more_than_a_step_raises(confirm):
    read_current, _ = scripted("2.40", confirm)
    with pytest.raises(TrimError, match="more than one step"):
        trim(read_current)


@pytest.mark.parametrize("confirm", ["2.549", "2.451", "2.55", "2.45"])
def test_confirming_reading_within_a_step_passes(confirm):
    read_current, _ = scripted("2.40", confirm)
    assert trim(read_current).confirm_ua == float(confirm)

"""The transistor tester's own parsing (no simulation)."""

import pytest

from trim.spice import SimulationError, code_params, parse_value


def test_code_bits_known_answers():
    assert code_params(32, 8) == {"l0": 0, "l1": 0, "l2": 0, "l3": 0, "l4": 0, "l5": 1, "s0": 0, "s1": 0, "s2": 0, "s3": 1}
    bits = code_params(1, 14)
    assert bits["l0"] == 1 and bits["l5"] == 0 and (bits["s3"], bits["s2"], bits["s1"], bits["s0"]) == (1, 1, 1, 0)


@pytest.mark.parametrize("level, slope", [(64, 8), (-1, 8), (32, 16), (32, 2.5)])
def test_code_out_of_range(level, slope):
    with pytest.raises(ValueError):
        code_params(level, slope)


def test_parse_value_takes_the_last_number():
    assert parse_value(["v(vref) = 5.990000e-01", "v(vref) = 6.010000e-01"], "v(vref)") == pytest.approx(0.601)


@pytest.mark.parametrize("lines", [[], ["v(vref) = nan"], ["v(vref) = abc"], ["vchop = 0.6"]])
def test_parse_value_refuses_garbled(lines):
    with pytest.raises(SimulationError):
        parse_value(lines, "v(vref)")

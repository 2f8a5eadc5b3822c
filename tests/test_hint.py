# Hint writer tests

import sys

import pytest

# hint.py puts benches/ first on the path, where trim.py would hide the trim package
saved = list(sys.path)
import hint  # noqa: E402
sys.path[:] = saved

TABLE = [{"name": "low", "vdd": 3.0}, {"name": "high", "vdd": 3.6}]


def solved(offset):
    nodes = {}
    for corner in TABLE:
        for phase in (0, 1):
            nodes[(corner["name"], phase, 8)] = {"vref": 0.6, "xdut.xcore.d": 0.7}
            nodes[(corner["name"], phase, 0)] = {"vref": 0.6 + offset, "xdut.xcore.d": 0.7 + 0.0005}
    return nodes


def test_mid_block_picks_by_supply_then_phase():
    block = hint.by_supply(TABLE, solved(0.04), 8)
    assert block[0] == ".if (vdd < 3.3)"
    assert block[1] == ".if (ph < 0.5)"
    assert ".else" in block and block[-1] == ".endif"
    assert sum(line.startswith(".nodeset") for line in block) == 4


def test_end_code_keeps_only_the_nodes_that_moved():
    block = hint.by_supply(TABLE, solved(0.04), 0, mid=8)
    text = "\n".join(block)
    assert "v(vref)=0.6400" in text
    assert "xcore.d" not in text  # 0.5 mV from the mid code's: left to the mid hint


@pytest.mark.parametrize("offset", [0.0011, -0.0011])
def test_end_code_threshold_either_way(offset):
    text = "\n".join(hint.by_supply(TABLE, solved(offset), 0, mid=8))
    assert "v(vref)=" in text


def test_slope_bits_known_answers():
    assert hint.slope_bits(0) == {"s0": 0, "s1": 0, "s2": 0, "s3": 0}
    assert hint.slope_bits(15) == {"s0": 1, "s1": 1, "s2": 1, "s3": 1}
    assert hint.slope_bits(8) == {"s0": 0, "s1": 0, "s2": 0, "s3": 1}


def test_a_missing_solution_fails():
    nodes = solved(0.04)
    del nodes[("high", 1, 0)]
    with pytest.raises(KeyError):
        hint.by_supply(TABLE, nodes, 0, mid=8)

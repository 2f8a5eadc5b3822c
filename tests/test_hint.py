# Hint writer tests

import sys

import pytest

# hint.py puts benches/ first on the path, where trim.py would hide the trim package
saved = list(sys.path)
import hint  # noqa: E402
sys.path[:] = saved

TABLE = [{"name": "cold", "vdd": 3.0, "temp": -40, "res": "wcs", "ends": True},
         {"name": "cold_20c", "vdd": 3.0, "temp": 20, "res": "wcs"},
         {"name": "best", "vdd": 3.0, "temp": 105, "res": "bcs"},
         {"name": "hot", "vdd": 3.6, "temp": 105, "res": "bcs"}]
RSH = {"cold": 286.0, "cold_20c": 286.0, "best": 234.0, "hot": 234.0}

LIBRARY = """* resistor corners
.LIB res_typ
  .param rsh_rppd  = 260.0
.ENDL res_typ
.LIB res_wcs
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
.ENDL res_wcs
"""


def solved(offset):
    nodes = {}
    for point in TABLE:
        for phase in (0, 1):
            base = {"vref": 0.6, "xdut.xcore.d": 0.7 + 0.01 * phase, "xdut.xcore.p2": 3.0 * phase}
            nodes[(point["name"], phase, 8)] = base
            for slope in (0, 15):
                nodes[(point["name"], phase, slope)] = dict(base, vref=0.6 + offset, **{"xdut.xcore.d": base["xdut.xcore.d"] + 0.0005})
    return nodes


def test_chain_takes_the_nearest_value():
    block = hint.chain("htemp", [60, -40, 20], lambda value: [f"point {value}"])
    assert block == [".if (htemp < -10)", "point -40", ".elseif (htemp < 40)", "point 20",
                     ".else", "point 60", ".endif"]


def test_chain_of_one_value_has_no_if():
    assert hint.chain("vdd", [3.3], lambda value: ["only"]) == ["only"]


def test_hint_chain_goes_by_supply_then_resistor_then_temperature():
    lines = hint.hint_chain(TABLE, solved(0.04), RSH)
    assert lines[0] == ".if (vdd < 3.3)"
    assert lines[1] == ".if (rsh_rppd < 260)"
    # the only point at 3.0 V with bcs resistors is best, numbered after none, cold, cold_20c
    assert lines[2] == ".csparam hintpoint=4"
    cold = lines.index(".if (htemp < -10)")
    assert lines[cold + 1] == ".csparam hintpoint=2"
    # the end codes at cold alone
    assert lines.count(".if (ph < 0.5)") == 3 + (len(TABLE) - 1)
    assert lines.count(".if (8*s3 + 4*s2 + 2*s1 + s0 < 0.5)") == 1


def test_end_code_keeps_only_the_nodes_that_moved():
    block = hint.point_block(TABLE[0], 2, solved(0.04))
    end = block.index(".if (8*s3 + 4*s2 + 2*s1 + s0 < 0.5)")
    text = "\n".join(block[end:])
    assert "v(vref)=0.6400" in text
    assert "xcore.d" not in text  # 0.5 mV from the mid code's: left to the mid hint


@pytest.mark.parametrize("offset", [0.0011, -0.0011])
def test_end_code_threshold_either_way(offset):
    block = hint.point_block(TABLE[0], 2, solved(offset))
    end = block.index(".if (8*s3 + 4*s2 + 2*s1 + s0 < 0.5)")
    assert "v(vref)=" in "\n".join(block[end:])


def test_a_missing_solution_fails():
    nodes = solved(0.04)
    del nodes[("cold", 1, 0)]
    with pytest.raises(KeyError):
        hint.hint_chain(TABLE, nodes, RSH)


def test_mean_start_averages_the_analog_nodes_only():
    nodes = {"vref": 0.6, "vdd": 3.3, "clk": 0.0, "en": 3.3, "xdut.xcore.a": 0.7,
             "xdut.xcore.p1m": 3.3, "xdut.xcore.xclk.n1": 0.0, "xdut.xcore.xq.q1": 0.7,
             "xdut.xcore.xamp.x": 2.1}
    names, lines = hint.mean_start(nodes)
    assert names == ["vref", "xdut.xcore.a", "xdut.xcore.xamp.x"]
    assert ".param m0=0 m1=0 m2=0" in lines
    assert ".ic v(vref)={m0} v(xdut.xcore.a)={m1} v(xdut.xcore.xamp.x)={m2}" in lines


def test_sheet_resistance_known_answer(tmp_path):
    library = tmp_path / "cornerRES.lib"
    library.write_text(LIBRARY)
    assert hint.sheet_resistance("wcs", library) == 286.0
    assert hint.sheet_resistance("typ", library) == 260.0
    with pytest.raises(ValueError):
        hint.sheet_resistance("bcs", library)


def test_points_cover_the_trim_temperatures_and_crossings():
    table = hint.points()
    names = [point["name"] for point in table]
    assert {"tt", "tt_20c", "tt_60c", "slow_cold_20c", "fast_hot_60c", "ss_3v6_m40c"} <= set(names)
    assert len(names) == len(set(names))
    assert sorted(point["name"] for point in table if point.get("ends")) == ["fast_hot", "slow_cold", "tt"]


def test_points_that_share_a_key_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 3.3\ntemp = 20\n')
    crossings = tmp_path / "crossings.toml"
    crossings.write_text('[[corner]]\nname = "b"\nprocess = "ff"\nvdd = 3.3\ntemp = 20\n')
    with pytest.raises(ValueError):
        hint.points(limits, crossings)


def test_slope_bits_known_answers():
    assert hint.slope_bits(0) == {"s0": 0, "s1": 0, "s2": 0, "s3": 0}
    assert hint.slope_bits(15) == {"s0": 1, "s1": 1, "s2": 1, "s3": 1}
    assert hint.slope_bits(8) == {"s0": 0, "s1": 0, "s2": 0, "s3": 1}


def test_word_list_lines_are_whole():
    lines = hint.word_list("names", [f"node{k}" for k in range(40)])
    assert lines[0].startswith("set names = ( node0 ")
    assert all(line.endswith(" )") and len(line) <= 100 for line in lines)
    assert all(line.startswith("set names = ( $names ") for line in lines[1:])
    words = [word for line in lines for word in line.split("(", 1)[1].rstrip(" )").split() if word != "$names"]
    assert words == [f"node{k}" for k in range(40)]


def test_no_nodes_give_no_card():
    assert hint.cards([]) == []
    assert hint.cards(["v(a)=1.0000"]) == [".nodeset v(a)=1.0000", ".ic v(a)=1.0000"]


def test_newton_flag_follows_the_points_named():
    lines = hint.hint_chain(TABLE, solved(0.04), RSH, no_newton=["best"])
    best = lines.index(".csparam hintpoint=4")
    assert lines[best + 1] == ".csparam newton=0"
    assert lines.count(".csparam newton=0") == 1
    assert lines.count(".csparam newton=1") == len(TABLE) - 1

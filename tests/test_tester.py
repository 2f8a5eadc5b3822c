"""Trim tester tests."""

import math

import pytest

from tester import SimulationError, code_params, parse_value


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


# ------------------------------------------------------------------ dc sweeps and rawfiles

from tester import read_raw, temperature_plan  # noqa: E402

RAW = """Title: t
Date: x
Plotname: DC transfer characteristic
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttemp-sweep\ttemp-sweep
\t1\tv(vref)\tvoltage
\t2\tv(xdut.d)\tvoltage
Values:
 0\t2.700000000000000e+01
\t5.990000000000000e-01
\t7.000000000000000e-01
 1\t2.800000000000000e+01
\t5.980000000000000e-01
\t7.100000000000000e-01
"""


def test_read_raw_known_answer(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    names, rows = read_raw(path)
    assert names == ["temp-sweep", "v(vref)", "v(xdut.d)"]
    assert rows == [[27.0, 0.599, 0.7], [28.0, 0.598, 0.71]]


@pytest.mark.parametrize("text", [
    RAW.replace("No. Points: 2", "No. Points: 3"),          # fewer values than it says
    RAW.replace("5.980000000000000e-01", "nan"),            # not a number
    RAW.replace("Values:", "Valuez:"),                      # garbled
    "",                                                      # empty
])
def test_read_raw_refuses_garbled(tmp_path, text):
    path = tmp_path / "b.raw"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_raw(path)


def test_read_raw_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")


def test_temperature_plan_walks_out_from_the_corner():
    grid = [float(t) for t in range(-40, 106, 5)]
    # 5 K steps where every temperature is on that grid from home, else 1 K
    assert temperature_plan(-40.0, grid + [20.0, 60.0]) == [(-40.0, 105.0, 5.0)]
    assert temperature_plan(105.0, grid) == [(105.0, -40.0, -5.0)]
    assert temperature_plan(27.0, grid + [20.0, 60.0]) == [(27.0, -40.0, -1.0), (27.0, 105.0, 1.0)]
    # unequal temperatures in both orders give the same plan
    assert temperature_plan(27.0, [60.0, 20.0]) == temperature_plan(27.0, [20.0, 60.0]) == [(27.0, 20.0, -1.0), (27.0, 60.0, 1.0)]
    assert temperature_plan(-40.0, [60.0, 20.0]) == [(-40.0, 60.0, 5.0)]
    assert temperature_plan(27.0, [27.0]) == [(27.0, 27.0, 5.0)]


def test_code_nodes_put_each_bit_and_its_inverse_at_the_rails():
    from tester import code_nodes
    nodes = code_nodes(40, 7, 3.0)  # level 101000, slope 0111
    assert [nodes[f"lvl{b}"] for b in range(6)] == [0, 0, 0, 3.0, 0, 3.0]
    assert [nodes[f"slp{b}"] for b in range(4)] == [3.0, 3.0, 3.0, 0]
    assert nodes["xdut.xcore.xdac.lvl3b"] == 0 and nodes["xdut.xcore.xdac.lvl2b"] == 3.0
    assert nodes["xdut.xcore.xslp.slp3b"] == 3.0 and nodes["xdut.xcore.xslp.slp0b"] == 0
    # the other way round
    nodes = code_nodes(23, 8, 3.0)  # level 010111, slope 1000
    assert [nodes[f"lvl{b}"] for b in range(6)] == [3.0, 3.0, 3.0, 0, 3.0, 0]
    assert nodes["xdut.xcore.xslp.slp3b"] == 0 and nodes["slp3"] == 3.0
    with pytest.raises(ValueError):
        code_nodes(64, 0, 3.0)


def test_sweeps_start_at_the_trim_temperature_nearest_the_corner():
    from tester import start_temp
    assert start_temp(27.0, (20.0, 60.0)) == 20.0
    assert start_temp(-40.0, (20.0, 60.0)) == 20.0
    assert start_temp(105.0, (20.0, 60.0)) == 60.0
    # unequal temperatures in both orders
    assert start_temp(105.0, (60.0, 20.0)) == 60.0
    assert start_temp(-40.0, (60.0, 20.0)) == 20.0
    # a tie goes to the colder
    assert start_temp(40.0, (60.0, 20.0)) == 20.0
    with pytest.raises(ValueError):
        start_temp(27.0, ())


@pytest.mark.parametrize("temps", [[20.5], [27.25], [-38.7]])
def test_temperature_plan_refuses_a_temperature_off_the_grid(temps):
    with pytest.raises(ValueError):
        temperature_plan(27.0, temps)


# ------------------------------------------------------------------ the filter's lag

from tester import filter_settled  # noqa: E402


def _window_means(v_source, v_start, r_th, r_f, c, t0, t1):
    """Exact window means of vref and tap for a step of the source through r_th + r_f into c."""
    tau = (r_th + r_f) * c
    gap = v_source - v_start
    decay = tau * (math.exp(-t0 / tau) - math.exp(-t1 / tau)) / (t1 - t0)  # mean of e^(-t/tau)
    vref = v_source - gap * decay
    tap = vref + r_f / (r_th + r_f) * gap * decay  # tap - vref = R_f C dvref/dt
    return vref, tap


@pytest.mark.parametrize("v_source, v_start", [(0.6006, 0.5994), (0.5994, 0.6006)])  # both signs
def test_filter_settled_recovers_the_source_level(v_source, v_start):
    r_th, r_f, c = 167e3, 741e3, 9.5e-12
    vref, tap = _window_means(v_source, v_start, r_th, r_f, c, 12e-6, 17e-6)
    assert abs(vref - v_source) > 0.1e-3  # the window alone is far from settled
    assert filter_settled(vref, tap, r_th, r_f) == pytest.approx(v_source, abs=1e-9)
    # leaving out R_th (a factor of 1.225 on the correction) misses by > 20 uV
    assert abs(filter_settled(vref, tap, 0.0, r_f) - v_source) > 20e-6


@pytest.mark.parametrize("args", [(0.6, float("nan"), 1e5, 7e5), (0.6, 0.6, 1e5, 0.0), (0.6, None, 1e5, 7e5),
                                  (0.6, 0.6, -1.0, 7e5), ("0.6", 0.6, 1e5, 7e5)])
def test_filter_settled_refuses_garbled(args):
    with pytest.raises(ValueError):
        filter_settled(*args)


import pathlib  # noqa: E402

import tester  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

def test_array_hbts_names_every_device_of_the_array():
    text = (ROOT / "circuits" / "hbt_array.sp").read_text()
    names = tester.array_hbts(text)
    assert len(names) == 25
    assert names[0] == "q.xdut.xcore.xq.xq1.qnpn13g2"
    assert "q.xdut.xcore.xq.xd16.qnpn13g2" in names


def test_array_hbts_reads_an_extraction():
    text = ".subckt other a\nX9 a a 0 0 npn13g2\n.ends\n.subckt hbt_array qa qb vss\nX0 qb qb vss vss npn13g2 nx=1\n" \
           "* Xc vss vss vss vss npn13g2\nXq1 qa qa vss vss npn13g2 nx=1\nR1 qa qb 1k\n.ends hbt_array\n"
    assert tester.array_hbts(text) == ["q.xdut.xcore.xq.x0.qnpn13g2", "q.xdut.xcore.xq.xq1.qnpn13g2"]


@pytest.mark.parametrize("text", ["", ".subckt hbt_array qa qb vss\nR1 qa qb 1k\n.ends\n",
                                  ".subckt hbt_array qa qb vss\nX0 qb qb vss vss npn13g2\n"])
def test_array_hbts_refuses_a_netlist_without_the_array(text):
    with pytest.raises(tester.SimulationError):
        tester.array_hbts(text)


# ------------------------------------------------------------------ the chopped record's start

from tester import CLOCKED, mean_start  # noqa: E402


@pytest.mark.parametrize("node", ["clk", "xdut.xcore.p1", "xdut.xcore.p1b", "xdut.xcore.p1m", "xdut.xcore.p1mb",
                                  "xdut.xcore.p2", "xdut.xcore.p2mb", "xdut.xcore.xclk.n1", "xdut.xcore.xclk.da3"])
def test_clocked_names_the_clock_generator(node):
    assert CLOCKED.match(node)


@pytest.mark.parametrize("node", ["clks", "vref", "xdut.xcore.pbias", "xdut.xcore.pcas", "xdut.xcore.p3",
                                  "xdut.xcore.xamp.p1", "xdut.xcore.xclk", "xdut.xcore.p1x", "xdut.xcore.xclkx.n1"])
def test_clocked_leaves_the_analog_nodes(node):
    assert not CLOCKED.match(node)


PHASE0 = {"vref": 0.5950, "xdut.xcore.tap": 0.5800, "xdut.xcore.xamp.ra": 0.7700,
          "clk": 0.0, "xdut.xcore.p1": 3.0, "xdut.xcore.p2": 0.0, "xdut.xcore.xclk.n1": 3.0}
PHASE1 = {"vref": 0.6030, "xdut.xcore.tap": 0.6240, "xdut.xcore.xamp.ra": 0.7760,
          "clk": 3.0, "xdut.xcore.p1": 0.0, "xdut.xcore.p2": 3.0, "xdut.xcore.xclk.n1": 0.0}


def test_mean_start_averages_the_analog_nodes_only():
    start = mean_start(PHASE0, PHASE1)
    assert start == pytest.approx({"vref": 0.5990, "xdut.xcore.tap": 0.6020, "xdut.xcore.xamp.ra": 0.7730,
                                   "clk": 0.0, "xdut.xcore.p1": 3.0, "xdut.xcore.p2": 0.0,
                                   "xdut.xcore.xclk.n1": 3.0}, abs=1e-12)
    # the clock generator follows the first argument, the analog nodes do not care
    swapped = mean_start(PHASE1, PHASE0)
    assert swapped["clk"] == 3.0 and swapped["xdut.xcore.p1"] == 0.0
    assert swapped["xdut.xcore.tap"] == pytest.approx(start["xdut.xcore.tap"], abs=1e-12)


@pytest.mark.parametrize("phase0, phase1", [
    ({k: v for k, v in PHASE0.items() if k != "xdut.xcore.tap"}, PHASE1),   # a node missing
    (PHASE0, dict(PHASE1, extra=0.1)),                                     # a node too many
    (PHASE0, dict(PHASE1, vref=float("nan"))),                             # not a number
    (dict(PHASE0, clk=float("inf")), PHASE1),                              # not finite, clocked
    (PHASE0, dict(PHASE1, vref="0.6")),                                    # not a float
])
def test_mean_start_refuses_garbled(phase0, phase1):
    with pytest.raises(ValueError):
        mean_start(phase0, phase1)


# ------------------------------------------------------------------ hint names

from tester import hint_name  # noqa: E402


def test_hint_name_known_answer():
    lines = ['ngspice 4513 -> echo "hint = $hintnames[$&hintpoint]"', "hint = fast_hot_60c"]
    assert hint_name(lines) == "fast_hot_60c"


@pytest.mark.parametrize("lines", [[], ["ngspice 12 -> echo"], ["hint = "], ["hint = $hintnames[2]"]])
def test_hint_name_refuses_garbled(lines):
    with pytest.raises(SimulationError):
        hint_name(lines)

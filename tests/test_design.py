"""Resistor geometry tests."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
import design as d  # noqa: E402


def test_unit_by_hand():
    # 260 Ohm/sq * 10 um / (1 um + 0.012 um) + 2 * 35 Ohm = 2569.17 + 70 = 2639.17 Ohm
    assert d.rppd(1.0, 10.0) == pytest.approx(2639.17, abs=0.01)
    # w = 2 um halves both parts: 260*10/2.012 + 35 = 1327.24
    assert d.rppd(2.0, 10.0) == pytest.approx(1327.24, abs=0.01)


def test_temperature_against_ngspice():
    # figures typed from an ngspice run of the kit's rppd, w = 1 um, l = 100 um, tt
    assert d.rppd(1.0, 100.0, 27.0) == pytest.approx(25761.7, rel=2e-5)
    assert d.rppd(1.0, 100.0, 105.0) == pytest.approx(26159.7, rel=2e-5)
    assert d.rppd(1.0, 100.0, -40.0) == pytest.approx(25519.7, rel=2e-5)
    # a short piece is ends-heavy: its TC is well below the body's
    tc_short = d.rppd(1.0, 1.0, 28.0) / d.rppd(1.0, 1.0, 27.0) - 1
    tc_long = d.rppd(1.0, 100.0, 28.0) / d.rppd(1.0, 100.0, 27.0) - 1
    assert tc_short < 0 < tc_long


def test_corner_sheet_resistance_scales_body_only():
    r_lo = d.rppd(1.0, 5.4, rsh=234.0)
    r_hi = d.rppd(1.0, 5.4, rsh=286.0)
    # ends (70 Ohm) do not move with the corner
    assert (r_hi - 70.0) / (r_lo - 70.0) == pytest.approx(286.0 / 234.0)


def test_r1_monotone_decreasing_and_string_constant():
    for t in (-40.0, 27.0, 105.0):
        r1 = [d.r1(s, t) for s in range(16)]
        assert all(a > b for a, b in zip(r1, r1[1:]))
        total = d.r_string(t)
        for s in range(16):
            assert d.r1(s, t) + d.r_d_tap(s, t) == pytest.approx(total)
    # known answers at 27 C: mid code and the ends of the code range
    # R1(8) = R_bot + 7 steps of R_u/3: 18259.7 + 7 * 1457.35 / 3 = 21660.2
    assert d.r1(8) == pytest.approx(21660.2, abs=0.5)
    # R(d -> t8) = R_u + 5 * R_u*3/8 + 3 * R_u/3 = 1457.35 * 3.875 = 5647.2
    assert d.r_d_tap(8) == pytest.approx(1457.35 * (1 + 5 * 3 / 8 + 3 / 3), abs=0.5)
    assert d.r1(0) - d.r1(1) == pytest.approx(d.r_unit() * 3 / 8)
    assert d.r1(8) - d.r1(9) == pytest.approx(d.r_unit() / 3)
    assert d.r1(14) - d.r1(15) == pytest.approx(d.r_unit() / 3)


def test_slope_ratio_near_zero_tc_point():
    # zero first-order slope needs R2/R1_eff ~ 6.2-6.4 (benches/vbe.sp, PTAT current)
    x = d.r_d_tap(8) / d.r2()
    assert 6.1 < d.r2() / d.r1(8) * (1 + x) < 6.4


def test_level_taps():
    assert d.r_step() == pytest.approx(d.r_unit() * 6 / 70)
    for lv in range(63):
        assert d.r_tap(lv + 1) - d.r_tap(lv) == pytest.approx(d.r_step())
    # tap ratio V(tap, 32)/V(out), as benches/slope_tree.sp measured it (0.97383 at tt)
    assert d.r_tap(32) / d.r_out_total() == pytest.approx(0.97383, abs=2e-5)
    # vref = V_BG * R_tap/(2 R2) with V_BG ~ 1.044 V: 0.600 V at mid code
    assert d.r_tap(d.LEVEL_MID) / (2 * d.r2()) == pytest.approx(0.5745, abs=5e-4)
    # 0.5 mV a step at I_out = 4 uA
    assert d.r_step() * 4e-6 == pytest.approx(0.5e-3, rel=0.01)


def test_ratios_hold_over_temperature_when_made_of_units():
    # a shunted sub-string's step is an exact ratio of identical units
    for t in (-40.0, 105.0):
        assert d.r_step(t) / d.r_unit(t) == pytest.approx(6 / 70)


@pytest.mark.parametrize("bad", [-1, 16, 2.5, "8", None])
def test_bad_slope_code_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        d.r1(bad)


@pytest.mark.parametrize("bad", [-1, 64, 31.5])
def test_bad_level_code_fails(bad):
    with pytest.raises((ValueError, TypeError)):
        d.r_tap(bad)


def test_bad_geometry_fails():
    with pytest.raises(ValueError):
        d.rppd(0.0, 5.0)
    with pytest.raises(ValueError):
        d.rppd(1.0, -5.0)


def _rppd_lengths(name):
    text = open(os.path.join(ROOT, "circuits", name)).read()
    found = re.findall(r"^x\S+ .* rppd w=(\S+)u l=(\S+)u", text, re.M)
    assert found, "no rppd in " + name
    widths = {float(w) for w, _ in found}
    lengths = {}
    for _, ln in found:
        lengths[float(ln)] = lengths.get(float(ln), 0) + 1
    return widths, lengths


def test_geometry_is_the_circuits():
    widths, lengths = _rppd_lengths("core_res.sp")
    assert widths == {d.W_UM}
    n_units = d.N_TOP_UNITS + sum(a + b for a, b in d.SECTIONS)
    assert lengths == {d.L_UNIT_UM: n_units, d.L_BODY_UM: 2 * d.N_R2_BODIES, d.L_BOT_UM: 1}
    widths, lengths = _rppd_lengths("level_dac.sp")
    assert widths == {d.W_UM}
    assert lengths == {d.L_UNIT_UM: d.N_LEVEL_STRING + d.N_LEVEL_SHUNT,
                       d.L_BODY_UM: d.N_BASE_BODIES, d.L_BASE_X_UM: 1}


def _ring_resistance(level):
    """Resistance from tap `level` to vss by nodal analysis of R_base, the 64-unit string and
    its 6-unit shunt (nodes b0..b64 and the shunt's inner nodes), with 1 A injected."""
    ru, unit_count, shunt_count = d.r_unit(), d.N_LEVEL_STRING, d.N_LEVEL_SHUNT
    nodes = unit_count + 1 + (shunt_count - 1)
    g = [[0.0] * nodes for _ in range(nodes)]

    def resistor(a, b, r):
        for x, y in ((a, b), (b, a)):
            if x is not None:
                g[x][x] += 1 / r
                if y is not None:
                    g[x][y] -= 1 / r

    resistor(0, None, d.r_base())
    for k in range(unit_count):
        resistor(k, k + 1, ru)
    chain = [unit_count] + list(range(unit_count + 1, nodes)) + [0]
    for a, b in zip(chain, chain[1:]):
        resistor(a, b, ru)
    current = [0.0] * nodes
    current[level] = 1.0
    import numpy
    return float(numpy.linalg.solve(numpy.array(g), numpy.array(current))[level])


@pytest.mark.parametrize("level", [0, 1, 32, 63])
def test_thevenin_against_a_dc_solve(level):
    assert d.r_thevenin(level) - 18e3 == pytest.approx(_ring_resistance(level), rel=1e-9)


def test_filter_resistor_and_thevenin_by_hand():
    # out_filter: 3 bodies of 961.3 um: 3 * (260 * 961.3 / 1.012 + 2 * 35) = 741132.9 Ohm
    assert d.r_f() == pytest.approx(741132.9, abs=0.5)
    # tap 32: R_base + R_u 32 x 38 / 70 = 25.3 kOhm above R_base, and the tree's 18 kOhm
    assert d.r_thevenin(32) - d.r_base() - 18e3 == pytest.approx(25316.3, abs=0.5)
    # the step's formula R_u L 6/70 (4.0 kOhm at 32) would be a factor of 6 low
    assert d.r_thevenin(32) - d.r_base() - 18e3 > 5 * 32 * d.r_step()
    # the share that chop and the tester use: R_th / R_f = 0.254 at mid code
    assert d.r_thevenin(32) / d.r_f() == pytest.approx(0.2538, abs=0.0005)

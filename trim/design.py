"""Resistor geometry of the core and level DAC (DR8)."""

RSH = 260.0            # Ohm/sq, typical (234 bcs, 286 wcs)
DW_UM = 0.012          # width added to the drawn width: 0.006 in the subckt + xw 0.006
R_END_OHM_UM = 35.0    # each end, Ohm*um / w
TC1 = 170e-6           # body, 1/K
TC2 = 0.4e-6           # body, 1/K^2
TC1_END = -950e-6      # ends, 1/K
T_REF_C = 27.0

# ---- geometry: the same numbers as in circuits/core_res.sp and circuits/level_dac.sp ----
W_UM = 1.0             # one width for every resistor of core and level DAC
L_UNIT_UM = 5.4        # the unit: R1 tap sections, R_top, level DAC string and its shunt
L_BODY_UM = 125.7      # long body: R2a, R2b (4 each), R_base (4)
L_BOT_UM = 70.8        # R_bot: one body, t15 -> qb
L_BASE_X_UM = 59.25    # R_base's fifth body (sets the level at mid code)
N_R2_BODIES = 4
N_BASE_BODIES = 4
N_TOP_UNITS = 1        # d -> t0
# R1 tap sections, from t0 down: (units in the tapped string, units in its shunt)
SECTIONS = ((5, 3), (10, 5))   # t0..t5 (steps R_u*3/8), t5..t15 (steps R_u/3)
N_LEVEL_STRING = 64    # level DAC: 64 units, taps b0..b63, top b64 = out
N_LEVEL_SHUNT = 6      # shunt across the 64-unit string

L_RF_UM = 961.3        # out_filter: R_f, three bodies of this length (circuits/out_filter.sp)
N_RF_BODIES = 3
R_TREE_OHM = 18e3      # level DAC tree: six pass gates of ~3 kOhm in series (circuits/level_dac.sp)

SLOPE_MID = 8
LEVEL_MID = 32
N_SLOPE = 16
N_LEVEL = 64
MIRROR_OUT_RATIO = 0.5  # I_out / I_A: the mirror's A, B and output branches are 2 : 2 : 1 units


def rppd(w_um, l_um, temp_c=27.0, rsh=RSH):
    """Resistance (Ohm) of one straight rppd of drawn width w_um and length l_um.

    As the kit's card builds it (resistors_mod.lib, subckt rppd, r3_cmc model res_rppd):
        body = rsh * l / (w + 0.012) * (1 + TC1*dT + TC2*dT^2)
        ends = 2 * 35 / w * (1 + TC1_END*dT)
    with dT from the model's tnom, ngspice's default of 27 C. The subckt passes weff = w + 0.006
    and the model adds xw = 0.006. ngspice at tt agrees within 0.1 Ohm (tests/test_design.py).
    """
    if w_um <= 0 or l_um <= 0:
        raise ValueError("rppd needs positive width and length")
    dt = temp_c - T_REF_C
    body = rsh * l_um / (w_um + DW_UM) * (1.0 + TC1 * dt + TC2 * dt * dt)
    ends = 2.0 * R_END_OHM_UM / w_um * (1.0 + TC1_END * dt)
    return body + ends


def r_unit(temp_c=27.0, rsh=RSH):
    return rppd(W_UM, L_UNIT_UM, temp_c, rsh)


def r2(temp_c=27.0, rsh=RSH):
    """R2a = R2b: four long bodies in series."""
    return N_R2_BODIES * rppd(W_UM, L_BODY_UM, temp_c, rsh)


def _segments(temp_c=27.0, rsh=RSH):
    """R of the 15 tap segments t_k -> t_k+1, k = 0..14 (a shunted section gives equal steps
    of R_u*n/(n+N): the exact ratio of identical units)."""
    ru = r_unit(temp_c, rsh)
    segs = []
    for n_str, n_sh in SECTIONS:
        segs += [ru * n_sh / (n_sh + n_str)] * n_str
    assert len(segs) == N_SLOPE - 1
    return segs


def _check_code(code, n):
    if int(code) != code or not 0 <= code < n:
        raise ValueError("code %r out of 0..%d" % (code, n - 1))
    return int(code)


def r_bot(temp_c=27.0, rsh=RSH):
    return rppd(W_UM, L_BOT_UM, temp_c, rsh)


def r_top(temp_c=27.0, rsh=RSH):
    return N_TOP_UNITS * r_unit(temp_c, rsh)


def r1(slope_code, temp_c=27.0, rsh=RSH):
    """R(t_s -> qb): decreases as the code grows."""
    s = _check_code(slope_code, N_SLOPE)
    return sum(_segments(temp_c, rsh)[s:]) + r_bot(temp_c, rsh)


def r_d_tap(slope_code, temp_c=27.0, rsh=RSH):
    """R(d -> t_s)."""
    s = _check_code(slope_code, N_SLOPE)
    return r_top(temp_c, rsh) + sum(_segments(temp_c, rsh)[:s])


def r_string(temp_c=27.0, rsh=RSH):
    """Whole R1 string d -> qb."""
    return r_d_tap(0, temp_c, rsh) + r1(0, temp_c, rsh)


def r_step(temp_c=27.0, rsh=RSH):
    """Level step: R_u * n / (n + N) of the shunted 64-unit string."""
    return r_unit(temp_c, rsh) * N_LEVEL_SHUNT / (N_LEVEL_SHUNT + N_LEVEL_STRING)


def r_base(temp_c=27.0, rsh=RSH):
    return (N_BASE_BODIES * rppd(W_UM, L_BODY_UM, temp_c, rsh)
            + rppd(W_UM, L_BASE_X_UM, temp_c, rsh))


def r_tap(level_code, temp_c=27.0, rsh=RSH):
    """Effective R from the selected level tap to vss seen by I_out: V(tap) = I_out * r_tap
    (the tree carries no DC; the tap sits L steps up the shunted string, above R_base)."""
    lv = _check_code(level_code, N_LEVEL)
    return r_base(temp_c, rsh) + lv * r_step(temp_c, rsh)


def r_f(temp_c=27.0, rsh=RSH):
    """The output filter's series resistor (circuits/out_filter.sp)."""
    return N_RF_BODIES * rppd(W_UM, L_RF_UM, temp_c, rsh)


def r_thevenin(level_code, temp_c=27.0, rsh=RSH):
    """Source resistance that the filter sees at the tap, the mirror above the string being a
    current source. Tap L splits the ring of string and shunt into L units down to b0 and
    70 - L units round through out back to b0, so R_base + R_u L (70 - L) / 70, plus the
    tree's on-resistance (an estimate, a 2 % share of the filter's time constant)."""
    lv = _check_code(level_code, N_LEVEL)
    ring = N_LEVEL_STRING + N_LEVEL_SHUNT
    return r_base(temp_c, rsh) + r_unit(temp_c, rsh) * lv * (ring - lv) / ring + R_TREE_OHM


def r_out_total(temp_c=27.0, rsh=RSH):
    """R from out (top of the level string) to vss: R_base + the shunted string."""
    ru = r_unit(temp_c, rsh)
    string = ru * N_LEVEL_STRING * N_LEVEL_SHUNT / (N_LEVEL_STRING + N_LEVEL_SHUNT)
    return r_base(temp_c, rsh) + string


if __name__ == "__main__":
    print("R_unit %.1f  R2 %.1f  R_bot %.1f  R_top %.1f" % (r_unit(), r2(), r_bot(), r_top()))
    print("R1(s): " + " ".join("%.0f" % r1(s) for s in range(N_SLOPE)))
    print("R(d->t_s): " + " ".join("%.0f" % r_d_tap(s) for s in range(N_SLOPE)))
    print("R2/R1(8) %.3f  R_step %.2f  R_tap(32) %.0f  R_tap(32)/(2 R2) %.4f  R_out %.0f"
          % (r2() / r1(8), r_step(), r_tap(32), r_tap(32) / (2 * r2()), r_out_total()))

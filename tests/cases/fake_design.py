"""A small made-up design with the interface of trim.design, for the procedure's tests.

Round numbers, so that its answers can be checked by hand: R2 = 130 kOhm, R(t_s -> qb) =
19 kOhm * (1 - 0.03*(s - 8)), the string from d to qb 26 kOhm, R_tap(L) = 138 kOhm + L * 125 Ohm;
every resistor with the rppd body's +170 ppm/K.
"""

SLOPE_MID = 8
LEVEL_MID = 32
MIRROR_OUT_RATIO = 0.5


def _tc(temp_c):
    return 1 + 170e-6 * (temp_c - 27.0)


def r2(temp_c):
    return 130e3 * _tc(temp_c)


def r1(slope, temp_c):
    return 19e3 * (1 - 0.03 * (slope - 8)) * _tc(temp_c)


def r_d_tap(slope, temp_c):
    return 26e3 * _tc(temp_c) - r1(slope, temp_c)


def r_tap(level, temp_c):
    return (138e3 + level * 125.0) * _tc(temp_c)

"""Made-up design with round numbers."""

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

"""Two-point production trim of bgr."""

import math
from dataclasses import dataclass, field

K_OVER_Q = 8.617333262e-5  # V/K
T_KELVIN = 273.15
NF = 1.018  # npn13G2 forward emission coefficient (kit model card)
XIS = 2.3  # npn13G2 saturation-current temperature exponent (kit model card)

TRIM_TEMPS = (20.0, 60.0)
TARGET_V = 0.600
VERIFY_MV = 1.0
SWEEP_TEMPS = tuple(float(t) for t in range(-40, 106, 5))
VOLTS_RANGE = (0.30, 0.90)  # a measurement outside this is no working reference
SLOPE_CODES = range(16)
LEVEL_CODES = range(64)
OTHER_SLOPE = 12  # the second slope code measured at each temperature
RETRIES = 2  # level corrections after a failed verification, before reporting failure


class MeasurementError(ValueError):
    """A measurement is missing, not a number or out of range: the procedure stops."""


class TrimFailure(RuntimeError):
    """The procedure could not verify codes within +-1 mV: no codes are returned."""

    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


def vt(temp_c):
    """Thermal voltage NF*kT/q of the core's HBTs, in volts."""
    return NF * K_OVER_Q * (temp_c + T_KELVIN)


def checked(value, temp_c, level, slope):
    """The measurement as a float, or MeasurementError saying what is wrong with it."""
    where = f"at {temp_c:g} C, level {level}, slope {slope}"
    if value is None:
        raise MeasurementError(f"measurement missing {where}")
    if isinstance(value, bool):
        raise MeasurementError(f"measurement {where} is {value!r}, not a number of volts")
    try:
        volts = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"measurement {where} is {value!r}, not a number of volts") from None
    if not math.isfinite(volts):
        raise MeasurementError(f"measurement {where} is {volts}, not a finite voltage")
    low, high = VOLTS_RANGE
    if not low <= volts <= high:
        raise MeasurementError(f"measurement {where} is {volts:.4f} V, outside {low}..{high} V: no working reference")
    return volts


@dataclass
class Ratios:
    """The design's ratios at one temperature."""

    h: dict  # slope code -> h(s)
    a: float
    t: dict  # level code -> t(L)


def ratios(design, temp_c):
    """The design's ratios at one temperature, rppd end terms included.

    h(s) = g(s) / g(mid) is Q1's PTAT current at slope code s over that at mid code, with
    g(s) = (1 + R(d->t_s)/R2) * ln(8 (1 + R(d->t_s)/R2)) / R(t_s->qb).
    a = m * R_tap(mid) / R2 is the gain from V_BE1 to the output at mid level (m the output
    mirror's ratio), and t(L) = R_tap(L) / R_tap(mid).
    """
    def g(s):
        k = design.r_d_tap(s, temp_c) / design.r2(temp_c)
        return (1.0 + k) * math.log(8.0 * (1.0 + k)) / design.r1(s, temp_c)

    g_mid = g(design.SLOPE_MID)
    r_mid = design.r_tap(design.LEVEL_MID, temp_c)
    return Ratios(
        h={s: g(s) / g_mid for s in SLOPE_CODES},
        a=design.MIRROR_OUT_RATIO * r_mid / design.r2(temp_c),
        t={L: design.r_tap(L, temp_c) / r_mid for L in LEVEL_CODES},
    )


@dataclass
class Parts:
    """X and Y at each trim temperature (volts), solved from the four measurements."""

    x: dict
    y: dict


def solve_parts(design, volts):
    """Solve X and Y at each trim temperature from volts {(temp, slope): V at mid level}.

    X(T) = a * V_BE1(T) is the CTAT part and Y(T) the PTAT part, both at mid codes.
    """
    x, y = {}, {}
    mid = design.SLOPE_MID
    for temp in TRIM_TEMPS:
        r = ratios(design, temp)
        v_mid, v_other = volts[(temp, mid)], volts[(temp, OTHER_SLOPE)]
        dh = r.h[OTHER_SLOPE] - r.h[mid]
        y[temp] = (v_other - v_mid - r.a * vt(temp) * math.log(r.h[OTHER_SLOPE])) / dh
        x[temp] = v_mid - y[temp] * r.h[mid]
    return Parts(x, y)


def predict(design, parts, temp_c, level, slope):
    """Predicted output in volts, from the solved parts extended over temperature.

    V(T, L, s) = t(L) * [X(T) + a * NF*V_T(T) * ln h(s) + Y(T) * h(s)]. The middle term is
    V_BE1's own move when the slope code changes Q1's current.

    X(T) = a(T) * V_BE1(T), with V_BE1 = alpha + beta*T - (XIS - NF)*(kT/q)*ln(T/T1) (T in
    kelvin; Q1's current is PTAT, which takes NF from the exponent XIS); alpha and beta come
    from the two trim temperatures. Y(T) is the line through its two measured values (ideally
    PTAT, through 0 K; the line also carries an offset's share).
    """
    t1, t2 = TRIM_TEMPS
    k1, k2, k = t1 + T_KELVIN, t2 + T_KELVIN, temp_c + T_KELVIN
    r1_, r2_, r = ratios(design, t1), ratios(design, t2), ratios(design, temp_c)

    def curvature(kelvin):
        return -(XIS - NF) * K_OVER_Q * kelvin * math.log(kelvin / k1)

    vbe1 = parts.x[t1] / r1_.a - curvature(k1)
    vbe2 = parts.x[t2] / r2_.a - curvature(k2)
    beta = (vbe2 - vbe1) / (k2 - k1)
    vbe = vbe1 + beta * (k - k1) + curvature(k)
    y = parts.y[t1] + (parts.y[t2] - parts.y[t1]) * (k - k1) / (k2 - k1)
    return r.t[level] * (r.a * vbe + r.a * vt(temp_c) * math.log(r.h[slope]) + y * r.h[slope])


def box_drift_ppm(temps, volts, nominal=TARGET_V):
    """Box-method drift: (max - min) / (nominal * (T_max - T_min)) * 1e6, in ppm/C."""
    temps, volts = list(temps), list(volts)
    if len(temps) != len(volts):
        raise ValueError(f"{len(temps)} temperatures but {len(volts)} voltages")
    if len(temps) < 2:
        raise ValueError("the box method needs at least two temperatures")
    for value in (*temps, *volts):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if any(b <= a for a, b in zip(temps, temps[1:])):
        raise ValueError("temperatures must rise strictly")
    if not nominal > 0:
        raise ValueError("the nominal output must be positive")
    return (max(volts) - min(volts)) / (nominal * (temps[-1] - temps[0])) * 1e6


def best_slope(design, parts):
    """The slope code whose predicted mid-level curve has the least box drift."""
    drifts = {s: box_drift_ppm(SWEEP_TEMPS, [predict(design, parts, t, design.LEVEL_MID, s) for t in SWEEP_TEMPS])
              for s in SLOPE_CODES}
    return min(drifts, key=lambda s: (drifts[s], abs(s - design.SLOPE_MID))), drifts


def best_level(design, parts, slope):
    """The level code that puts the larger error of 20 and 60 C closest to zero."""
    def worst(level):
        return max(abs(predict(design, parts, t, level, slope) - TARGET_V) for t in TRIM_TEMPS)

    return min(LEVEL_CODES, key=lambda L: (worst(L), abs(L - design.LEVEL_MID)))


@dataclass
class TrimResult:
    slope: int = None
    level: int = None
    verified: bool = False
    errors_mv: dict = field(default_factory=dict)  # temp -> verified error, mV
    predicted_drift_ppm: float = None
    parts: Parts = None
    measurements: dict = field(default_factory=dict)  # (temp, level, slope) -> V
    log: list = field(default_factory=list)


def trim(measure, design=None, program=None):
    """Run the production procedure.

    measure(temp_c, level, slope) -> volts; program(level, slope) is called with the final
    codes before they are verified (the ATE burns them; a simulation needs nothing).
    Returns a verified TrimResult, or raises TrimFailure (with the unverified result) or
    MeasurementError.
    """
    if design is None:
        from trim import design
    result = TrimResult()

    def take(temp, level, slope):
        volts = checked(measure(temp, level, slope), temp, level, slope)
        result.measurements[(temp, level, slope)] = volts
        result.log.append(f"measured {volts:.6f} V at {temp:g} C, level {level}, slope {slope}")
        return volts

    # measure mid codes and the other slope code at both temperatures
    volts = {(t, s): take(t, design.LEVEL_MID, s) for t in TRIM_TEMPS for s in (design.SLOPE_MID, OTHER_SLOPE)}
    if abs(volts[(TRIM_TEMPS[0], OTHER_SLOPE)] - volts[(TRIM_TEMPS[0], design.SLOPE_MID)]) < 1e-4:
        raise MeasurementError("the slope code does not move the output: the slope trim is not working")

    # solve the parts, then pick the codes
    result.parts = parts = solve_parts(design, volts)
    result.slope, drifts = best_slope(design, parts)
    result.predicted_drift_ppm = drifts[result.slope]
    result.level = best_level(design, parts, result.slope)

    # program and verify, moving the level after a miss
    step_v = None
    for attempt in range(RETRIES + 1):
        if program is not None:
            program(result.level, result.slope)
        errors = {t: (take(t, result.level, result.slope) - TARGET_V) * 1e3 for t in TRIM_TEMPS}
        result.errors_mv = errors
        if all(abs(e) <= VERIFY_MV for e in errors.values()):
            result.verified = True
            return result
        if attempt == RETRIES:
            break
        # correct the level by the mean error, in the design's local level steps
        r = ratios(design, 40.0)
        here = result.level
        there = here + 1 if here < max(LEVEL_CODES) else here - 1
        step_v = (r.t[there] - r.t[here]) / (there - here) * TARGET_V
        move = round(sum(errors.values()) / len(errors) / 1e3 / step_v)
        if move == 0:
            break
        result.level = min(max(here - move, min(LEVEL_CODES)), max(LEVEL_CODES))
        result.log.append(f"verification missed ({errors}); level {here} -> {result.level}")
    raise TrimFailure(f"verification missed +-{VERIFY_MV} mV: {', '.join(f'{e:+.3f} mV at {t:g} C' for t, e in result.errors_mv.items())}", result)

"""Production procedure tests."""

import math

import fake_design
import pytest

from trim import procedure
from trim.ate import AteStub
from trim.known import KnownPart
from trim.procedure import MeasurementError, TrimFailure, box_drift_ppm

TEMPS = list(procedure.SWEEP_TEMPS)


# ------------------------------------------------------------------ box drift

def test_box_drift_linear_known_answer():
    volts = [0.6 * (1 + 10e-6 * (t - 27)) for t in TEMPS]
    assert box_drift_ppm(TEMPS, volts) == pytest.approx(10.0, abs=1e-9)


def test_box_drift_takes_the_worst_in_both_orders():
    bow = [0.600, 0.6012, 0.6003, 0.6001]
    temps = [-40.0, 0.0, 60.0, 105.0]
    expected = 0.0012 / (0.6 * 145) * 1e6
    assert box_drift_ppm(temps, bow) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm(temps, bow[::-1]) == pytest.approx(expected, rel=1e-9)
    assert box_drift_ppm(temps, [0.6012, 0.600, 0.6003, 0.6001]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps, volts", [
    ([0, 10], [0.6]),                    # lengths differ
    ([0], [0.6]),                        # one point
    ([0, 10, 5], [0.6, 0.6, 0.6]),       # temperatures not rising
    ([0, 10], [0.6, float("nan")]),      # not a number
    ([0, 10], [0.6, "0.6"]),             # a string
    ([0, 10], [0.6, None]),              # missing
])
def test_box_drift_refuses_garbled_input(temps, volts):
    with pytest.raises(ValueError):
        box_drift_ppm(temps, volts)


# ------------------------------------------------------------------ measurements

@pytest.mark.parametrize("value", [None, "abc", float("nan"), float("inf"), 5.0, 0.0, True, [0.6]])
def test_bad_measurement_stops(value):
    with pytest.raises(MeasurementError):
        procedure.checked(value, 20.0, 32, 8)


def test_procedure_stops_on_a_missing_measurement():
    part = KnownPart(design=fake_design)

    def measure(temp, level, slope):
        return None if temp == 60.0 else part.measure(temp, level, slope)

    with pytest.raises(MeasurementError, match="missing at 60 C"):
        procedure.trim(measure, design=fake_design)


def test_procedure_stops_when_the_slope_code_does_nothing():
    with pytest.raises(MeasurementError, match="slope trim"):
        procedure.trim(lambda t, level, slope: 0.6, design=fake_design)


# ------------------------------------------------------------------ known answers

def test_parts_solved_exactly_on_an_ideal_part():
    part = KnownPart(design=fake_design)
    volts = {(t, s): part.measure(t, 32, s) for t in procedure.TRIM_TEMPS for s in (8, procedure.OTHER_SLOPE)}
    parts = procedure.solve_parts(fake_design, volts)
    for t in procedure.TRIM_TEMPS:
        iq1, _, vbe1, _ = part.currents(t, 8)
        a = 0.5 * fake_design.r_tap(32, t) / fake_design.r2(t)
        assert parts.x[t] == pytest.approx(a * vbe1, rel=1e-6)
        assert parts.y[t] == pytest.approx(0.5 * fake_design.r_tap(32, t) * iq1, rel=1e-6)
    # PTAT part rises, CTAT part falls, between 20 and 60 C
    assert parts.y[60.0] > parts.y[20.0] and parts.x[60.0] < parts.x[20.0]


def test_prediction_follows_the_part_over_temperature():
    part = KnownPart(design=fake_design, vos=1.5e-3, eps=0.01, is1_scale=1.1)
    volts = {(t, s): part.measure(t, 32, s) for t in procedure.TRIM_TEMPS for s in (8, procedure.OTHER_SLOPE)}
    parts = procedure.solve_parts(fake_design, volts)
    for slope in (0, 8, 15):
        for t in (-40.0, 27.0, 105.0):
            assert procedure.predict(fake_design, parts, t, 40, slope) == pytest.approx(part.measure(t, 40, slope), abs=0.3e-3)


PARTS = {
    "ideal": dict(),
    "offset_up": dict(vos=1e-3, eps=0.005, is1_scale=1.08),
    "offset_down": dict(vos=-1e-3, eps=-0.005, is1_scale=0.92, rsh_scale=1.1),
    "low_sheet": dict(rsh_scale=0.9, is2_scale=1.1),
}


@pytest.mark.parametrize("name", PARTS)
def test_trim_meets_accuracy_and_picks_the_best_codes(name):
    part = KnownPart(design=fake_design, **PARTS[name])
    result = procedure.trim(part.measure, design=fake_design)
    assert result.verified
    for t in procedure.TRIM_TEMPS:
        assert abs(part.measure(t, result.level, result.slope) - 0.6) <= 1e-3
    # the slope code: the least box drift of the part itself, by brute force over all codes
    drift = {s: box_drift_ppm(TEMPS, [part.measure(t, 32, s) for t in TEMPS]) for s in range(16)}
    assert drift[result.slope] <= min(drift.values()) + 1.0
    # the level code: the best for that slope, by brute force
    worst = {L: max(abs(part.measure(t, L, result.slope) - 0.6) for t in procedure.TRIM_TEMPS) for L in range(64)}
    assert worst[result.level] <= min(worst.values()) + 0.1e-3


def test_level_is_corrected_after_a_missed_verification():
    part = KnownPart(design=fake_design)

    def measure(temp, level, slope):  # 3 mV more away from the mid level than the equations say
        return part.measure(temp, level, slope) + (3e-3 if level != 32 or slope != 8 and slope != 12 else 0)

    result = procedure.trim(measure, design=fake_design)
    assert result.verified and any("level" in line and "->" in line for line in result.log)


def test_failure_is_reported_not_unverified_codes():
    part = KnownPart(design=fake_design)
    calls = []

    def measure(temp, level, slope):  # verification reads swing by +-4 mV
        calls.append(1)
        wobble = 4e-3 * (-1) ** len(calls) if len(calls) > 4 else 0
        return part.measure(temp, level, slope) + wobble

    with pytest.raises(TrimFailure) as failure:
        procedure.trim(measure, design=fake_design)
    assert not failure.value.result.verified


def test_ate_stub_soaks_once_a_temperature():
    soaked, codes = [], []
    ate = AteStub(soaked.append, lambda L, s: codes.append((L, s)), lambda: 0.6)
    assert ate.measure(20.0, 32, 8) == 0.6
    ate.measure(20.0, 32, 12)
    ate.measure(60.0, 32, 8)
    assert soaked == [20.0, 60.0] and codes == [(32, 8), (32, 12), (32, 8)]

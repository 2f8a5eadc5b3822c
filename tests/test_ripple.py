# Ripple fit tests

import math
import sys

import pytest

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent / "model"))
import ripple  # noqa: E402

TAU = 8.9e-6


def test_fast_loop_gives_the_filtered_square_wave():
    # a square wave of +-0.5 V, half period 1 us, through one pole: 2 A tanh(T / 2 tau)
    assert ripple.model_ripple(1e9, TAU) == pytest.approx(math.tanh(1e-6 / (2 * TAU)), rel=0.02)


def test_ripple_grows_with_the_loop_bandwidth():
    assert ripple.model_ripple(3e4, TAU) < ripple.model_ripple(1e5, TAU) < ripple.model_ripple(3e5, TAU)


def test_fit_returns_the_bandwidth_it_was_made_from():
    target = ripple.model_ripple(1e5, TAU)
    assert ripple.fit_loop_hz(target, TAU) == pytest.approx(1e5, rel=1e-3)
    assert ripple.fit_loop_hz(ripple.model_ripple(2e5, TAU), TAU) == pytest.approx(2e5, rel=1e-3)


def test_unreachable_ratio_fails():
    with pytest.raises(ValueError):
        ripple.fit_loop_hz(0.5, TAU)


def test_record_known_answer():
    log = "vstat0 = 0.601\nvstat1 = 0.599\nripple_mv = 0.25\n"
    assert ripple.read_record(log) == pytest.approx((0.601, 0.599, 0.25e-3))


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        ripple.read_record("vstat0 = 0.601\nripple_mv = 0.25\n")
    with pytest.raises(ValueError):
        ripple.read_record("vstat0 = 0.601\nvstat1 = x\nripple_mv = 0.25\n")


def test_params_known_answer_and_missing_entry():
    text = "r_filter = 7.4e+05;\nr_thevenin = 1.8e+05;\nc_filter = 7.6e-12;\n"
    assert ripple.read_params(text) == pytest.approx((7.4e5, 1.8e5, 7.6e-12))
    with pytest.raises(ValueError):
        ripple.read_params("r_filter = 7.4e+05;\n")

"""Model bench and model tests."""

import math
import pathlib
import subprocess

import numpy
import pytest

from model import BenchError, Model, agreement, corner_of, fit_vbe, quadratic, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent


# read the tables the decks write
def test_read_table_known_answer(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" temp-sweep  v(qa)  v(qb)\n -40 7.7e-01 7.3e-01\n 105 5.9e-01 5.2e-01\n")
    table = read_table(path)
    assert list(table) == ["temp-sweep", "v(qa)", "v(qb)"]
    assert table["v(qb)"][1] == pytest.approx(0.52)


@pytest.mark.parametrize("text", ["", " temp-sweep v(qa)\n", " temp-sweep v(qa)\n -40\n", " a b\n 1 x\n"])
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises((BenchError, ValueError)):
        read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "none.txt")


# fit resistors and V_BE
def test_quadratic_recovers_coefficients():
    temps = numpy.arange(-40.0, 106.0, 5.0)
    values = 20e3 + 3.4 * (temps - 27) + 0.008 * (temps - 27) ** 2
    coefficients, residual = quadratic(temps, values)
    assert coefficients == pytest.approx([20e3, 3.4, 0.008], rel=1e-9)
    assert residual < 1e-6


def test_fit_vbe_recovers_curve():
    temps = numpy.arange(-40.0, 106.0, 5.0)
    kelvin = temps + 273.15
    x = kelvin / 300.15
    volts = 1.12 * (1 - x) + 0.69 * x - 3.1 * 8.617333262e-5 * kelvin * numpy.log(x)
    (v_g, v_r, eta), residual = fit_vbe(temps, volts)
    assert (v_g, v_r, eta) == pytest.approx((1.12, 0.69, 3.1), rel=1e-6)
    assert residual < 1e-9


# pick the worst temperature
@pytest.mark.parametrize("first, second", [(0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)])
def test_agreement_takes_largest_magnitude_in_either_order(first, second):
    curve = {-40.0: 0.6, 105.0: 0.6}
    model = {-40.0: 0.6 + first, 105.0: 0.6 + second}
    worst, err_mv = agreement(curve, model)
    assert err_mv == pytest.approx(0.5)
    assert worst == (105.0 if abs(second) > abs(first) else -40.0)


def test_agreement_refuses_unequal_temperatures():
    with pytest.raises(BenchError):
        agreement({-40.0: 0.6, 105.0: 0.6}, {-40.0: 0.6})
    with pytest.raises(BenchError):
        agreement({}, {})


# read the corner from the signoff header
def test_corner_of_known_answer():
    header = "* slow_cold\n.lib x/cornerRES.lib res_wcs\n.temp -40\n.param vdd=3.0\n"
    assert corner_of(header) == (3.0, -40.0, pytest.approx(286 / 260))


@pytest.mark.parametrize("header", ["* tt\n.temp 27\n", "* tt\n.param vdd=3.3\n.temp 27\n.lib x/cornerRES.lib res_nokit\n"])
def test_corner_of_refuses_garbled(header):
    with pytest.raises(BenchError):
        corner_of(header)


# run the model's own testbench
def test_model_testbench(tmp_path):
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model" / "tt"), "-o", str(binary),
                    str(ROOT / "model" / "bgr.sv"), str(ROOT / "model" / "tb_bgr.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(done.stdout)
    assert "tb_bgr: PASS" in done.stdout
    assert "FAIL" not in done.stdout
    assert math.isfinite(float(done.stdout.split("ripple ")[1].split()[0]))


# evaluate the model through the bench's driver
def test_model_values_known_answer(tmp_path):
    model = Model(tmp_path, ROOT / "model" / "tt")
    (mid, phase0, phase1), (up, _, _) = model.values([(27.0, 3.3, 32, 8), (27.0, 3.3, 33, 8)])
    assert 0.595 < mid < 0.605
    assert phase0 == pytest.approx(mid) and phase1 == pytest.approx(mid)
    assert (up - mid) * 1e3 == pytest.approx(0.504, abs=0.01)


def test_model_refuses_missing_parameters(tmp_path):
    with pytest.raises(BenchError):
        Model(tmp_path, tmp_path)

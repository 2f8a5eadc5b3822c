"""Model bench on the blocks and the transistors."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from trim import design, procedure  # noqa: E402
from trim.known import KnownPart  # noqa: E402
from tester import NUMBER, SimulationError, SpiceTester, header_corner  # noqa: E402

TEMPS = (-40.0, -20.0, 0.0, 20.0, 27.0, 40.0, 60.0, 80.0, 105.0)
I_REF = 2.7e-6          # Q1's bench current at T_REF_K, PTAT
T_REF_K = 300.15
VDD_STEP = 0.1          # the mirror's second supply, for its supply sensitivity
VG_SPAN = (0.6, 2.0, 0.002)  # vdd - vg swept, volts
TEST_CURRENT = 100e-9   # into the tap, for its source resistance
LEVEL_CODES = (0, 32, 63)
RSH = {"res_typ": 260.0, "res_bcs": 234.0, "res_wcs": 286.0}


class BenchError(RuntimeError):
    """A block simulation or the model did not give its figure."""


def corner_of(header_text):
    """(vdd, temp, resistor sheet scale) of the signoff header."""
    try:
        vdd, temp = header_corner(header_text)
    except SimulationError as failure:
        raise BenchError(str(failure)) from None
    res = re.search(r"cornerRES\.lib\s+(res_\w+)", header_text)
    if not res or res[1] not in RSH:
        raise BenchError("the header names no resistor corner of the kit")
    return vdd, temp, RSH[res[1]] / RSH["res_typ"]


def code_pins(code, bits, vdd_node="vdd"):
    """Pins MSB first for a static code: vdd_node for a one, 0 for a zero."""
    return " ".join(vdd_node if code >> k & 1 else "0" for k in reversed(range(bits)))


def bias_points(rsh_scale):
    """{temp: (I_Q1, V_A, V_D, V_qb, I_A, I_out, V_out)} of the design at mid slope code."""
    part = KnownPart(rsh_scale=rsh_scale)
    points = {}
    for temp in TEMPS:
        i_q1, i_q2, v_be1, i_a = part.currents(temp, design.SLOPE_MID)
        v_d = v_be1 + i_q2 * design.r_d_tap(design.SLOPE_MID, temp) * rsh_scale
        v_qb = v_be1 - i_q2 * design.r1(design.SLOPE_MID, temp) * rsh_scale
        i_out = design.MIRROR_OUT_RATIO * i_a
        v_out = i_out * design.r_out_total(temp) * rsh_scale
        points[temp] = (i_q1, v_be1, v_d, v_qb, i_a, i_out, v_out)
    return points


def linear_fit(points, index):
    """(value at 27 C, slope per K) of one design figure over TEMPS."""
    slope, value = numpy.polyfit(numpy.array(TEMPS) - 27.0, [points[t][index] for t in TEMPS], 1)
    return value, slope


def linear_source(points, index):
    """An ngspice expression that follows one design figure linearly in temperature."""
    value, slope = linear_fit(points, index)
    return f"{value:.6e} + {slope:.6e}*(temper-27)"


def deck(title, header, netlist, body, script):
    return "\n".join([f"model bench: {title}", f".include {header}", f".include {netlist}", ".options rshunt=1e14", "vdd vdd 0 {vdd}", *body, ".control", "set num_threads=1",
                      "set wr_singlescale", "set wr_vecnames", *script, "quit", ".endc", ".end", ""])


def hbt_deck(header, netlist):
    current = f"{I_REF:g}*(temper+273.15)/{T_REF_K}"
    body = ["* Q1 and the 8 units at a PTAT current, then 10 % more",
            "xq qa qb 0 hbt_array", f"bqa 0 qa i = {current}", f"bqb 0 qb i = {current}",
            "xqh qah qbh 0 hbt_array", f"bqah 0 qah i = 1.1*{current}", f"bqbh 0 qbh i = 1.1*{current}"]
    script = ["dc temp -40 105 5", "wrdata hbt.txt v(qa) v(qb) v(qah) v(qbh)"]
    return deck("hbt_array", header, netlist, body, script)


def resistor_deck(header, netlist, points, home):
    body = ["* core resistors at the core's node voltages, taps open",
            "xr ra rd rqb " + " ".join(f"rt{k}" for k in range(16)) + " 0 core_res",
            f"bra ras 0 v = {linear_source(points, 1)}", "vra ras ra dc 0",
            f"brd rds 0 v = {linear_source(points, 2)}", "vrd rds rd dc 0",
            f"brqb rqbs 0 v = {linear_source(points, 3)}", "vrqb rqbs rqb dc 0",
            "* level string at three codes fed the output current, one more with a test current into its tap"]
    for code in LEVEL_CODES:
        body += [f"xl{code} lo{code} {code_pins(code, 6)} lt{code} vdd 0 level_dac",
                 f"bl{code} 0 lo{code} i = {linear_source(points, 5)}"]
    body += [f"xlth loth {code_pins(32, 6)} ltth vdd 0 level_dac",
             f"blth 0 loth i = {linear_source(points, 5)}", f"ith 0 ltth dc {TEST_CURRENT:g}",
             "* output filter held at both ends", "xf fi fo 0 out_filter", "vfi fi 0 dc 0", "vfo fo 0 dc 0.1 ac 1"]
    script = ["dc temp -40 105 5",
              "wrdata resistors.txt i(vra) i(vrd) i(vrqb) v(ras) v(rds) v(rqbs) "
              + " ".join(f"v(rt{k})" for k in range(16)) + " "
              + " ".join(f"v(lt{code})" for code in LEVEL_CODES) + " v(ltth) i(vfo)",
              f"option temp={home:g}", "ac lin 1 100k 100k", "print real(i(vfo)) imag(i(vfo))"]
    return deck("core_res, level_dac, out_filter", header, netlist, body, script)


def mirror_deck(header, netlist, points):
    body = [f"vdd2 vdd2 0 {{vdd+{VDD_STEP}}}",
            "* mirror and its bias at the supply and 0.1 V above, drains held, gate swept down from the supply"]
    for tag, supply in (("", "vdd"), ("2", "vdd2")):
        body += [f"xb{tag} {supply} pb{tag} pc{tag} vcp{tag} nb{tag} nc{tag} {supply} 0 bias",
                 f"xm{tag} mg{tag} vcp{tag} ma{tag} md{tag} mo{tag} {supply} {supply} mirror",
                 f"bma{tag} mas{tag} 0 v = {linear_source(points, 1)}", f"vma{tag} ma{tag} mas{tag} dc 0",
                 f"bmd{tag} mds{tag} 0 v = {linear_source(points, 2)}", f"vmd{tag} md{tag} mds{tag} dc 0",
                 f"bmo{tag} mos{tag} 0 v = {linear_source(points, 6)}", f"vmo{tag} mo{tag} mos{tag} dc 0"]
    body += ["vmg vdd mg dc 1.3", "vmg2 mg2 mg dc 0.1"]
    script = []
    for temp in TEMPS:
        script += [f"option temp={temp:g}", f"dc vmg {VG_SPAN[0]} {VG_SPAN[1]} {VG_SPAN[2]}",
                   f"wrdata mirror_{temp:g}.txt i(vma) i(vmd) i(vmo) i(vma2) i(vmd2) i(vmo2) v(mg)", "destroy all"]
    return deck("mirror and bias", header, netlist, body, script)


def run_deck(folder, name, text):
    """Run one deck in folder; its ngspice log is kept beside it."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    began = time.monotonic()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"})
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^error|no such vector|simulation\(s\) aborted|could not be simulated", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice {'; '.join(bad[:2]) or f'returned {done.returncode}'}")
    print(f"note: block deck {name} ran in {time.monotonic() - began:.1f} s")
    return done.stdout


def read_table(path):
    """{vector: numpy array} of a wrdata file written with wr_vecnames and wr_singlescale."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise BenchError(f"{path} holds no table of {len(names)} columns")
    columns = numpy.array(rows).T
    return dict(zip(names, columns))


def quadratic(temps, values):
    """[c0, c1, c2] of values = c0 + c1 dT + c2 dT^2, dT from 27 C; with the largest residual."""
    coefficients = numpy.polyfit(numpy.asarray(temps) - 27.0, values, 2)[::-1]
    residual = numpy.max(numpy.abs(numpy.polyval(coefficients[::-1], numpy.asarray(temps) - 27.0) - values))
    return list(coefficients), residual


def fit_vbe(temps, volts):
    """(V_G, V_BE at T_REF_K, eta) of V_BE = V_G (1 - x) + V_r x - eta kT/q ln x, x = T/T_REF_K,
    by least squares; with the largest residual."""
    kelvin = numpy.asarray(temps) + 273.15
    x = kelvin / T_REF_K
    basis = numpy.array([1.0 - x, x, -procedure.K_OVER_Q * kelvin * numpy.log(x)]).T
    solution, *_ = numpy.linalg.lstsq(basis, volts, rcond=None)
    return [float(v) for v in solution], float(numpy.max(numpy.abs(basis @ solution - volts)))


def agreement(curve, model):
    """(temperature, mV) of the largest |model - transistors| over the curve's temperatures."""
    if not curve or set(curve) != set(model):
        raise BenchError("the model and the transistors are not given at the same temperatures")
    worst = max(sorted(curve), key=lambda t: abs(model[t] - curve[t]))
    return worst, abs(model[worst] - curve[worst]) * 1e3


def fit_blocks(folder, points, home, printed_ac):
    """The model's parameters from the block tables; (params, notes)."""
    params, fits, notes = {}, {}, []
    hbt = read_table(folder / "hbt.txt")
    temps = hbt["temp-sweep"]
    kelvin = temps + 273.15
    v_t = procedure.K_OVER_Q * kelvin
    params["vbe_nf"] = float(numpy.mean((hbt["v(qah)"] - hbt["v(qa)"]) / (v_t * math.log(1.1))))
    (params["vbe_g"], params["vbe_r"], params["vbe_eta"]), vbe_residual = fit_vbe(temps, hbt["v(qa)"])
    params["vbe_i"], params["vbe_t"] = I_REF, T_REF_K
    fits["DVBE"], dvbe_residual = quadratic(temps, hbt["v(qa)"] - hbt["v(qb)"])
    notes.append(f"V_BE1 fit: V_G {params['vbe_g']:.5f} V, eta {params['vbe_eta']:.3f}, NF {params['vbe_nf']:.4f}, "
                 f"worst residual {vbe_residual * 1e6:.1f} uV; Delta V_BE {fits['DVBE'][0] * 1e3:.3f} mV at 27 C, "
                 f"residual {dvbe_residual * 1e6:.1f} uV")

    res = read_table(folder / "resistors.txt")
    temps = res["temp-sweep"]
    v_a, v_d, v_qb = res["v(ras)"], res["v(rds)"], res["v(rqbs)"]
    i_string = numpy.abs(res["i(vrqb)"])
    r_string = (v_d - v_qb) / i_string
    table = {"R2A": v_a / numpy.abs(res["i(vra)"]), "R2B": v_d / (numpy.abs(res["i(vrd)"]) - i_string)}
    for k in range(16):
        table[f"R1+{k}"] = r_string * (res[f"v(rt{k})"] - v_qb) / (v_d - v_qb)
        table[f"R_DK+{k}"] = r_string * (v_d - res[f"v(rt{k})"]) / (v_d - v_qb)
    value, slope = linear_fit(points, 5)
    i_out = value + slope * (temps - 27.0)
    taps = {code: res[f"v(lt{code})"] / i_out for code in LEVEL_CODES}
    table["R_BASE"] = taps[0]
    table["R_STEP"] = (taps[63] - taps[0]) / 63
    bow = numpy.max(numpy.abs(taps[32] - taps[0] - 32 * table["R_STEP"]) / taps[32]) * 1e6
    residuals = {}
    for name, values in table.items():
        fits[name], residuals[name] = quadratic(temps, values)
    notes.append(f"R2/R1(8) {fits['R2A'][0] / fits['R1+8'][0]:.4f} at 27 C; R_tap(32) off the line through "
                 f"codes 0 and 63 by {bow:.1f} ppm; worst resistor fit residual {max(residuals.values()):.2f} Ohm")
    row = int(numpy.argmin(numpy.abs(temps - home)))
    params["r_filter"] = float(0.1 / abs(res["i(vfo)"][row]))
    params["c_filter"] = abs(printed_ac[1]) / (2 * math.pi * 1e5)
    params["r_thevenin"] = float((res["v(ltth)"][row] - res["v(lt32)"][row]) / TEST_CURRENT)

    ratio, ratio2, mismatch, mismatch2 = [], [], [], []
    for temp in TEMPS:
        mirror = read_table(folder / f"mirror_{temp:g}.txt")
        i_a = points[temp][4]
        for tag, ratios, errors in (("", ratio, mismatch), ("2", ratio2, mismatch2)):
            currents = mirror[f"i(vma{tag})"]
            if not currents[0] < i_a < currents[-1]:
                raise BenchError(f"the mirror sweep at {temp:g} C does not reach I_A = {i_a:.3e} A")
            ratios.append(numpy.interp(i_a, currents, mirror[f"i(vmo{tag})"]) / i_a)
            errors.append(i_a / numpy.interp(i_a, currents, mirror[f"i(vmd{tag})"]) - 1.0)
    fits["MIRROR"], _ = quadratic(TEMPS, numpy.array(ratio))
    fits["MISMATCH"], _ = quadratic(TEMPS, numpy.array(mismatch))
    params["mirror_vdd"] = float(numpy.mean((numpy.array(ratio2) / numpy.array(ratio) - 1.0) / VDD_STEP))
    params["mismatch_vdd"] = float(numpy.mean((numpy.array(mismatch2) - numpy.array(mismatch)) / VDD_STEP))
    notes.append(f"mirror I_out/I_A {ratio[TEMPS.index(27.0)]:.6f}, I_A/I_B - 1 {mismatch[TEMPS.index(27.0)] * 1e6:+.1f} ppm "
                 f"at 27 C; supply: {params['mirror_vdd'] * 1e6:+.1f} ppm/V and {params['mismatch_vdd'] * 1e6:+.1f} ppm/V")
    return params, fits, notes


ROWS = ["R2A", "R2B", "R_BASE", "R_STEP", "MIRROR", "MISMATCH", "DVBE",
        *(f"R1+{k}" for k in range(16)), *(f"R_DK+{k}" for k in range(16))]


def write_params(path, params, fits, corner):
    """The model's include file, one assignment a line."""
    lines = [f"// generated by benches/model.py from its block simulations ({corner}); do not edit"]
    lines += [f"{name} = {value:.10e};" for name, value in sorted(params.items())]
    for row, name in enumerate(ROWS):
        lines += [f"fit[{row}][{k}] = {value:.10e};  // {name}" for k, value in enumerate(fits[name])]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


class Model:
    """The real-number model in Icarus, compiled once with one parameter file."""

    def __init__(self, folder, params_dir):
        self.folder = pathlib.Path(folder).resolve()
        self.binary = self.folder / "model.vvp"
        done = subprocess.run(["iverilog", "-g2012", "-I", str(pathlib.Path(params_dir).resolve()), "-o", str(self.binary),
                               str(ROOT / "model" / "bgr.sv"), str(ROOT / "benches" / "model_points.sv")],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog: {done.stderr.strip()}")
        self.runs = 0

    def run(self, *args):
        done = subprocess.run(["vvp", "-n", str(self.binary), *args], cwd=self.folder, capture_output=True, text=True)
        self.runs += 1
        if done.returncode != 0 or "FATAL" in done.stdout.upper() or "ERROR" in done.stdout.upper():
            raise BenchError(f"vvp: {done.stdout.strip()} {done.stderr.strip()}")
        return done.stdout

    def values(self, points):
        """(mean, phase 0, phase 1) at each (temp, vdd, level, slope)."""
        (self.folder / "points.txt").write_text("".join(f"{t:g} {v:g} {l:d} {s:d}\n" for t, v, l, s in points))
        self.run("+points=points.txt", "+values=values.txt")
        rows = [[float(x) for x in line.split()] for line in (self.folder / "values.txt").read_text().splitlines()]
        if len(rows) != len(points) or any(len(row) != 3 or not all(map(math.isfinite, row)) for row in rows):
            raise BenchError("the model returned no value, or a non-finite one, at some point")
        return rows

    def mean(self, temp, vdd, level, slope):
        return self.values([(temp, vdd, level, slope)])[0][0]


def main():
    began = time.monotonic()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    header_text = pathlib.Path(header).read_text()
    vdd, home, rsh_scale = corner_of(header_text)
    if home not in TEMPS:
        raise BenchError(f"the corner's temperature {home:g} C is not one of the block temperatures")
    corner = header_text.splitlines()[0].lstrip("* ").strip()
    points = bias_points(rsh_scale)

    # simulate the blocks
    run_deck(folder, "hbt", hbt_deck(header, netlist))
    text = run_deck(folder, "resistors", resistor_deck(header, netlist, points, home))
    printed = [re.search(rf"{part}\(i\(vfo\)\) = ({NUMBER})", text) for part in ("real", "imag")]
    if not all(printed):
        raise BenchError("the filter's admittance was not printed")
    run_deck(folder, "mirror", mirror_deck(header, netlist, points))
    params, fits, notes = fit_blocks(folder, points, home, [float(m[1]) for m in printed])
    params["vdd_ref"] = vdd
    for line in notes:
        print(f"note: {line}")
    write_params(folder / "bgr_params.svh", params, fits, corner)
    model = Model(folder, folder)
    blocks_s = time.monotonic() - began

    # trim the transistors, then sweep them at their codes
    with SpiceTester(header, netlist, folder, trim_temps=procedure.TRIM_TEMPS,
                     sweep_temps=procedure.SWEEP_TEMPS) as tester:
        result = procedure.trim(tester.measure, program=tester.program)
        level, slope = result.level, result.slope
        curve = tester.sweep(level, slope)
        print(f"note: static solutions started from the hint {', '.join(sorted(tester.hints))}")
    transistors_s = time.monotonic() - began - blocks_s

    # the model at the same codes
    temps = sorted(curve)
    rows = model.values([(t, vdd, level, slope) for t in temps])
    modelled = {t: row[0] for t, row in zip(temps, rows)}
    for t in temps:
        print(f"note: {t:g} C: transistors {curve[t]:.6f} V, model {modelled[t]:.6f} V, "
              f"model - transistors {(modelled[t] - curve[t]) * 1e3:+.4f} mV")
    worst, err_mv = agreement(curve, modelled)

    # the model's own trim and figures
    own = procedure.trim(lambda t, l, s: model.mean(t, vdd, l, s))
    print(f"note: the procedure run on the model picks slope {own.slope}, level {own.level}; "
          f"on the transistors slope {slope}, level {level}")
    step = model.mean(27.0, vdd, min(level + 1, 63), slope) - model.mean(27.0, vdd, min(level + 1, 63) - 1, slope)
    line = (model.mean(27.0, 3.6, level, slope) - model.mean(27.0, 3.0, level, slope)) / 0.6
    print(f"note: {model.runs} model runs")
    print(f"trim_slope_code = {slope}")
    print(f"trim_level_code = {level}")
    print(f"model_drift_ppm = {procedure.box_drift_ppm(temps, [row[0] for row in rows]):.3f}")
    print(f"level_step_mv = {step * 1e3:.5f}")
    print(f"line_mv_v = {line * 1e3:.4f}")
    print(f"worst_temp_c = {worst:g}")
    print(f"blocks_s = {blocks_s:.1f}")
    print(f"transistors_s = {transistors_s:.1f}")
    print(f"err_mv = {err_mv:.4f}")


if __name__ == "__main__":
    main()

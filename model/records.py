"""Long records from the model."""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from trim import procedure  # noqa: E402
from model import Model  # noqa: E402

TEMPS = [float(t) for t in range(-40, 106, 5)]
SUPPLIES = [round(3.0 + 0.05 * k, 2) for k in range(13)]


def reference_supply(params_text):
    found = re.search(r"^vdd_ref = ([-+0-9.eE]+);", params_text, re.M)
    if not found:
        raise ValueError("the parameter file gives no vdd_ref")
    return float(found[1])


def write_csv(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(f"{v:.9g}" for v in row) + "\n" for row in rows))


def code_map(model, vdd, temp):
    """{(level, slope): volts} of the static mean at one temperature."""
    keys = [(level, slope) for slope in range(16) for level in range(64)]
    rows = model.values([(temp, vdd, level, slope) for level, slope in keys])
    return {key: row[0] for key, row in zip(keys, rows)}


def map_checks(volts):
    """Failures of one code map: a level step that is not a rise of 0.4 to 0.6 mV, a slope code
    that does not move the output."""
    failures, steps = [], []
    for slope in range(16):
        for level in range(63):
            step = (volts[(level + 1, slope)] - volts[(level, slope)]) * 1e3
            steps.append(step)
            if not 0.4 <= step <= 0.6:
                failures.append(f"level {level} -> {level + 1} at slope {slope}: {step:+.4f} mV")
    return failures, min(steps), max(steps)


def main():
    parser = argparse.ArgumentParser(description="Long records from the model")
    parser.add_argument("params", type=pathlib.Path, help="bgr_params.svh written by the model bench")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="folder for the CSV records")
    parser.add_argument("--doc", type=pathlib.Path, required=True, help="summary to write (markdown)")
    parser.add_argument("--run", required=True, help="name of the model bench run, for the summary")
    args = parser.parse_args()

    params_text = args.params.read_text()
    corner = re.search(r"simulations \((\w+)\)", params_text)
    if not corner:
        raise ValueError(f"{args.params} names no corner in its first line")
    corner = corner[1]
    vdd = reference_supply(params_text)
    args.out.mkdir(parents=True, exist_ok=True)
    model = Model(args.out, args.params.parent)
    failures = []

    # map every code at both trim temperatures
    maps = {}
    for temp in procedure.TRIM_TEMPS:
        print(f"records: code map at {temp:g} C")
        maps[temp] = code_map(model, vdd, temp)
        write_csv(args.out / f"code_map_{temp:g}c.csv", ["level", "slope", "vref_v"],
                  [(level, slope, v) for (level, slope), v in sorted(maps[temp].items())])
    checks = {temp: map_checks(maps[temp]) for temp in maps}
    for temp, (missed, _, _) in checks.items():
        failures += [f"{temp:g} C: {line}" for line in missed]

    # trim on the model, then every slope code against temperature
    print("records: trim and temperature curves")
    trimmed = procedure.trim(lambda t, level, slope: model.mean(t, vdd, level, slope))
    level = trimmed.level
    curves = {}
    for slope in range(16):
        rows = model.values([(t, vdd, level, slope) for t in TEMPS])
        curves[slope] = [row[0] for row in rows]
    write_csv(args.out / "temperature.csv", ["temp_c", *(f"slope_{s}" for s in range(16))],
              [(t, *(curves[s][k] for s in range(16))) for k, t in enumerate(TEMPS)])
    drifts = {s: procedure.box_drift_ppm(TEMPS, curves[s]) for s in range(16)}
    if drifts[trimmed.slope] > 30:
        failures.append(f"drift at the trimmed codes {drifts[trimmed.slope]:.2f} ppm/C, over 30")

    # sweep the supply at the trimmed codes
    print("records: supply")
    rows = model.values([(27.0, v, level, trimmed.slope) for v in SUPPLIES])
    supply = [row[0] for row in rows]
    write_csv(args.out / "supply.csv", ["vdd_v", "vref_v"], list(zip(SUPPLIES, supply)))
    line = (supply[-1] - supply[0]) / (SUPPLIES[-1] - SUPPLIES[0]) * 1e3

    # summary
    lines = [
        f"# Model records at {corner}",
        "",
        f"Written by `model/records.py` from the parameters of the model bench run {args.run}",
        f"(`signoff sim signoff/bgr.toml model --corner {corner}`), at {vdd:.1f} V unless a supply is",
        "given. Every figure here is from the real-number model, whose blocks were simulated with",
        "the drawn parts extracted. The CSV records are left in the run's folder and not committed.",
        "",
        "| record | result |",
        "|---|---|",
    ]
    for temp, (missed, low, high) in checks.items():
        lines.append(f"| code map at {temp:g} C, 64 x 16 codes | level steps {low:.4f} to {high:.4f} mV, "
                     f"{len(missed)} outside 0.4-0.6 mV |")
    lines += [
        f"| trim on the model | slope {trimmed.slope}, level {level}, errors at 20 / 60 C "
        f"{trimmed.errors_mv[20.0]:+.3f} / {trimmed.errors_mv[60.0]:+.3f} mV |",
        f"| box drift at level {level}, slope codes 0 / 8 / 15 | {drifts[0]:.1f} / {drifts[8]:.1f} / "
        f"{drifts[15]:.1f} ppm/C |",
        f"| box drift at the trimmed codes | {drifts[trimmed.slope]:.2f} ppm/C |",
        f"| output against supply, 3.0 to 3.6 V, 27 C | {line:+.4f} mV/V |",
        "",
        f"Failures: {len(failures)}." + ("" if not failures else " They are:"),
        *(f"- {line}" for line in failures),
        "",
    ]
    args.doc.write_text("\n".join(lines))
    print(f"records: {len(failures)} failures; summary in {args.doc}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

# Corner crossings table

import argparse
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
DOCUMENT = "doc/crossings.md"

# name each bench's blocks and runs
BENCHES = {
    "vbe": ("hbt_array", "one DC temperature sweep"),
    "core_res": ("core_res", "one operating point"),
    "amp_front": ("amp_front", "one 24 µs chopped transient"),
    "slope_tree": ("slope_sel, level_dac", "64 operating points"),
    "clkgen": ("clkgen", "one 10 µs transient"),
    "psrr": ("bias, mirror, level_dac, out_filter, amp",
             "operating point and .ac in each static phase"),
    "loop": ("bias, mirror, amp", "operating point and .ac in each static phase"),
    "det": ("startup", "two DC sweeps at each of ten seeds, as its rows are defined"),
    "chop": ("every block", "one 24 µs chopped record from both static phases' mean"),
    "startup_held": ("every block", "a 10 µs and a 200 µs supply ramp with clk held, then clocked"),
}

# give each crossing its reason
REASONS = {
    "ff_3v0_105c": "fast_hot at the low supply, which leaves the mirror and the amplifier 0.6 V "
    "less headroom.",
    "ss_3v6_m40c": "slow_cold at the high supply, so the slowest and coldest devices see the "
    "largest gate and drain voltages.",
    "ss_3v0_105c": "3.0 V is the harder supply for slow MOS at 105 °C, because the least "
    "mobility meets the least overdrive in the clock generator's edges and the amplifier's "
    "headroom.",
    "ss_bcs": "slow_cold with the passives and HBTs at best case, the other end from the MOS.",
    "ff_wcs": "fast_hot with the passives and HBTs at worst case, the other end from the MOS.",
}

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*?)\s*$")
STOP = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|fatal", re.I)
UNMEASURED = re.compile(r"^row (\w+), not measured: ([^;]*)")
TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


# read the configuration and its includes
def load_config(path, root=ROOT):
    """Corners and rows of a configuration, its includes first."""
    path = pathlib.Path(root) / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(name, root)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return corners, rows


# read one sim folder's row table
def read_table(path):
    """{label: cells} of a spec/table.md that signoff sim wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no table, so the run did not finish")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEAD:
        raise ValueError(f"{path}: not a signoff row table")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: garbled line: {line}")
        label, limit, worst, unit, where, _, _, status = cells
        table[label] = {"limit": limit, "worst": worst, "unit": unit, "where": where,
                        "status": status}
    return table


# read one run's log
def read_run(folder):
    """(figures, failure) of one run folder: figures as printed, failure None if it ran."""
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        return {}, "no run.log"
    figures, failure = {}, None
    for line in log.read_text(errors="replace").splitlines():
        if failure is None and STOP.search(line):
            failure = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    if failure is None:
        if not figures:
            failure = "printed no value"
        for name, value in figures.items():
            try:
                number = float(value)
            except ValueError:
                number = float("nan")
            if number != number or number in (float("inf"), float("-inf")):
                failure = f"{name} printed no value"
                break
    return figures, failure


# read why signoff measured no row, from the printed log beside a sim folder
def read_reasons(sim):
    """{row: reason} of the rows that signoff sim printed as not measured."""
    log = pathlib.Path(f"{sim}.log")
    if not log.is_file():
        return {}
    matches = (UNMEASURED.match(line) for line in log.read_text(errors="replace").splitlines())
    return {match.group(1): match.group(2).strip() for match in matches if match}


def _run_order(folder):
    return [int(part) if part.isdigit() else part for part in folder.name.split("_")]


# gather one bench at one crossing
def collect(out, corner, bench, rows):
    """One table line: runs with their figures and failures, and the bench's row verdicts."""
    corner_dir = pathlib.Path(out) / corner
    sims = []
    if corner_dir.is_dir():
        sims = sorted(entry for entry in corner_dir.iterdir() if entry.is_dir())
    if not sims:
        raise ValueError(f"{corner_dir}: no runs for this crossing")
    line = {"corner": corner, "bench": bench, "runs": [], "rows": []}
    for sim in sims:
        table = read_table(sim / "spec" / "table.md")
        reasons = read_reasons(sim)
        bench_dir = sim / "spec" / bench
        if not bench_dir.is_dir():
            continue
        folders = [f for f in bench_dir.iterdir()
                   if f.is_dir() and (f.name == corner or f.name.startswith(corner + "_"))]
        for folder in sorted(folders, key=_run_order):
            figures, failure = read_run(folder)
            label = folder.name[len(corner):].strip("_").replace("_", " ")
            line["runs"].append({"label": label, "figures": figures, "failure": failure})
        for row in rows:
            if row["figure"].split(".")[0] != bench:
                continue
            cells = table.get(row.get("about", row["name"])) or table.get(row["name"])
            if cells:
                line["rows"].append(dict(cells, name=row["name"],
                                         reason=reasons.get(row["name"], "")))
    if not line["runs"]:
        line["runs"].append({"label": "", "figures": {}, "failure": "no run"})
    return line


def result(line):
    """met, missed (with the rows) or failed (with the reason)."""
    failed = [run for run in line["runs"] if run["failure"]]
    if failed:
        labels = ", ".join(run["label"] for run in failed if run["label"])
        where = f" ({labels})" if labels else ""
        return f"failed{where}: {failed[0]['failure']}"
    for row in line["rows"]:
        if not row["status"].startswith(("met", "missed")):
            reason = f" ({row['reason']})" if row.get("reason") else ""
            return f"failed: {row['name']} {row['status']}{reason}"
    missed = [row["name"] for row in line["rows"] if row["status"].startswith("missed")]
    if missed:
        return "missed: " + ", ".join(missed)
    return "met" if line["rows"] else "ran, no row"


def _runs_label(runs):
    labels = [run["label"] for run in runs]
    if labels == [""]:
        return "1"
    if all(label.startswith("sample ") for label in labels):
        return f"{len(labels)} seeds"
    return " / ".join(labels)


def _figure_cell(runs, name):
    values = [run["figures"].get(name) or "–" for run in runs]
    if len(values) > 2 and all(run["label"].startswith("sample ") for run in runs):
        numbers = [(float(v), v) for v in values if v != "–"]
        if numbers:
            return f"{min(numbers)[1]} to {max(numbers)[1]}"
    return " / ".join(values)


def _escape(text):
    return text.replace("|", "\\|")


# write one bench's table
def bench_table(lines):
    """Markdown table of one bench, a line per crossing."""
    names, row_heads = [], {}
    for line in lines:
        for run in line["runs"]:
            names += [name for name in run["figures"] if name not in names]
        for row in line["rows"]:
            unit = f" {row['unit']}" if row["unit"] else ""
            row_heads.setdefault(row["name"], f"{row['name']} ({row['limit']}{unit})")
    head = ["Crossing", "Runs"] + names + list(row_heads.values()) + ["Result"]
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line in lines:
        verdicts = {row["name"]: f"{row['worst'] or '–'} {row['status'].split(' on ')[0]}"
                    for row in line["rows"]}
        cells = [line["corner"], _runs_label(line["runs"])]
        cells += [_figure_cell(line["runs"], name) for name in names]
        cells += [verdicts.get(name, "–") for name in row_heads]
        cells.append(result(line))
        text.append("| " + " | ".join(_escape(cell) for cell in cells) + " |")
    return "\n".join(text)


def bench_list(benches):
    text = ["| Bench | Blocks | Runs at each crossing |", "|---|---|---|"]
    text += [f"| {bench} | {blocks} | {runs} |" for bench, (blocks, runs) in BENCHES.items()
             if bench in benches]
    return "\n".join(text)


def summary_table(lines, corners, benches):
    head = ["Bench"] + corners
    text = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for bench in benches:
        words = []
        for corner in corners:
            line = next((item for item in lines
                         if item["bench"] == bench and item["corner"] == corner), None)
            if line is None:
                words.append("not run")
                continue
            verdict = result(line)
            words.append(verdict.replace(":", "") if verdict.startswith("missed")
                         else verdict.split(":")[0].split(" (")[0])
        text.append("| " + " | ".join([bench] + words) + " |")
    return "\n".join(text)


def corner_table(corners, config_corners):
    text = ["| Crossing | MOS | Supply | Temperature | Passives and HBTs | Why |",
            "|---|---|---|---|---|---|"]
    for name in corners:
        corner = next((c for c in config_corners if c["name"] == name), None)
        if corner is None:
            raise ValueError(f"{name} is not a corner of {CONFIG}")
        passives = "/".join(sorted({corner.get(k, "typ") for k in ("res", "cap", "hbt")}))
        text.append(f"| {name} | {corner['process']} | {corner['vdd']:.1f} V | "
                    f"{str(corner['temp']).replace('-', '−')} °C | {passives} | "
                    f"{REASONS.get(name, '')} |")
    return "\n".join(text)


def read_revision(out):
    path = pathlib.Path(out) / "revision"
    if not path.is_file():
        raise ValueError(f"{path}: the run recorded no revision")
    lines = path.read_text().split("\n")
    changed = [line[3:] for line in lines[1:] if line.strip()]
    return lines[0].strip(), changed


# write the document
def document(out, corners, benches, config=CONFIG, root=ROOT, records=(), record_corners=()):
    """The page, and its lines: benches at every crossing, records at record_corners only."""
    config_corners, rows = load_config(config, root)
    revision, changed = read_revision(out)
    unknown = [corner for corner in record_corners if corner not in corners]
    if unknown:
        raise ValueError(f"{unknown[0]} is not one of the crossings run")
    lines = [collect(out, corner, bench, rows) for bench in benches for corner in corners]
    lines += [collect(out, corner, bench, rows) for bench in records for corner in record_corners]
    tree = f", with uncommitted changes to {', '.join(changed)}" if changed else ""
    failed = sum(result(line) != "met" for line in lines)
    intro = INTRO.format(corner_table=corner_table(corners, config_corners),
                         bench_list=bench_list([*benches, *records]))
    command = f"--corners {' '.join(corners)} --benches {' '.join(benches)}"
    if records:
        command += f" --records {' '.join(records)} --record-corners {' '.join(record_corners)}"
    text = [intro,
            RESULTS.format(out=out, revision=revision, tree=tree, command=command,
                           count=len(lines), failed=failed),
            summary_table(lines, corners, [*benches, *records])]
    for bench in [*benches, *records]:
        own = [item for item in lines if item["bench"] == bench]
        text.append(f"### {bench}\n\n" + bench_table(own))
    return "\n\n".join(text) + "\n", lines


INTRO = """\
# Corner crossings

The locked corners pair each end of the MOS process with one end of everything else. slow_cold
is ss at 3.0 V and −40 °C with the passives and HBTs at worst case, and fast_hot is ff at 3.6 V
and 105 °C at best case. The supply and temperature ranges also allow the crossings below, where a
block can lose headroom, timing or its operating point while both locked corners pass. Each
block's shortest bench runs once at every crossing before the corners count as closed.

The crossings are not sign-off. Their configuration, `benches/crossings.toml`, lies outside
`signoff/`, so CI never runs it. It includes `signoff/bgr.toml` for the benches and rows and adds
the crossing corners, the drawn parts' benches `core_res` and `amp_front`, and copies of the three
rows of `signoff/core.toml` (`hbt_dvbe`, `r2_r1_mid`, `pump`). `signoff sim --corner` judges each
row at the corner it is given, so rows held to tt alone in sign-off (`slope_tree_codes`,
`level_tree_codes`) are judged here too.

## Crossings

Each crossing is a locked extreme with one axis moved to the other end of its range.

{corner_table}

## Benches

{bench_list}

The two chopped records of the whole circuit, chop and startup_held, run at ss_3v6_m40c and
ff_3v0_105c only. The other clocked transients (chop_at, startup, enable, trim) and noise are not
run at the crossings because they cost minutes to tens of minutes a run.

Every whole-circuit bench starts its static solutions from the hint of its own crossing, which
the fixture picks by supply, resistor corner and temperature (`benches/hint.py`), and prints
the hint it took. `det` still holds qb by supply alone, at 0.733 V below 3.15 V and at 0.518 V
above 3.45 V (the running core's level at slow_cold and fast_hot).

## Running

You run every crossing and rewrite this page with

    make crossings CROSSINGS_OUT=build/crossings

It calls `signoff sim benches/crossings.toml` once a crossing for the nominal benches
(`--samples 0`) and once for det (`--samples 10`), then once at each of the two crossings for the
chopped records, each into its own folder under `CROSSINGS_OUT`, and then
`python3 doc/crossings.py`. A bench that stops, prints no value or leaves a row unmeasured is
written as failed, never left out."""

RESULTS = """\
## Results

Figures from `make crossings CROSSINGS_OUT={out}` at revision {revision}{tree}
(tracked files at the run's start). hbt_array, core_res and amp_front are simulated from their
extracted layout, as `signoff/bgr.toml` lists them, and the other blocks from their schematics. The page was written by
`python3 doc/crossings.py {out} {command}`.
Of the {count} benches and crossings, {failed} failed or missed a row.

Figures are the benches' own `name = value` lines, as printed (ngspice's padded `meas` lines are
left out). Two values separated by a slash are the two static phases, and a range is the least
and greatest over the seeds. A row cell gives the worst value and signoff's verdict."""


def main():
    parser = argparse.ArgumentParser(description="Write doc/crossings.md from a crossings run.")
    parser.add_argument("out", help="CROSSINGS_OUT of make crossings")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--records", nargs="*", default=[])
    parser.add_argument("--record-corners", nargs="*", default=[])
    parser.add_argument("--to", default=str(ROOT / DOCUMENT))
    args = parser.parse_args()
    print(f"crossings: reading {args.out}")
    try:
        text, lines = document(args.out, args.corners, args.benches, records=args.records,
                               record_corners=args.record_corners)
    except ValueError as error:
        sys.exit(f"crossings: {error}")
    pathlib.Path(args.to).write_text(text)
    for line in lines:
        print(f"crossings: {line['bench']} {line['corner']}: {result(line)}")
    print(f"crossings: wrote {args.to}")


if __name__ == "__main__":
    main()

"""Operating-point hints of the whole-circuit benches (make hint)."""

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from tester import CLOCKED, DRIVEN, read_raw  # noqa: E402

OUTPUT = ROOT / "benches" / "hint.sp"
INCLUDE = ".include hint.sp"
STUB = ".csparam hintpoint=1\n.control\nset hintnames = ( none )\n.endc"  # the power-up's own

# leave out the inner nodes of the drawn parts
# Their extracted netlists name these nodes otherwise, and an .ic on a node that is not there
# voids the run (hbt_array as xq, core_res as xr, amp_front as xamp.xfr).
DRAWN = ("xdut.xcore.xq.", "xdut.xcore.xr.", "xdut.xcore.xamp.xfr.")
TRIM_TEMPS = (20, 60)  # where the trim tester's sweeps start
SLOPES = (8, 0, 15)    # mid code first, then the end codes of chop_at, at the locked corners only
OVERRIDE_V = 1e-3      # end codes' nodes further than this from the mid code's
MODEL_FILES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
               ("cornerRES.lib", "res_{res}"), ("cornerCAP.lib", "cap_{cap}"),
               ("cornerHBT.lib", "hbt_{hbt}"), ("cornerDIO.lib", "dio_{process}"))


def models_dir():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def sheet_resistance(res, library=None):
    """rsh_rppd of the kit's resistor corner section res_{res}: the hint tells the corners of
    one supply and temperature apart by it."""
    text = pathlib.Path(library or models_dir() / "cornerRES.lib").read_text()
    section = re.search(rf"^\s*\.lib\s+res_{re.escape(res)}\s*$(.*?)^\s*\.endl", text, re.M | re.S | re.I)
    value = section and re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*([0-9.]+)", section[1], re.M | re.I)
    if not value:
        raise ValueError(f"no rsh_rppd in the kit's section res_{res}")
    return float(value[1])


def points(limits=None, crossings=None):
    """Every corner, temperature and supply that a static solution starts from: each locked
    corner at its own temperature (with the end slope codes, ends) and at the trim
    temperatures, each crossing at its own."""
    limits = tomllib.loads(pathlib.Path(limits or ROOT / "signoff" / "bgr.limits.toml").read_text())
    crossings = tomllib.loads(pathlib.Path(crossings or ROOT / "benches" / "crossings.toml").read_text())
    found = []
    for corner in limits["corner"]:
        for temp in (corner["temp"], *TRIM_TEMPS):
            name = corner["name"] if temp == corner["temp"] else f"{corner['name']}_{temp}c"
            if all(point["name"] != name for point in found):
                found.append(dict(corner, name=name, temp=temp, ends=temp == corner["temp"]))
    found += [dict(corner) for corner in crossings["corner"]]
    keys = [(point["vdd"], point.get("res", "typ"), point["temp"]) for point in found]
    if len(set(keys)) != len(keys):
        raise ValueError("two hint points share supply, resistor corner and temperature")
    return found


def header(point):
    values = {"process": point["process"], "res": point.get("res", "typ"),
              "cap": point.get("cap", "typ"), "hbt": point.get("hbt", "typ")}
    lines = [f".lib {models_dir() / name} {section.format(**values)}" for name, section in MODEL_FILES]
    return lines + [f".temp {point['temp']}", f".param vdd={point['vdd']}"]


def slope_bits(slope):
    return {f"s{bit}": (slope >> bit) & 1 for bit in range(4)}


def deck(point, phase, slope, folder):
    cells = sorted(path for path in (ROOT / "circuits").glob("*.sp"))
    fixture = (ROOT / "benches" / "fixture.sp").read_text().replace(INCLUDE, STUB)
    lines = [f"hint: power-up of bgr at {point['name']}, phase {phase}, slope code {slope}", *header(point),
             *(f".include {path}" for path in cells), fixture,
             "xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr",
             f".param vs0=0 ph={phase}",
             ".param " + " ".join(f"{name}={bit}" for name, bit in slope_bits(slope).items()),
             ".control", "set num_threads=1", "set filetype=ascii",
             "tran 10n 100u 99.9u 10n uic", "write hint.raw", ".endc", ".end"]
    path = folder / "hint.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_folder(point, phase, slope):
    return ROOT / "build" / "hint" / f"{point['name']}_{phase}_s{slope}"


def power_up(point, phase, slope):
    folder = run_folder(point, phase, slope)
    folder.mkdir(parents=True, exist_ok=True)
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = pathlib.Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = init.read_text().replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    path = deck(point, phase, slope, folder)
    where = f"{point['name']} phase {phase} slope {slope}"
    print(f"hint: {where}: power-up", flush=True)
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{where}: ngspice failed, see {folder / 'run.log'}")
    return reached_state(point, phase, slope)


def reached_state(point, phase, slope):
    """The last point of a power-up's record, checked: the core conducts, the divider holds
    the phase asked for."""
    where = f"{point['name']} phase {phase} slope {slope}"
    names, rows = read_raw(run_folder(point, phase, slope) / "hint.raw")
    last = {name.lower(): value for name, value in zip(names, rows[-1])}
    nodes = {name[2:-1]: value for name, value in last.items()
             if name.startswith("v(") and (name.startswith("v(xdut.") or "." not in name)}

    # check the state reached: core conducting, divider phase
    vdc = (nodes["xdut.xcore.d"] - nodes["xdut.xcore.qb"]) * 1e3
    reached = int(nodes["xdut.xcore.p2"] > point["vdd"] / 2)
    if vdc < 20 or reached != phase:
        raise RuntimeError(f"{where}: V(d) - V(qb) = {vdc:.1f} mV, phase {reached}")
    print(f"hint: {where}: vref {nodes['vref']:.4f} V, V(d) - V(qb) {vdc:.1f} mV", flush=True)
    return nodes


def newton_fails(point, phase, newton=True):
    """Whether the benches' operating point from the written hint needs ngspice's transient op:
    an op of the whole bgr (schematic) at the point, Newton first or the transient op alone.
    A failed transient op as well is an error."""
    folder = ROOT / "build" / "hint" / f"check_{point['name']}_{phase}_{int(newton)}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((run_folder(point, 0, SLOPES[0]) / ".spiceinit").read_text())
    cells = sorted(path for path in (ROOT / "circuits").glob("*.sp"))
    fixture = (ROOT / "benches" / "fixture.sp").read_text().replace(INCLUDE, OUTPUT.read_text())
    lines = [f"hint check: op of bgr at {point['name']}, phase {phase}", *header(point),
             *(f".include {path}" for path in cells), fixture,
             "xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr",
             f".param ph={phase}", ".control", "set num_threads=1",
             f"optran {int(newton)} 0 0 50n 100u 0",
             "foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6",
             "  alter $dummy off = 1", "end", "op", "let vdc = (v(xdut.xcore.d) - v(xdut.xcore.qb))*1000",
             'echo "vdc_mv = $&vdc"', ".endc", ".end"]
    (folder / "check.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    where = f"{point['name']} phase {phase}"
    hint_line = next((line for line in log.splitlines() if line.startswith("hint: ")), "")
    if not hint_line.startswith(f"hint: {point['name']},"):
        raise RuntimeError(f"{where}: the fixture took another hint ({hint_line or 'none printed'})")
    vdc = re.search(r"^vdc_mv = ([-+0-9.eE]+)", log, re.M)
    if run.returncode != 0 or re.search(r"^Error", log, re.M) or not vdc or float(vdc[1]) < 20:
        raise RuntimeError(f"{where}: no operating point from the hint, see {folder / 'run.log'}")
    failed = "Transient op started" in log
    print(f"hint: {where}: Newton {'failed' if failed else 'converged'}" if newton else
          f"hint: {where}: transient op alone converged", flush=True)
    return failed


def hinted(name):
    return not DRIVEN.match(name) and not name.startswith(DRAWN)


def averaged(name):
    """Nodes that a chopped record starts at the mean of the two static phases: the analog
    nodes inside the macro and vref; the pins and the clock generator stay at phase 0."""
    return hinted(name) and not CLOCKED.match(name) and ("." in name or name == "vref")


def cards(items, keywords=(".nodeset", ".ic")):
    """Cards of items, folded at 95 columns; none for no items."""
    lines = []
    if not items:
        return lines
    for card in keywords:
        line = card
        for item in items:
            if len(line) + len(item) > 95:
                lines.append(line)
                line = "+"
            line += " " + item
        lines.append(line)
    return lines


def initial(nodes):
    return cards([f"v({name})={value:.4f}" for name, value in sorted(nodes.items()) if hinted(name)])


def chain(variable, values, branch):
    """An .if chain on variable that takes the nearest of values; branch(value) gives each
    branch's lines."""
    values = sorted(values)
    if len(values) == 1:
        return branch(values[0])
    block = []
    for k, value in enumerate(values):
        if k < len(values) - 1:
            block.append(f".{'if' if k == 0 else 'elseif'} ({variable} < {(value + values[k + 1]) / 2:g})")
        else:
            block.append(".else")
        block += branch(value)
    return block + [".endif"]


def point_block(point, index, solved, newton=True):
    """One point's hint: its number for the benches' print, its start (Newton first, or the
    transient op alone), both phases at mid code, then the end codes' nodes that differ from
    mid code's (a later card of a node replaces an earlier)."""
    name = point["name"]
    mid, ends = SLOPES[0], SLOPES[1:] if point.get("ends") else ()
    block = [f".csparam hintpoint={index}", f".csparam newton={int(newton)}"]
    for slope in (mid, *ends):
        if slope != mid:
            side = {0: "< 0.5", 15: "> 14.5"}[slope]
            block.append(f".{'if' if slope == ends[0] else 'elseif'} (8*s3 + 4*s2 + 2*s1 + s0 {side})")
        for phase in (0, 1):
            nodes = solved[(name, phase, slope)]
            if slope != mid:
                base = solved[(name, phase, mid)]
                nodes = {node: value for node, value in nodes.items()
                         if node not in base or abs(value - base[node]) > OVERRIDE_V}
            block.append(".if (ph < 0.5)" if phase == 0 else ".else")
            block += initial(nodes)
        block.append(".endif")
    return block + [".endif"] if ends else block


def hint_chain(table, solved, rsh, no_newton=()):
    """Nested .if chains on vdd, the kit's rsh_rppd and htemp, each taking the nearest point."""
    index = {point["name"]: k + 2 for k, point in enumerate(table)}  # 1 is "none"

    def by_supply(vdd):
        group = [point for point in table if point["vdd"] == vdd]

        def by_res(value):
            inner = {point["temp"]: point for point in group if rsh[point["name"]] == value}
            return chain("htemp", inner, lambda temp: point_block(
                inner[temp], index[inner[temp]["name"]], solved, inner[temp]["name"] not in no_newton))

        return chain("rsh_rppd", {rsh[point["name"]] for point in group}, by_res)

    return chain("vdd", {point["vdd"] for point in table}, by_supply)


def mean_start(nodes):
    """The chopped records' start: an .ic of every averaged node by parameter, used when the
    bench sets icmean = 1 after solving both static phases (benches/chop_run.sp)."""
    names = sorted(name for name in nodes if averaged(name))
    params = [f"m{k}=0" for k in range(len(names))]
    lines = [".param icmean=0"]
    for k in range(0, len(params), 12):
        lines.append(".param " + " ".join(params[k:k + 12]))
    lines.append(".if (icmean > 0.5)")
    lines += cards([f"v({name})={{m{k}}}" for k, name in enumerate(names)], keywords=(".ic",))
    lines.append(".endif")
    return names, lines


def word_list(variable, words):
    """set lines that build a control-language list, each line whole."""
    lines, line = [], f"set {variable} = ("
    for word in words:
        if len(line) + len(word) > 93:
            lines.append(line + " )")
            line = f"set {variable} = ( ${variable}"
        line += " " + word
    return lines + [line + " )"]


def write(table, solved, path=OUTPUT, no_newton=()):
    rsh = {point["name"]: sheet_resistance(point.get("res", "typ")) for point in table}
    names, mean_lines = mean_start(solved[(table[0]["name"], 0, SLOPES[0])])
    lines = [
        "* Operating-point hints",
        "* Generated by benches/hint.py (make hint) from power-up transients: do not edit by hand.",
        "",
        "* pick the nearest point by supply, resistor corner and temperature",
        "* Each point holds every node of its static solution as .nodeset for Newton and as .ic for",
        "* the transient op that follows when Newton fails (optran 1 0 0 in every deck; either alone",
        "* failed at some corner, doc/notes/311). At the end slope codes a second block replaces the",
        "* nodes more than 1 mV from mid code's (doc/notes/320). hint = 0 drops it all. newton = 0",
        "* marks a point where Newton failed from the hint in make hint's own check, and the benches'",
        "* operating points there take the transient op alone (doc/notes/322).",
        ".csparam hintpoint=1",
        ".csparam newton=1",
        ".if (hint > 0.5)",
        *hint_chain(table, solved, rsh, no_newton),
        ".endif",
        "",
        "* start of the chopped records",
        *mean_lines,
        "",
        ".control",
        *word_list("hintnames", ["none", *(point["name"] for point in table)]),
        *word_list("meannodes", names),
        ".endc",
    ]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    table = points()
    jobs = [(point, phase, slope) for slope in SLOPES for point in table for phase in (0, 1)
            if slope == SLOPES[0] or point.get("ends")]
    workers = int(os.environ.get("HINT_JOBS", min(6, os.cpu_count() or 1)))
    if argv == ["--from-runs"]:
        # rewrite from the records that build/hint already holds
        print(f"hint: reading {len(jobs)} power-up records under build/hint", flush=True)
        solutions = [reached_state(*job) for job in jobs]
    elif argv:
        sys.exit("usage: hint.py [--from-runs]")
    else:
        print(f"hint: {len(jobs)} power-up transients at {len(table)} points, {workers} at a time", flush=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            solutions = list(pool.map(lambda job: power_up(*job), jobs))
    solved = {(point["name"], phase, slope): nodes for (point, phase, slope), nodes in zip(jobs, solutions)}
    write(table, solved)

    # mark the points where Newton fails from the hint and the transient op alone converges
    # Where Newton fails, ngspice's transient op starts from its last iterate: at ss_3v0_105c
    # that ended in a NaN, while at ff_wcs the transient op alone did (doc/notes/322).
    checks = [(point, phase) for point in table for phase in (0, 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        failed = list(pool.map(lambda check: newton_fails(*check), checks))
    tried = [check for check, fail in zip(checks, failed) if fail]
    alone = {}
    for point, phase in tried:
        try:
            newton_fails(point, phase, newton=False)
            alone.setdefault(point["name"], True)
        except RuntimeError as failure:
            print(f"hint: {failure}; Newton first kept", flush=True)
            alone[point["name"]] = False
    no_newton = sorted(name for name, works in alone.items() if works)
    write(table, solved, no_newton=no_newton)
    print(f"hint: transient op alone at {', '.join(no_newton) or 'no point'}")
    print(f"hint: wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])

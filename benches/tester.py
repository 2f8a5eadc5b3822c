"""Transistor tester of the trim bench: the procedure's measure() against the whole bgr."""

import math
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "@@done@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONDUCTING_MV = 20.0  # V(d) - V(qb) below this: Q2 off, a dead core (DR5)
STEPS_K = (1.0, 5.0)  # temperature steps of the continuation
START_STEP_K = 5.0    # the sweeps start on this grid


class SimulationError(RuntimeError):
    """ngspice failed, answered nothing, or gave no number where one was asked for."""


def code_params(level, slope):
    """alterparam assignments for the code bits (l5..l0, s3..s0)."""
    if not (0 <= level < 64 and 0 <= slope < 16) or int(level) != level or int(slope) != slope:
        raise ValueError(f"codes out of range: level {level!r}, slope {slope!r}")
    bits = {f"l{b}": (level >> b) & 1 for b in range(6)} | {f"s{b}": (slope >> b) & 1 for b in range(4)}
    return bits


def parse_value(lines, name):
    """The number of the last 'name = number' line, or SimulationError."""
    found = None
    for line in lines:
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", line, re.I)
        if match:
            found = float(match[1])
    if found is None or not math.isfinite(found):
        raise SimulationError(f"no value of {name} in ngspice's answer: {' | '.join(lines[-6:])}")
    return found


def read_raw(path):
    """An ngspice ascii rawfile: (names, rows), rows a list of lists of floats, one a point."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split()[-1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (OSError, StopIteration, ValueError, IndexError) as exc:
        raise SimulationError(f"unreadable rawfile {path}: {exc}") from None
    if len(values) != count * points or points == 0:
        raise SimulationError(f"rawfile {path}: {len(values)} values for {count} variables x {points} points")
    rows = [values[k * count:(k + 1) * count] for k in range(points)]
    if not all(math.isfinite(v) for row in rows for v in row):
        raise SimulationError(f"rawfile {path} holds a value that is not finite")
    return names, rows


def filter_settled(vref_mean, tap_mean, r_th, r_f):
    """The level that vref heads for, from window means of vref and of the tap: the filter
    (R_f, C) is vref's only DC path and the tap's source resistance is r_th, so
    R_f C dvref/dt = tap - vref and (R_f + r_th) C dvref/dt = v_source - vref."""
    for value in (vref_mean, tap_mean, r_th, r_f):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{value!r} is not a finite number")
    if r_f <= 0 or r_th < 0:
        raise ValueError("the filter needs R_f > 0 and R_th >= 0")
    return vref_mean + (1.0 + r_th / r_f) * (tap_mean - vref_mean)


def temperature_plan(home, temps, steps=STEPS_K):
    """The dc temperature sweeps that reach every one of temps from home: [(start, stop, step)],
    at most one down and one up, in the largest of steps that lands on every temperature."""
    temps = sorted(set(float(t) for t in temps))
    fits = [s for s in steps if all(abs((t - home) / s - round((t - home) / s)) < 1e-9 for t in temps)]
    if not fits:
        raise ValueError(f"{temps} are not whole steps of {min(steps):g} K from {home} C")
    step = max(fits)
    plan = []
    if min(temps) < home:
        plan.append((home, min(temps), -step))
    if max(temps) > home or not plan:
        plan.append((home, max(temps), step))
    return plan


class SpiceTester:
    """measure(temp_c, level, slope) on the transistors; sweeps and chopped transients too.

    Static figures are kept per code and temperature; a code's temperatures are swept once
    (trim temperatures only, or -40..105 C once program() has named it the final code), and
    every later question about it is answered from what was measured."""

    def __init__(self, header, netlist, folder, log=None, trim_temps=(20.0, 60.0), sweep_temps=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        text = pathlib.Path(header).read_text()
        vdd = re.search(rf"^\s*\.param\s+vdd\s*=\s*({NUMBER})", text, re.M | re.I)
        home = re.search(rf"^\s*\.temp\s+({NUMBER})", text, re.M | re.I)
        if not vdd or not home:
            raise SimulationError(f"{header} gives no '.param vdd' or no '.temp'")
        self.vdd, self.home = float(vdd[1]), float(home[1])
        self.trim_temps = tuple(trim_temps)
        self.sweep_temps = tuple(sweep_temps) if sweep_temps else tuple(float(t) for t in range(-40, 106, 5))
        self.body = [
            "trim tester: whole bgr through the bench fixture",
            f".include {pathlib.Path(header).resolve()}",
            f".include {pathlib.Path(netlist).resolve()}",
            *(f".include {ROOT / 'circuits' / name}" for name in ("amp.sp", "bgr_core.sp", "bgr.sp")),
            f".include {ROOT / 'benches' / 'fixture.sp'}",
            "xdut vdd 0 en clk lvl5 lvl4 lvl3 lvl2 lvl1 lvl0 slp3 slp2 slp1 slp0 vref bgr",
        ]
        deck = self.folder / "tester.sp"
        deck.write_text("\n".join(self.body + [".end", ""]))
        self.log = open(log or self.folder / "tester.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set filetype=ascii")
        self.params = {}
        self.seconds = {"static": 0.0, "chopped": 0.0}
        self.loaded = None
        self.static = {}      # (level, slope) -> {temp: (v0, v1)}
        self.nodes = {}       # (level, slope, temp) -> {node: volts}, phase 0, final codes only
        self.final = set()    # codes named by program(): swept over the whole range
        self.counts = {"sweeps": 0, "points": 0, "transients": 0}

    def command(self, text):
        """Send lines to ngspice; return what it printed. An error line fails the sample."""
        self.process.stdin.write(f"{text}\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"ngspice ended while running: {text}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == MARK:
                break
            lines.append(line)
        self.log.flush()
        bad = [line for line in lines if re.search(r"(?i)\berror\b|no such vector|not found|simulation\(s\) aborted", line)]
        if bad:
            raise SimulationError(f"ngspice: {bad[0].strip()} (while: {text.splitlines()[0]})")
        return lines

    def set(self, **params):
        changed = {name: value for name, value in params.items() if self.params.get(name) != value}
        for name, value in changed.items():
            self.command(f"alterparam {name}={value}")
        self.params.update(changed)

    def reset(self):
        """Reload the circuit and set the operating-point recipe of every whole-circuit deck:
        a transient op in 50 ns steps from the hint or the .ic (no source stepping: a low
        supply loses the divider's phase)."""
        self.command("reset")
        self.command("optran 1 0 0 50n 100u 0")

    def _check(self, values, where, phase):
        """Fail unless the core conducts, the detector has released and the divider holds phase."""
        vdc = (values["v(xdut.xcore.d)"] - values["v(xdut.xcore.qb)"]) * 1e3
        run = values["v(xdut.xcore.run)"]
        reached = int(values["v(xdut.xcore.p2)"] > self.vdd / 2)
        if vdc < CONDUCTING_MV or run < self.vdd / 2 or reached != phase:
            raise SimulationError(f"false static solution ({where}, phase {phase}): V(d) - V(qb) = {vdc:.1f} mV, "
                                  f"detector run = {run:.2f} V, divider phase {reached}")

    def _load(self, nodes, name):
        """Load the tester's deck, every node in nodes held by .ic at its value."""
        deck = self.folder / name
        held = [".param hint=0", ".ic", *(f"+ v({node})={volts:.10g}" for node, volts in sorted(nodes.items()))] if nodes else []
        deck.write_text("\n".join(self.body + held + [".end", ""]))
        self.command(f"source {deck}")
        self.params = {}  # a new circuit, at the fixture's default parameters
        self.loaded = name

    # ------------------------------------------------------------------ static figures

    def program(self, level, slope):
        """The procedure's final codes: characterise them over the whole temperature range
        when first measured (the verification at 20 and 60 C then comes out of that sweep)."""
        self.final.add((level, slope))

    def _sweep(self, level, slope, phase, start, stop, step, keep_nodes):
        """One dc temperature sweep; {temp: volts of vref} (and every node if keep_nodes)."""
        if self.loaded != "static.sp":
            self._load({}, "static.sp")
        self.set(**code_params(level, slope), ph=phase, chop=0)
        self.reset()
        self.command("delete all")
        if not keep_nodes:
            self.command("save vref xdut.xcore.d xdut.xcore.qb xdut.xcore.run xdut.xcore.p2")
        raw = self.folder / "sweep.raw"
        raw.unlink(missing_ok=True)
        self.command(f"dc temp {start:g} {stop:g} {step:g}")
        self.command(f"write {raw}")
        names, rows = read_raw(raw)
        col = {name.lower(): k for k, name in enumerate(names)}
        needed = ("temp-sweep", "v(vref)", "v(xdut.xcore.d)", "v(xdut.xcore.qb)", "v(xdut.xcore.run)", "v(xdut.xcore.p2)")
        missing = [name for name in needed if name not in col]
        if missing:
            raise SimulationError(f"the sweep wrote no {missing[0]}")
        n = int(round((stop - start) / step)) + 1
        if len(rows) != n:
            raise SimulationError(f"the sweep {start:g}..{stop:g} C gave {len(rows)} points, not {n}")
        out, nodes = {}, {}
        for row in rows:
            temp = round(row[col["temp-sweep"]], 6)
            self._check({name: row[col[name]] for name in needed[2:]},
                        f"{temp:g} C, level {level}, slope {slope}", phase)
            out[temp] = row[col["v(vref)"]]
            if keep_nodes:
                nodes[temp] = {name[2:-1]: row[k] for name, k in col.items()
                               if name.startswith("v(") and "#" not in name}
        self.counts["sweeps"] += 1
        self.counts["points"] += len(rows)
        return out, nodes

    def _characterise(self, level, slope, temps):
        """Both static phases of one code at every temperature in temps (cached), by
        continuation from the grid point nearest the corner's temperature, where the fixture's
        hint holds."""
        began = time.monotonic()
        keep = (level, slope) in self.final
        curves = [{}, {}]
        for phase in (0, 1):
            for first, stop, step in temperature_plan(START_STEP_K * round(self.home / START_STEP_K), temps):
                values, nodes = self._sweep(level, slope, phase, first, stop, step, keep and phase == 0)
                curves[phase].update(values)
                for temp, volts in nodes.items():
                    self.nodes[(level, slope, temp)] = volts
        known = self.static.setdefault((level, slope), {})
        for temp in curves[0]:
            known[temp] = (curves[0][temp], curves[1][temp])
        self.seconds["static"] += time.monotonic() - began

    def static_phases(self, temp_c, level, slope):
        """(phase 0, phase 1) static outputs, volts."""
        temp = round(float(temp_c), 6)
        known = self.static.get((level, slope), {})
        if temp not in known:
            temps = set(self.trim_temps) | {temp}
            if (level, slope) in self.final:
                temps |= set(self.sweep_temps)
            self._characterise(level, slope, temps)
            known = self.static[(level, slope)]
        return known[temp]

    def measure(self, temp_c, level, slope):
        """The mean of the two static chopper phases, volts (the procedure's measure)."""
        v0, v1 = self.static_phases(temp_c, level, slope)
        return (v0 + v1) / 2

    def sweep(self, level, slope):
        """{temp: mean of both static phases} over -40..105 C (from the cache once the code
        has been programmed and verified)."""
        self.final.add((level, slope))
        missing = [t for t in self.sweep_temps if t not in self.static.get((level, slope), {})]
        if missing:
            self._characterise(level, slope, set(self.sweep_temps) | set(self.trim_temps))
        known = self.static[(level, slope)]
        return {t: sum(known[t]) / 2 for t in self.sweep_temps}

    # ------------------------------------------------------------------ chopped transients

    def chopped(self, temp_c, level, slope, settle=8e-6, window=4e-6, design=None):
        """The chopped output's settled level, volts; returns (vchop, vmean, vref_mean, lag).

        The record starts from this code's static phase-0 solution at temp_c, every node held
        by .ic and the output preset to the static mean (DR9), settles for `settle` and
        averages vref and the tap over `window`, two whole chopping periods. The filter's lag
        is taken out rather than waited for (doc/notes/106): vref's only DC path is the filter,
        so with R_th the tap's source resistance the settled level is
            mean(vref) + (1 + R_th/R_f) * (mean(tap) - mean(vref)),
        and `lag` is that correction."""
        if design is None:
            from trim import design
        v0, v1 = self.static_phases(temp_c, level, slope)
        vmean = (v0 + v1) / 2
        temp = round(float(temp_c), 6)
        nodes = self.nodes.get((level, slope, temp))
        if nodes is None:
            self.final.add((level, slope))
            self._characterise(level, slope, {temp} | set(self.trim_temps))
            nodes = self.nodes[(level, slope, temp)]
        began = time.monotonic()
        self._load(dict(nodes, vref=vmean), f"chop_{temp:g}.sp")
        self.set(**code_params(level, slope), ph=0, chop=1)
        self.reset()
        self.command(f"option temp={temp_c}")
        self.command("save vref xdut.xcore.tap")
        stop = settle + window
        self.command(f"tran 2n {stop:.9g} 0 10n")
        self.command(f"meas tran vchop avg v(vref) from={settle:.9g} to={stop:.9g}")
        self.command(f"meas tran vtap avg v(xdut.xcore.tap) from={settle:.9g} to={stop:.9g}")
        vref_mean = parse_value(self.command("print vchop"), "vchop")
        tap_mean = parse_value(self.command("print vtap"), "vtap")
        self.command("destroy all")
        settled = filter_settled(vref_mean, tap_mean, design.r_thevenin(level, temp_c), design.r_f(temp_c))
        self.seconds["chopped"] += time.monotonic() - began
        self.counts["transients"] += 1
        return settled, vmean, vref_mean, settled - vref_mean

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

"""The transistor tester: the procedure's measure() against the whole bgr in ngspice.

One ngspice process serves a whole sample (pipe mode). The deck is the sign-off header
(models, corner, seed), the cells' netlist, the parents amp and bgr, and the bench fixture
benches/fixture.sp; codes and chopper phase are parameters changed with alterparam and reset.
A mismatch sample's draw is fixed by the header's seed, so it is the same in every deck that
the process loads (checked: two decks sourced in one process and a fresh process all give the
same draw).

How the operating points are found (docs/notes/105-trim-operating-points.md): a fresh
operating point of the whole circuit converges at the corner's own temperature, where the
fixture's hint holds, but at other temperatures it often ends in nan (seen at tt: 19, 20, 20.01
and 23 C failed, 21, 25, 60 and 105 C converged) and costs 10-100 s when it does converge.
So every static figure comes from a `dc temp` sweep that starts at the corner's temperature
and walks in 1 K steps (each step converges from the last in a few Newton iterations, about
0.1 s); one sweep per chopper phase and direction gives every temperature of one code. A
chopped transient at temperature T starts from that sweep's solution at T: every circuit node
is held by .ic at its phase-0 value (vref at the mean of the two phases: the filter preset,
DR9), which makes the transient's operating point converge at once at any temperature.
"""

import math
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "@@done@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONDUCTING_MV = 20.0  # V(d) - V(qb) below this: Q2 off, a dead core (DR5)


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


def temperature_plan(home, temps):
    """The dc temperature sweeps that reach every one of temps from home in 1 K steps:
    [(start, stop, step)], at most one down and one up. Each temp must be home + an integer."""
    temps = sorted(set(float(t) for t in temps))
    for t in temps:
        if abs((t - home) - round(t - home)) > 1e-9:
            raise ValueError(f"{t} C is not an integer number of kelvin from the corner's {home} C")
    plan = []
    down = [t for t in temps if t < home]
    up = [t for t in temps if t >= home]
    if down:
        plan.append((home, min(down), -1.0))
    if up:
        plan.append((home, max(up), 1.0))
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
            f".include {ROOT / 'circuits' / 'amp.sp'}",
            f".include {ROOT / 'circuits' / 'bgr.sp'}",
            f".include {ROOT / 'benches' / 'fixture.sp'}",
            ".options method=gear reltol=1e-4",
        ]
        deck = self.folder / "tester.sp"
        deck.write_text("\n".join(self.body + [".end", ""]))
        self.log = open(log or self.folder / "tester.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set filetype=ascii")
        self.params = {}
        self.seconds = {"seed": 0.0, "static": 0.0, "chopped": 0.0}
        self.seeds = {phase: self._seed(phase) for phase in (0, 1)}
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

    def reset(self, recipe="1 0 1 100n"):
        """A fresh start (a second operating point after a first one can diverge with the
        kit's OSDI devices), with the operating-point recipe `optran RECIPE 100u 0`: flags for
        Newton, gmin stepping and source stepping, then the step of a 100 us transient op
        (eleven filter time constants at tt, nine at slow_cold). The transient op starts from
        the deck's .ic (every node of a solution already found, docs/notes/105); gmin stepping
        never converged on this circuit."""
        self.command("reset")
        self.command(f"optran {recipe} 100u 0")

    def _seed(self, phase):
        """A first solution of the whole circuit in one static phase, found without an
        operating point: power-up from a dead supply (every node at 0, `uic`), supply and
        enable ramped in 10 us, clock held (low: phase 0, high: phase 1; its source has no
        ramp, through 1 kOhm into the clock buffer's gate), mid codes, 100 us. Its last point,
        checked (core conducting, injector released), is the .ic from which that phase's
        sweeps start: {node: volts}."""
        began = time.monotonic()
        fixture = (ROOT / "benches" / "fixture.sp").read_text()
        # the phase is written into the deck: alterparam and reset before this transient
        # made it stop at 0.1 ns ('timestep too small', node vdd) at slow_cold and fast_hot
        for line, new in (("vsup vsups 0 {vdd}", "vsup vsups 0 pwl(0 0 10u {vdd})"),
                          ("ven ens 0 {vdd}", "ven ens 0 pwl(0 0 10u {vdd})"),
                          (".param ph=0 chop=0 ", f".param ph={phase} chop=0 ")):
            if fixture.count(line) != 1:
                raise SimulationError(f"benches/fixture.sp has no line '{line}' to change")
            fixture = fixture.replace(line, new)
        ramped = self.folder / f"fixture_ramp{phase}.sp"
        ramped.write_text(fixture)
        deck = self.folder / f"seed{phase}.sp"
        deck.write_text("\n".join([line if "fixture.sp" not in line else f".include {ramped}" for line in self.body]
                                  + [".end", ""]))
        self.command(f"source {deck}")
        self.params = {}
        raw = self.folder / f"seed{phase}.raw"
        raw.unlink(missing_ok=True)
        try:
            self.command("tran 10n 100u 99.5u 100n uic")
        except SimulationError as failure:
            # seen at slow_cold and fast_hot, now and then: 'timestep too small' at 0.1 ns
            # (node vdd) from the all-zero start; the operating point with the supply at 0
            # is the other way to start from a dead circuit (not yet run, docs/notes/105)
            # (signoff fails a command whose output says 'aborted': the words stay in tester.log)
            print(f"note: power-up seed, phase {phase}: the start from all zeros stopped early "
                  f"(tester.log); again without uic", flush=True)
            self.command(f"source {deck}")
            self.command("tran 10n 100u 99.5u 100n")
        self.command(f"write {raw}")
        self.command("destroy all")
        names, rows = read_raw(raw)
        last = dict(zip((name.lower() for name in names), rows[-1]))
        vdc = (last["v(xdut.d)"] - last["v(xdut.qb)"]) * 1e3
        if vdc < CONDUCTING_MV or last["v(xdut.xsu.kb)"] < self.vdd / 2:
            raise SimulationError(f"the power-up did not start the core: V(d) - V(qb) = {vdc:.1f} mV, "
                                  f"start-up kb = {last['v(xdut.xsu.kb)']:.2f} V")
        self.seconds["seed"] += time.monotonic() - began
        return {name[2:-1]: volts for name, volts in last.items() if name.startswith("v(") and "#" not in name}

    def _load(self, nodes, name):
        """Load the tester's deck with every node held by .ic at nodes' values."""
        deck = self.folder / name
        deck.write_text("\n".join(self.body + [".ic", *(f"+ v({node})={volts:.10g}" for node, volts in sorted(nodes.items())),
                                               ".end", ""]))
        self.command(f"source {deck}")
        self.params = {}  # a new circuit, at the fixture's default parameters
        self.loaded = name

    # ------------------------------------------------------------------ static figures

    def program(self, level, slope):
        """The procedure's final codes: characterise them over the whole temperature range
        when first measured (the verification at 20 and 60 C then comes out of that sweep)."""
        self.final.add((level, slope))

    def _sweep(self, level, slope, phase, start, stop, step, keep_nodes, recipe="1 0 1 100n"):
        """One dc temperature sweep; {temp: volts of vref} (and every node if keep_nodes)."""
        if self.loaded != f"static{phase}.sp":
            self._load(self.seeds[phase], f"static{phase}.sp")
        self.set(**code_params(level, slope), ph=phase, chop=0)
        self.reset(recipe)
        self.command("delete all")
        if not keep_nodes:
            self.command("save vref xdut.d xdut.qb xdut.xsu.kb")
        raw = self.folder / "sweep.raw"
        raw.unlink(missing_ok=True)
        self.command(f"dc temp {start:g} {stop:g} {step:g}")
        self.command(f"write {raw}")
        names, rows = read_raw(raw)
        col = {name.lower(): k for k, name in enumerate(names)}
        try:
            k_t, k_v, k_d, k_q, k_kb = (col[n] for n in ("temp-sweep", "v(vref)", "v(xdut.d)", "v(xdut.qb)", "v(xdut.xsu.kb)"))
        except KeyError as exc:
            raise SimulationError(f"the sweep wrote no {exc}") from None
        n = int(round((stop - start) / step)) + 1
        if len(rows) != n:
            raise SimulationError(f"the sweep {start:g}..{stop:g} C gave {len(rows)} points, not {n}")
        out, nodes = {}, {}
        for row in rows:
            temp = round(row[k_t], 6)
            vdc = (row[k_d] - row[k_q]) * 1e3
            if vdc < CONDUCTING_MV or row[k_kb] < self.vdd / 2:
                raise SimulationError(f"false static solution at {temp:g} C, phase {phase}, level {level}, slope {slope}: "
                                      f"V(d) - V(qb) = {vdc:.1f} mV, start-up kb = {row[k_kb]:.2f} V")
            out[temp] = row[k_v]
            if keep_nodes:
                nodes[temp] = {name[2:-1]: row[k] for name, k in col.items()
                               if name.startswith("v(") and "#" not in name}
        self.counts["sweeps"] += 1
        self.counts["points"] += len(rows)
        return out, nodes

    def starts(self):
        """(temperature, operating-point recipe) to start a sweep from: the corner's own
        temperature first (the fixture's hint and the seeds were taken there); a transient op
        in 100 ns steps from the seed (at fast_hot only this converged); Newton, source
        stepping and that transient op (at tt Newton or source stepping converged); a
        transient op in 10 ns steps; then the same a few kelvin away (which temperatures
        converge looked random, docs/notes/105)."""
        offsets = (0, 3, -3, 7, -7)
        temps = [self.home + k for k in offsets if -40 <= self.home + k <= 105]
        ladder = [(t, recipe) for t in temps for recipe in ("0 0 0 100n", "1 0 1 100n", "0 0 0 10n")]
        # what converged last in this run goes first (slow_cold: every sweep needed the third)
        good = getattr(self, "good_start", None)
        return ([good] if good else []) + [item for item in ladder if item != good]

    def _characterise(self, level, slope, temps):
        """Both static phases of one code at every temperature in temps (cached)."""
        began = time.monotonic()
        keep = (level, slope) in self.final
        curves = [{}, {}]
        for phase in (0, 1):
            failures = []
            for start, recipe in self.starts():
                try:
                    for first, stop, step in temperature_plan(start, temps):
                        values, nodes = self._sweep(level, slope, phase, first, stop, step, keep and phase == 0, recipe)
                        curves[phase].update(values)
                        for temp, volts in nodes.items():
                            self.nodes[(level, slope, temp)] = volts
                    self.good_start = (start, recipe)
                    break
                except SimulationError as failure:
                    # the first operating point of a sweep failed or was false: start again
                    # from the next temperature (docs/notes/105)
                    failures.append(f"from {start:g} C (optran {recipe}): {failure}")
                    print(f"note: static sweep, level {level}, slope {slope}, phase {phase}: no first operating "
                          f"point from {start:g} C with optran {recipe} (tester.log); next recipe", flush=True)
            else:
                raise SimulationError("; ".join(failures))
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

        The transient starts from the static phase-0 solution at temp_c (every node held by
        .ic at its value from this code's sweep) with the output preset to the static mean
        vmean (DR9), runs `settle`, then averages vref and the tap over `window` (whole clock
        periods, which cancel the periodic ripple). What was seen to settle, at -40 C tt with
        a 40 us record (docs/notes/106-chopped-settling.md):
        - the tap: the loop's step from the phase-0 state (|v0 - v1|/2, back with the loop's
          1.3 us) and a slower tail (~0.1 mV, ~6.5 us) as the chopped level sets in;
        - vref: the filter, which still lags the tap by ~0.6 mV e^(-t/tau) (tau 8.6 us at tt,
          11 us at slow_cold) when the chopped level is 0.6 mV from the static mean: 57 uV in
          the window 20-25 us, 0.2 mV in 12-17 us.
        The filter's lag is not waited for but taken out exactly: vref's only DC path is the
        filter, so with R_th the source resistance at the tap (trim.design),
            v_settled = mean(vref) + (1 + R_th/R_f) * (mean(tap) - mean(vref)),
        the level that vref is heading for (R_f C dvref/dt = tap - vref). Only the tap's own
        settling is then waited for: in that record the estimate from the window 8-11 us was
        6 uV below the level at 35-40 us (5-8 us: 7 uV; 12-17 us: +1 uV), so 8 us + 4 us
        leaves well under the 0.05 mV aimed at. `lag` is the correction made
        (v_settled - mean(vref)), printed so that each run shows it."""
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
        # every node is held by .ic: Newton converges at once (the transient op that the
        # sweeps use failed here at fast_hot)
        self.reset("1 0 0 10n")
        self.command(f"option temp={temp_c}")
        # itl4 = 50, abstol = 10 pA: without them this transient at fast_hot, -40 C stopped at
        # 1.75 us ('timestep too small' at Q1); benches/startup.sp uses the same. Not in the
        # deck: with them the power-up seed stopped at 0.1 ns at slow_cold and fast_hot.
        self.command("option itl4=50 abstol=1e-11")
        self.command("save vref xdut.tap")
        stop = settle + window
        self.command(f"tran 2n {stop:.9g} 0 10n")
        self.command(f"meas tran vchop avg v(vref) from={settle:.9g} to={stop:.9g}")
        self.command(f"meas tran vtap avg v(xdut.tap) from={settle:.9g} to={stop:.9g}")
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

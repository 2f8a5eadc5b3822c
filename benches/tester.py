"""Transistor tester of the trim bench."""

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
SEEDS_TRIED = 3       # nearest solved codes tried as a sweep's start, before its own op


# nodes that a source of the fixture drives: a .nodeset or .ic there fights the source (hint.py
# leaves them out; the tester's seeds held them, and Newton from an exact seed failed)
DRIVEN = re.compile(r"(patc|pat1|enp|ens|clks|vsups|[ls]\ds)$")

# clk and the clock generator, left at phase 0 in a chopped record's start
CLOCKED = re.compile(r"^(clk|xdut\.xcore\.(p[12]m?b?|xclk\..+))$")


def array_hbts(netlist_text):
    """Device names of every npn13G2 in hbt_array, as ngspice names them inside the bench."""
    block = re.search(r"^\s*\.subckt\s+hbt_array\b(.*?)^\s*\.ends", netlist_text, re.M | re.S | re.I)
    if not block:
        raise SimulationError("the netlist holds no hbt_array")
    names = [line.split()[0].lower() for line in block[1].splitlines()
             if line.strip() and not line.lstrip().startswith(("*", "+")) and re.search(r"\bnpn13g2\b", line, re.I)]
    if not names:
        raise SimulationError("hbt_array holds no npn13G2")
    return [f"q.xdut.xcore.xq.{name}.qnpn13g2" for name in names]


class SimulationError(RuntimeError):
    """ngspice failed, answered nothing, or gave no number where one was asked for."""


def code_params(level, slope):
    """alterparam assignments for the code bits (l5..l0, s3..s0)."""
    if not (0 <= level < 64 and 0 <= slope < 16) or int(level) != level or int(slope) != slope:
        raise ValueError(f"codes out of range: level {level!r}, slope {slope!r}")
    bits = {f"l{b}": (level >> b) & 1 for b in range(6)} | {f"s{b}": (slope >> b) & 1 for b in range(4)}
    return bits


def code_nodes(level, slope, vdd):
    """The code pins and their inverters' outputs at this code's levels, volts: a seed taken
    from another code keeps its analog nodes and takes these."""
    bits = code_params(level, slope)
    nodes = {}
    for name, pin, inverted in [(f"l{b}", f"lvl{b}", f"xdut.xcore.xdac.lvl{b}b") for b in range(6)] + \
                               [(f"s{b}", f"slp{b}", f"xdut.xcore.xslp.slp{b}b") for b in range(4)]:
        nodes[pin] = vdd * bits[name]
        nodes[inverted] = vdd * (1 - bits[name])
    return nodes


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


def header_corner(text):
    """(vdd, temperature) that a signoff header sets, or SimulationError."""
    vdd = re.search(rf"^\s*\.param\s+vdd\s*=\s*({NUMBER})", text, re.M | re.I)
    home = re.search(rf"^\s*\.temp\s+({NUMBER})", text, re.M | re.I)
    if not vdd or not home:
        raise SimulationError("the header gives no '.param vdd' or no '.temp'")
    return float(vdd[1]), float(home[1])


def hint_name(lines):
    """The hint's name from ngspice's answer to echo "hint = ...", or SimulationError."""
    names = [match[1] for match in (re.match(r"hint = ([A-Za-z]\w*)\s*$", line) for line in lines) if match]
    if not names:
        raise SimulationError(f"ngspice named no hint: {' | '.join(lines[-3:])}")
    return names[-1]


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


def mean_start(phase0, phase1):
    """A chopped record's start: every node at the mean of the two static phases, the clock
    generator's (CLOCKED) at phase 0. From the clock generator's nodes averaged too, Newton
    failed once at slow_cold seed 1."""
    if set(phase0) != set(phase1):
        raise ValueError(f"the phases hold different nodes: {sorted(set(phase0) ^ set(phase1))[:3]}")
    for volts in (*phase0.values(), *phase1.values()):
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise ValueError(f"{volts!r} is not a finite voltage")
    return {node: phase0[node] if CLOCKED.match(node) else (phase0[node] + phase1[node]) / 2 for node in phase0}


def start_temp(home, trim_temps):
    """Where the sweeps start: the trim temperature nearest the corner's. At slow_cold Newton
    from the hint solved 20 C and the sweep down to -40 C ran, while the sweep up from -40 C
    failed at -35 C; where the first start failed (fast_hot, the seeds) so did 60 C and the
    corner's own temperature (doc/notes/314)."""
    if not trim_temps:
        raise ValueError("no trim temperature to start the sweeps from")
    return min((float(t) for t in trim_temps), key=lambda t: (abs(t - home), t))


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
    """The procedure's measure() on the transistors, with sweeps and chopped records.

    A code's temperatures are swept once (the trim temperatures, or -40..105 C once program()
    has named it final), and later questions about it are answered from what was measured."""

    def __init__(self, header, netlist, folder, log=None, trim_temps=(20.0, 60.0), sweep_temps=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd, self.home = header_corner(pathlib.Path(header).read_text())
        self.trim_temps = tuple(trim_temps)
        self.sweep_temps = tuple(sweep_temps) if sweep_temps else tuple(float(t) for t in range(-40, 106, 5))
        self.hbts = array_hbts(pathlib.Path(netlist).read_text())
        self.all_off = False  # every HBT of the array starts off (the chopped record's last start)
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
        self.nodes = {}       # (level, slope, phase, temp) -> {node: volts}, final codes only
        self.starts = {}      # (phase, temp) -> {(level, slope): {node: volts}}, solved points
        self.start_temp = None  # where every sweep starts (_start)
        self.final = set()    # codes named by program(): swept over the whole range
        self.counts = {"sweeps": 0, "points": 0, "transients": 0}
        self.chop_starts = {}  # temp -> the start its chopped record ran from
        self.hints = set()     # the hints that static solutions started from, with temperature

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

    def _first_point(self, run):
        """Run an analysis from the hint or .ic: Newton first, then, if that fails, the transient
        op alone. Each failed where the other ran (doc/notes/311: a chopped record at -40 C ran
        only with Newton, one at 105 C only with the transient op; a failed Newton can leave a
        NaN that the transient op then meets as a singular matrix, so the second try reloads)."""
        try:
            self.reset(newton=True)
            run()
        except SimulationError as failure:
            self.log.write(f"tester: Newton start failed ({failure}); transient op alone\n")
            self.reset(newton=False)
            run()

    def reset(self, newton):
        """Reload the circuit and set the operating-point recipe: Newton from the hint (or the
        .ic) with the transient op in 50 ns steps behind it, or the transient op alone; no gmin
        or source stepping (a low supply loses the divider's phase)."""
        self.command("reset")
        self.command(f"optran {int(newton)} 0 0 50n 100u 0")

        # dummy HBTs start off (the fixture's lists, doc/notes/319)
        self.command("foreach dummy $dummies1 $dummies2 $dummies3 $dummies4 $dummies5 $dummies6\n"
                     "  alter $dummy off = 1\nend")
        if self.all_off:
            self.command("\n".join(f"alter {device} off = 1" for device in self.hbts))

    def _check(self, values, where, phase):
        """Fail unless the core conducts, the detector has released and the divider holds phase."""
        vdc = (values["v(xdut.xcore.d)"] - values["v(xdut.xcore.qb)"]) * 1e3
        run = values["v(xdut.xcore.run)"]
        reached = int(values["v(xdut.xcore.p2)"] > self.vdd / 2)
        if vdc < CONDUCTING_MV or run < self.vdd / 2 or reached != phase:
            raise SimulationError(f"false static solution ({where}, phase {phase}): V(d) - V(qb) = {vdc:.1f} mV, "
                                  f"detector run = {run:.2f} V, divider phase {reached}")

    def _load(self, nodes, name, cards=(".ic",)):
        """Load the tester's deck, every node in nodes given by each of cards (.ic, .nodeset) at
        its value in place of the fixture's hint (no nodes: the fixture's hint)."""
        deck = self.folder / name
        held = [".param hint=0"] if nodes else []
        for card in cards if nodes else ():
            held += [card, *(f"+ v({node})={volts:.10g}" for node, volts in sorted(nodes.items())
                             if not DRIVEN.match(node))]
        deck.write_text("\n".join(self.body + held + [".end", ""]))
        self.command(f"source {deck}")
        self.params = {}  # a new circuit, at the fixture's default parameters
        self.loaded = name

    # ------------------------------------------------------------------ static figures

    def program(self, level, slope):
        """The procedure's final codes: characterise them over the whole temperature range
        when first measured (the verification at 20 and 60 C then comes out of that sweep)."""
        self.final.add((level, slope))

    def _newton(self, text, temp=None):
        """Run an analysis whose first point must come from Newton: a transient op in its place
        fails it (after a transient op the dc sweep at slow_cold read vref 0.60, 0.69, 0.53,
        0.73 V at successive 5 K points, doc/notes/314)."""
        self.reset(newton=True)
        if temp is not None:
            self.command(f"option temp={temp}")  # after the reset, which drops it
        self.command("delete all")
        lines = self.command(text)
        if any("Transient op started" in line for line in lines):
            raise SimulationError(f"Newton found no first point (while: {text})")

    def _operating_point(self, level, slope, phase, temp):
        """Every node of one static solution at temp, by Newton from the fixture's hint, or else
        by Newton from the transient op's end state that ngspice reached in its place (with the
        dummy HBTs off, doc/notes/319; the mismatch seeds at fast_hot needed it)."""
        self._load({}, "static.sp")
        self.set(**code_params(level, slope), ph=phase, chop=0, htemp=temp)
        try:
            self._newton("op", temp)
        except SimulationError as failure:
            self._note_hint(temp, ", then the transient op's end state")
            self.log.write(f"tester: {failure}; again from the transient op's end state\n")
            seed = self._written()
            self._load(seed, "static_seed.sp", cards=(".nodeset",))
            self.set(**code_params(level, slope), ph=phase, chop=0)
            self._newton("op", temp)
        else:
            self._note_hint(temp)
        volts = self._written()
        self._check({f"v({name})": volts[name] for name in ("xdut.xcore.d", "xdut.xcore.qb", "xdut.xcore.run", "xdut.xcore.p2")},
                    f"operating point at {temp:g} C, level {level}, slope {slope}", phase)
        return volts

    def _note_hint(self, temp, then=""):
        """Keep the name of the hint that the last reset took."""
        name = hint_name(self.command('echo "hint = $hintnames[$&hintpoint]"'))
        self.hints.add(f"{name} at {temp:g} C{then}")

    def _written(self):
        """Every node voltage of the last operating point."""
        raw = self.folder / "op.raw"
        raw.unlink(missing_ok=True)
        self.command(f"write {raw}")
        names, rows = read_raw(raw)
        volts = {name.lower()[2:-1]: value for name, value in zip(names, rows[0])
                 if name.lower().startswith("v(") and "#" not in name}
        for name in ("vref", "xdut.xcore.d", "xdut.xcore.qb", "xdut.xcore.run", "xdut.xcore.p2"):
            if name not in volts:
                raise SimulationError(f"the operating point wrote no v({name})")
        if any(math.isnan(value) for value in volts.values()):
            raise SimulationError("the operating point holds a NaN")
        return volts

    def _start(self, level, slope):
        """The temperature every sweep starts from (start_temp), with both phases of this code
        solved there by Newton; kept for the rest of the run."""
        if self.start_temp is None:
            temp = start_temp(self.home, self.trim_temps)
            for phase in (0, 1):
                self.starts.setdefault((phase, temp), {})[(level, slope)] = self._operating_point(level, slope, phase, temp)
            self.start_temp = temp
        return self.start_temp

    def _sweep(self, level, slope, phase, start, stop, step, keep_nodes):
        """One dc temperature sweep; {temp: volts of vref} (and every node if keep_nodes).

        Its first point is Newton's from a solution at that temperature and phase of the nearest
        codes solved (continuation in code and temperature; a slope code moves the output about
        12 level codes), or else from this code's own operating point there."""
        start = round(float(start), 6)
        raw = self.folder / "sweep.raw"
        solved = self.starts.get((phase, start), {})
        near = sorted(solved, key=lambda code: (12 * abs(code[1] - slope) + abs(code[0] - level), code))
        seeds = [dict(solved[code], **code_nodes(level, slope, self.vdd)) for code in near[:SEEDS_TRIED]]
        for k in range(len(seeds) + 1):
            seed = seeds[k] if k < len(seeds) else self._operating_point(level, slope, phase, start)
            self._load(seed, "static_seed.sp", cards=(".nodeset",))
            self.set(**code_params(level, slope), ph=phase, chop=0)
            raw.unlink(missing_ok=True)
            try:
                # the sweep's first point then starts from the op's solution: from the .nodeset
                # alone Newton failed there at slow_cold (20 down to -40 C) and ran after an op
                self._newton("op", start)
                lines = self.command(f"dc temp {start:g} {stop:g} {step:g}")
                if any("Transient op started" in line for line in lines):
                    raise SimulationError(f"Newton found no first point (while: dc temp {start:g} {stop:g})")
                break
            except SimulationError as failure:
                if k == len(seeds):
                    raise
                self.log.write(f"tester: {failure}; again from the next start\n")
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
            volts = {name[2:-1]: row[k] for name, k in col.items() if name.startswith("v(") and "#" not in name}
            if temp == start:
                self.starts.setdefault((phase, temp), {})[(level, slope)] = volts
            if keep_nodes:
                nodes[temp] = volts
        self.counts["sweeps"] += 1
        self.counts["points"] += len(rows)
        return out, nodes

    def _characterise(self, level, slope, temps):
        """Both static phases of one code at every temperature in temps (cached), by
        continuation from the start temperature (_start)."""
        began = time.monotonic()
        keep = (level, slope) in self.final
        curves = [{}, {}]
        start = self._start(level, slope)
        for phase in (0, 1):
            for first, stop, step in temperature_plan(start, temps):
                values, nodes = self._sweep(level, slope, phase, first, stop, step, keep)
                curves[phase].update(values)
                for temp, volts in nodes.items():
                    self.nodes[(level, slope, phase, temp)] = volts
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
        """The chopped output's settled level, volts, as (vchop, vmean, vref_mean, lag).

        The record starts from the mean of this code's two static solutions (mean_start), settles
        for `settle` and averages vref and the tap over `window`, two whole chopping periods. The
        filter's lag is taken out rather than waited for (filter_settled, doc/notes/106), and
        `lag` is that correction."""
        if design is None:
            from trim import design
        v0, v1 = self.static_phases(temp_c, level, slope)
        vmean = (v0 + v1) / 2
        temp = round(float(temp_c), 6)
        phases = [self.nodes.get((level, slope, phase, temp)) for phase in (0, 1)]
        if None in phases:
            self.final.add((level, slope))
            self._characterise(level, slope, {temp} | set(self.trim_temps))
            phases = [self.nodes[(level, slope, phase, temp)] for phase in (0, 1)]
        began = time.monotonic()
        stop = settle + window

        def run():
            self.command(f"option temp={temp_c}")
            self.command("save vref xdut.xcore.tap")
            return self.command(f"tran 2n {stop:.9g} 0 10n")

        # start from the mean by Newton, then by Newton with every HBT of the array off
        # At 105 C (slow_cold seeds 1 and 2, phases 32 mV apart) Newton from the mean failed and
        # converged with the HBTs off. A transient op in Newton's place holds no .ic and lands
        # on phase 0's static solution, so it fails the mean start (doc/notes/321).
        self._load(mean_start(*phases), f"chop_{temp:g}.sp")
        self.set(**code_params(level, slope), ph=0, chop=1)
        for all_off in (False, True):
            self.all_off = all_off
            try:
                # probe the first point alone, so that a failed start costs no whole record
                self._newton("tran 1n 1n", temp_c)
                self.command("destroy all")
                self.reset(newton=True)
                if any("Transient op started" in line for line in run()):
                    raise SimulationError("Newton found no first point, the transient op did")
                self.chop_starts[temp] = "mean of both phases" + ", HBTs off" * all_off
                break
            except SimulationError as failure:
                self.log.write(f"tester: from the mean{', HBTs off' * all_off}: {failure}\n")
            finally:
                self.all_off = False
        else:
            # last start: the phase-0 solution unpreset, with every HBT of the array off
            # Both starts failed at tt seed 2, 105 C (doc/notes/320); the lag correction below
            # takes out the filter's part of the missing preset.
            self.log.write("tester: again from the static phase-0 solution, HBTs off\n")
            self._load(phases[0], f"chop_{temp:g}_static.sp")
            self.set(**code_params(level, slope), ph=0, chop=1)
            self.chop_starts[temp] = "phase 0, HBTs off"
            self.all_off = True
            try:
                self._first_point(run)
            finally:
                self.all_off = False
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

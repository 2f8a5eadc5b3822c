"""The transistor tester: the procedure's measure() against the whole bgr in ngspice.

One ngspice process serves a whole sample (pipe mode), so that its mismatch draw is the
same for every measurement, sweep and transient of that sample. The deck is the sign-off
header (models, corner, seed), the cells' netlist, the parents amp and bgr, and the bench
fixture benches/fixture.sp; codes, chopper phase and clocking are parameters changed with
alterparam and reset, temperature with `option temp`.
"""

import math
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "@@done@@"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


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


class SpiceTester:
    """measure(temp_c, level, slope) on the transistors; sweeps and chopped transients too."""

    def __init__(self, header, netlist, folder, log=None):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "tester.sp"
        deck.write_text("\n".join([
            "trim tester: whole bgr through the bench fixture",
            f".include {pathlib.Path(header).resolve()}",
            f".include {pathlib.Path(netlist).resolve()}",
            f".include {ROOT / 'circuits' / 'amp.sp'}",
            f".include {ROOT / 'circuits' / 'bgr.sp'}",
            f".include {ROOT / 'benches' / 'fixture.sp'}",
            ".param vpre=0.6",
            ".ic v(vref)={vpre}",
            ".options method=gear reltol=1e-4",
            ".end", ""]))
        self.log = open(log or self.folder / "tester.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.params = {}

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
        bad = [line for line in lines if re.search(r"(?i)\berror\b|singular matrix|timestep too small|no such vector|not found", line)]
        if bad:
            raise SimulationError(f"ngspice: {bad[0].strip()} (while: {text.splitlines()[0]})")
        return lines

    def set(self, **params):
        changed = {name: value for name, value in params.items() if self.params.get(name) != value}
        for name, value in changed.items():
            self.command(f"alterparam {name}={value}")
        self.params.update(changed)

    def _static(self, temp_c, phase):
        self.set(ph=phase, chop=0)
        self.command("reset")
        self.command(f"option temp={temp_c}")
        self.command("op")
        return parse_value(self.command("print v(vref)"), "v(vref)")

    def static_phases(self, temp_c, level, slope):
        """(phase 0, phase 1) static outputs, volts."""
        self.set(**code_params(level, slope))
        return tuple(self._static(temp_c, phase) for phase in (0, 1))

    def measure(self, temp_c, level, slope):
        """The mean of the two static chopper phases, volts (the procedure's measure)."""
        v0, v1 = self.static_phases(temp_c, level, slope)
        return (v0 + v1) / 2

    def sweep(self, level, slope, start=-40, stop=105, step=5):
        """{temp: mean of both static phases} over a DC temperature sweep."""
        self.set(**code_params(level, slope))
        curves = []
        for phase in (0, 1):
            self.set(ph=phase, chop=0)
            self.command("reset")
            self.command(f"dc temp {start} {stop} {step}")
            out = self.folder / f"sweep{phase}.txt"
            self.command(f"wrdata {out} v(vref)")
            rows = [line.split() for line in out.read_text().splitlines() if line.strip()]
            try:
                curves.append({round(float(row[0]), 6): float(row[1]) for row in rows})
            except (ValueError, IndexError):
                raise SimulationError(f"unreadable sweep in {out}") from None
        temps = sorted(curves[0])
        expected = [float(t) for t in range(start, stop + 1, step)]
        if temps != expected or sorted(curves[1]) != expected:
            raise SimulationError(f"the sweep gave temperatures {temps}, not {start}..{stop} in steps of {step}")
        return {t: (curves[0][t] + curves[1][t]) / 2 for t in temps}

    def chopped(self, temp_c, level, slope, settle=20e-6, window=20e-6):
        """Chopped output averaged over whole periods after the loop settles, volts.

        Starts from the static solution with the output preset to the mean of both static
        phases (DR9)."""
        vmean = self.measure(temp_c, level, slope)
        self.set(vpre=f"{vmean:.9g}", ph=0, chop=1)
        self.command("reset")
        self.command(f"option temp={temp_c}")
        self.command("save vref")
        self.command(f"tran 2n {settle + window:.9g} 0 10n")
        self.command(f"meas tran vchop avg v(vref) from={settle:.9g} to={settle + window:.9g}")
        value = parse_value(self.command("print vchop"), "vchop")
        self.command("destroy all")
        return value, vmean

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

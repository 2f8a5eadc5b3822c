"""Datasheet plots, generated into doc/plots/ from a sign-off run."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
TARGET_V = 0.600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MAX_JOBS = 3  # single-thread ngspice runs at once
MEASURED = re.compile(rf"(?m)^note: measured ({NUMBER}) V at ({NUMBER}) C, level (\d+), slope (\d+)$")


class PlotError(RuntimeError):
    """A run folder, a rerun or its waveform is missing or does not agree with the run."""


# ---------------------------------------------------------------------- run folders

def folder(runs, bench, point):
    path = runs / "spec" / bench / point
    if not path.is_dir():
        raise PlotError(f"{path} is missing: the run did not simulate {bench} at {point}")
    return path


def printed(text, name):
    """The last 'name = number' that a bench printed, or None."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    return float(found[-1]) if found else None


# ---------------------------------------------------------------------- reruns

class Rerun:
    """A copy of a run folder's expanded deck, with lines added after an analysis, run again
    in build/plots; the figures it prints must equal the run's own."""

    def __init__(self, runs, scratch, bench, point, anchor, added, save=None, figures=()):
        self.runs, self.bench, self.point = runs, bench, point
        self.source = runs / "spec" / bench / point
        self.place = scratch / bench / point
        self.wave = self.place / "wave.txt"
        self.log = self.place / "run.log"
        self.name = f"{bench}/{point}"
        self.anchor, self.added, self.save, self.figures = anchor, added, save, figures

    def deck(self):
        """The run's deck with wrdata (and extra saved nodes) after its anchor line."""
        text = (self.source / "run.sp").read_text()
        lines = text.split("\n")
        hits = [k for k, line in enumerate(lines) if re.match(self.anchor, line.strip(), re.I)]
        if not hits:
            raise PlotError(f"{self.source / 'run.sp'} has no line matching {self.anchor!r}")
        at = hits[0]
        if self.save:
            saves = [k for k in range(at) if lines[k].strip().lower().startswith("save ")]
            if not saves:
                raise PlotError(f"{self.source / 'run.sp'} saves no nodes before its analysis")
            lines[saves[-1]] += " " + " ".join(self.save)
        added = ["set wr_singlescale", "set wr_vecnames", "set numdgt=10",
                 *(line.replace("WAVE", str(self.wave)) for line in self.added)]
        return "\n".join(lines[:at + 1] + added + lines[at + 1:]), text

    def prepare(self, reuse):
        """Write the deck and its included files; False when an earlier rerun can be reused."""
        folder(self.runs, self.bench, self.point)
        deck, original = self.deck()
        target = self.place / "run.sp"
        if reuse and self.wave.exists() and target.exists() and target.read_text() == deck:
            return False
        if self.place.exists():
            shutil.rmtree(self.place)
        self.place.mkdir(parents=True)
        for include in re.findall(r"(?im)^\s*\.include\s+\"?([^\s\"]+)", original):
            if not os.path.isabs(include):
                shutil.copy(self.source / include, self.place / include)
        target.write_text(deck)
        return True

    def command(self):
        return ["ngspice", "-b", "run.sp"]

    def check(self):
        """Compare the figures the rerun printed with the run's own."""
        ours, theirs = self.log.read_text(errors="replace"), (self.source / "run.log").read_text(errors="replace")
        for name in self.figures:
            mine, run = printed(ours, name), printed(theirs, name)
            if mine is None or run is None:
                raise PlotError(f"{self.name}: {name} was not printed by the {'rerun' if mine is None else 'run'}")
            if abs(mine - run) > 1e-4 * max(abs(run), 1e-9):
                raise PlotError(f"{self.name}: the rerun prints {name} = {mine:g}, the run {run:g}")
        return {name: printed(theirs, name) for name in self.figures}


class Sweep:
    """The trimmed static-mean curve of one trim run, from its note line or from the tester."""

    def __init__(self, runs, scratch, point):
        self.source = folder(runs, "trim", point)
        self.place = scratch / "trim" / point
        self.wave = self.place / "curve.json"
        self.log = self.place / "sweep.log"
        self.name = f"trim/{point}"
        if not (self.source / "command.log").exists():
            raise PlotError(f"{self.source} holds no command.log: the trim bench did not run there")
        self.text = (self.source / "command.log").read_text(errors="replace")
        self.level, self.slope = printed(self.text, "level_code"), printed(self.text, "slope_code")
        self.noted = self._noted()

    def _noted(self):
        """{temp: volts} of 'note: trimmed curve: -40:0.600123 -35:...', or None."""
        line = re.findall(r"(?m)^note: trimmed curve:(.*)$", self.text)
        if not line:
            return None
        pairs = [pair.split(":") for pair in line[-1].split()]
        return {float(temp): float(volts) for temp, volts in pairs}

    def prepare(self, reuse):
        if self.noted is not None:
            return False
        if self.level is None or self.slope is None:
            raise PlotError(f"{self.source / 'command.log'} gives no slope_code or level_code: the trim did not finish")
        stamp = f"{self.level:g} {self.slope:g} {(self.source / 'header.spice').read_text()}"
        if reuse and self.wave.exists() and json.loads(self.wave.read_text()).get("stamp") == stamp:
            return False
        if self.place.exists():
            shutil.rmtree(self.place)
        self.place.mkdir(parents=True)
        return True

    def command(self):
        return [sys.executable, str(pathlib.Path(__file__).resolve()), "--sweep", str(self.source), str(self.wave)]

    def curve(self):
        if self.noted is not None:
            return self.noted
        return {float(temp): volts for temp, volts in json.loads(self.wave.read_text())["curve"].items()}

    def check(self):
        """The curve must give what the trim measured at its final codes (same mismatch draw)."""
        curve = self.curve()
        for volts, temp, level, slope in MEASURED.findall(self.text):
            if (int(level), int(slope)) != (self.level, self.slope) or float(temp) not in curve:
                continue
            if abs(curve[float(temp)] - float(volts)) > 5e-6:
                raise PlotError(f"{self.name}: the curve gives {curve[float(temp)]:.6f} V at {temp} C, the trim measured {volts} V")
        return curve


def sweep_only(source, out):
    """Child process: the trim run's measurements again, in its order, then the tester's sweep
    of its final codes, written as JSON. Each measurement starts from the solutions of those
    before it, as in the run; from the hint alone Newton failed at the final codes of four runs."""
    sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
    from tester import SpiceTester

    text = (source / "command.log").read_text(errors="replace")
    level, slope = int(printed(text, "level_code")), int(printed(text, "slope_code"))
    steps = [(float(t), int(l), int(s), float(v)) for v, t, l, s in MEASURED.findall(text)]
    print(f"plots: {source.name}: {len(steps)} measurements again, then the sweep at level {level}, slope {slope}", flush=True)
    with SpiceTester(source / "header.spice", source / "cells.spice", out.parent) as tester:
        for temp, step_level, step_slope, volts in steps:
            if (step_level, step_slope) == (level, slope):
                tester.program(level, slope)
            again = tester.measure(temp, step_level, step_slope)
            print(f"plots: {temp:g} C, level {step_level}, slope {step_slope}: {again:.6f} V (run {volts:.6f} V)", flush=True)
            if abs(again - volts) > 5e-6:
                raise SystemExit(f"plots: {source.name} measures {again:.6f} V where the run measured {volts:.6f} V")
        curve = tester.sweep(level, slope)
    stamp = f"{level:g} {slope:g} {(source / 'header.spice').read_text()}"
    out.write_text(json.dumps({"stamp": stamp, "curve": {str(t): v for t, v in curve.items()}}))


def run_all(jobs, env, workers):
    """Run every job that needs it, at most `workers` at once; {name: CPU seconds}."""
    def one(job):
        with open(job.log, "w") as out:
            process = subprocess.Popen(job.command(), cwd=job.place, stdout=out, stderr=subprocess.STDOUT, env=env)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        print(f"plots: {job.name} done, {seconds:.0f} s CPU", flush=True)
        if process.returncode != 0:
            raise PlotError(f"{job.name} failed (exit {process.returncode}); see {job.log}")
        return seconds

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job.name: pool.submit(one, job) for job in jobs}
        return {name: future.result() for name, future in futures.items()}


# ---------------------------------------------------------------------- waveforms

def read_wave(path):
    """wrdata with a single scale and vector names: {name: [values]}."""
    lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise PlotError(f"{path} holds no data")
    names, rows = lines[0], [[float(v) for v in line] for line in lines[1:]]
    if any(len(row) != len(names) for row in rows):
        raise PlotError(f"{path}: {len(names)} names, but rows of another length")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def column(wave, name):
    for key in wave:
        if key.lower() == name.lower():
            return wave[key]
    raise PlotError(f"the waveform has no {name}: {', '.join(wave)}")


# ---------------------------------------------------------------------- plots

def figure(rows=1):
    """A 640 x 400 pixel figure of one or more axes sharing x."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt.subplots(rows, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)


def save(fig, path):
    """Write the figure as a PNG of 64 colours, a few tens of kB."""
    import io
    import matplotlib.pyplot as plt
    from PIL import Image

    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    image.save(path, optimize=True)
    print(f"plots: wrote {path} ({path.stat().st_size // 1024} KB)", flush=True)


def plot_phases(reruns, ax, bench, figure_name, column_name, scale, draw, label):
    """Both static phases of one bench at every corner, phase 0 solid and phase 1 dashed."""
    for corner in CORNERS:
        values = []
        for phase, style in ((0, "-"), (1, "--")):
            rerun = reruns[f"{bench}/{corner}_phase_{phase}"]
            wave = read_wave(rerun.wave)
            values.append(rerun.check()[figure_name])
            getattr(ax, draw)(column(wave, "frequency"), [v * scale for v in column(wave, column_name)], style,
                              color=COLOURS[corner])
        ax.plot([], [], color=COLOURS[corner], label=label(corner, values))


def plot_psrr(reruns, out):
    fig, ax = figure()
    plot_phases(reruns, ax, "psrr", "psrr_db", "rejection", 1.0, "semilogx",
                lambda corner, v: f"{corner}: {v[0]:.1f} / {v[1]:.1f} dB at 10 kHz")
    ax.axhline(50, color="k", linewidth=0.8, linestyle=":")
    ax.axvline(10e3, color="k", linewidth=0.8, linestyle=":")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("supply rejection (dB)")
    ax.set_title("Supply rejection, .ac in static phase 0 (solid) and 1 (dashed)")
    ax.legend(fontsize=8, loc="lower left")
    save(fig, out / "psrr.png")


def plot_startup(reruns, out, ramp_us=10.0):
    rerun = reruns["startup/tt_tramp_10u"]
    wave = read_wave(rerun.wave)
    figures = rerun.check()
    micro = [t * 1e6 for t in column(wave, "time")]
    vref, vdd = column(wave, "v(vref)"), column(wave, "v(vdd)")
    fig, ax = figure()
    other = ax.twinx()
    other.plot(micro, vdd, color="tab:gray", linewidth=1.0, label="vdd")
    other.set_ylabel("vdd (V)", color="tab:gray")
    other.set_ylim(0, 4.0)
    other.grid(False)
    ax.plot(micro, vref, color="tab:blue", label="vref")
    final = (figures["vstat0"] + figures["vstat1"]) / 2
    for bound in (0.99 * final, 1.01 * final):
        ax.axhline(bound, color="tab:blue", linewidth=0.6, linestyle=":")
    settled = ramp_us + figures["tsettle_us"]
    ax.axvline(settled, color="k", linewidth=0.8, linestyle="--")
    ax.annotate(f"within 1 % at {settled:.1f} µs\n({figures['tsettle_us']:.1f} µs after the ramp)",
                xy=(settled, 0.3), xytext=(settled + 4, 0.3), fontsize=8)
    ax.set_ylim(0, 0.7)
    ax.set_xlim(0, micro[-1])
    ax.set_xlabel("time (µs)")
    ax.set_ylabel("vref (V)", color="tab:blue")
    ax.set_title("Start-up at tt, 10 µs supply ramp, en riding the supply, clk running")
    save(fig, out / "startup.png")


def plot_noise(reruns, out):
    fig, ax = figure()
    plot_phases(reruns, ax, "noise", "vn_nv", "onoise_spectrum", 1e9, "loglog",
                lambda corner, v: f"{corner}: {v[0]:.0f} / {v[1]:.0f} nV/√Hz at 100 kHz")
    ax.plot([100e3], [250], "kv")
    ax.annotate("stretch row", xy=(100e3, 250), xytext=(30e3, 420), fontsize=8)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/√Hz)")
    ax.set_title(".noise estimate at vref, static phase 0 (solid) and 1 (dashed)")
    ax.legend(fontsize=8, loc="lower left")
    save(fig, out / "noise.png")


def plot_ripple(reruns, out, start=20e-6, stop=22e-6):
    rerun = reruns["chop/tt"]
    wave = read_wave(rerun.wave)
    figures = rerun.check()
    times = column(wave, "time")
    keep = [k for k, t in enumerate(times) if start <= t <= stop]
    micro = [times[k] * 1e6 for k in keep]
    fig, (top, bottom) = figure(2)
    for ax, name, label in ((top, "v(vref)", "vref"), (bottom, "v(xdut.xcore.tap)", "tap")):
        values = [column(wave, name)[k] for k in keep]
        mean = sum(values) / len(values)
        ax.plot(micro, [(v - mean) * 1e6 for v in values], color="tab:blue" if label == "vref" else "tab:orange")
        ax.set_ylabel(f"{label} − {mean * 1e3:.3f} mV (µV)")
    top.set_title(f"Chopped at tt, 1 MHz clk, 2 pF load: ripple {figures['ripple_mv'] * 1e3:.2f} µV p-p at vref")
    bottom.set_xlabel("time (µs)")
    bottom.set_xlim(micro[0], micro[-1])
    save(fig, out / "ripple.png")


def plot_trim(sweeps, out):
    sys.path.insert(0, str(ROOT))
    from trim import procedure

    fig, ax = figure()
    drifts = {corner: [] for corner in CORNERS}
    for name, sweep in sorted(sweeps.items()):
        point = name.split("/")[1]
        corner = point.split("_sample_")[0]
        if corner not in CORNERS:
            raise PlotError(f"{name}: {corner} is none of the corners {', '.join(CORNERS)}")
        curve = sweep.check()
        temps = sorted(curve)
        drift = procedure.box_drift_ppm(temps, [curve[t] for t in temps])
        run = printed(sweep.text, "drift_ppm")
        if run is not None and abs(run - drift) > 0.01:
            raise PlotError(f"{name}: the curve's box drift is {drift:.3f} ppm/°C, the run printed {run:.3f}")
        seed = "_sample_" in point
        drifts[corner].append((seed, drift))
        ax.plot(temps, [(curve[t] - TARGET_V) * 1e3 for t in temps], color=COLOURS[corner],
                linewidth=0.7 if seed else 1.8, alpha=0.55 if seed else 1.0)
    for corner in CORNERS:
        nominal = [d for seed, d in drifts[corner] if not seed]
        seeds = [d for seed, d in drifts[corner] if seed]
        label = corner + (f": {nominal[0]:.1f} ppm/°C" if nominal else "")
        if seeds:
            label += f", {len(seeds)} seeds {min(seeds):.1f} to {max(seeds):.1f}"
        ax.plot([], [], color=COLOURS[corner], label=label)
    for temp in procedure.TRIM_TEMPS:
        ax.axvline(temp, color="k", linewidth=0.6, linestyle=":")
    ax.set_xlabel("junction temperature (°C)")
    ax.set_ylabel("vref − 0.600 V (mV)")
    ax.set_title("Trimmed output, mean of both static phases (thick: corner, thin: seeds)")
    ax.legend(fontsize=7, loc="lower center")
    save(fig, out / "trim.png")


# ---------------------------------------------------------------------- the plots' runs

def reruns_for(runs, scratch):
    after_tran = r"^tran\s"
    # write the start-up waveform after the record's last piece
    after_record = r"^let tstop\s"
    jobs = [Rerun(runs, scratch, "startup", "tt_tramp_10u", after_record,
                  ["wrdata WAVE v(vref) v(vdd)"], save=("vdd",), figures=("tsettle_us", "vend_v", "vstat0", "vstat1")),
            Rerun(runs, scratch, "chop", "tt", after_tran,
                  ["wrdata WAVE v(vref) v(xdut.xcore.tap)"], figures=("ripple_mv", "vref"))]
    for corner in CORNERS:
        for phase in (0, 1):
            jobs.append(Rerun(runs, scratch, "psrr", f"{corner}_phase_{phase}", r"^ac\s",
                              ["let rejection = -db(v(vref)/v(vdd))", "wrdata WAVE rejection"], figures=("psrr_db",)))
            jobs.append(Rerun(runs, scratch, "noise", f"{corner}_phase_{phase}", r"^noise\s+v\(vref\)",
                              ["setplot noise1", "wrdata WAVE onoise_spectrum"], figures=("vn_nv",)))
    return jobs


PLOTS = {
    "psrr": (lambda name: name.startswith("psrr/"), plot_psrr),
    "startup": (lambda name: name.startswith("startup/"), plot_startup),
    "noise": (lambda name: name.startswith("noise/"), plot_noise),
    "ripple": (lambda name: name.startswith("chop/"), plot_ripple),
    "trim": (lambda name: name.startswith("trim/"), plot_trim),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="?", default="build/signoff/bgr", help="folder of a signoff run of signoff/bgr.toml")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--scratch", default=str(ROOT / "build" / "plots"), help="copies of decks and waveforms")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=sorted(PLOTS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reuse", action="store_true", help="keep waveforms of an earlier rerun of the same deck")
    parser.add_argument("--sweep", nargs=2, metavar=("TRIM_RUN", "JSON"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.sweep:
        sweep_only(pathlib.Path(args.sweep[0]).resolve(), pathlib.Path(args.sweep[1]).resolve())
        return

    runs, scratch, out = pathlib.Path(args.runs).resolve(), pathlib.Path(args.scratch).resolve(), pathlib.Path(args.out)
    init = runs / "spice" / ".spiceinit"
    if not init.exists():
        sys.exit(f"plots: {init} is missing: give the folder of a finished signoff run of signoff/bgr.toml")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init.parent), PDK="ihp-sg13g2")
    out.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # gather the runs of the plots asked for
    try:
        jobs = [job for job in reruns_for(runs, scratch) if any(PLOTS[p][0](job.name) for p in args.only)]
        if "trim" in args.only:
            jobs += [Sweep(runs, scratch, path.name) for path in sorted((runs / "spec" / "trim").iterdir()) if path.is_dir()]
        print(f"plots: {len(jobs)} runs of {runs}", flush=True)
        todo = [job for job in jobs if job.prepare(args.reuse)]
        for job in jobs:
            if job not in todo:
                print(f"plots: {job.name}: {'note line read' if getattr(job, 'noted', None) else 'earlier rerun reused'}")

        # rerun, then draw
        cpu = run_all(todo, env, max(1, min(args.jobs, MAX_JOBS)))
        byname = {job.name: job for job in jobs}
        for plot in args.only:
            chosen, draw = PLOTS[plot]
            drawing = time.process_time()
            draw({name: job for name, job in byname.items() if chosen(name)}, out)
            seconds = sum(s for name, s in cpu.items() if chosen(name)) + time.process_time() - drawing
            runs_made = sum(1 for name in cpu if chosen(name))
            print(f"plots: {plot}.png cost {seconds:.0f} s CPU ({runs_made} simulation{'s' * (runs_made != 1)})", flush=True)
    except PlotError as error:
        sys.exit(f"plots: error: {error}")
    print(f"plots: done in {time.monotonic() - began:.0f} s, {sum(cpu.values()) / 60:.1f} CPU-minutes of simulation")


if __name__ == "__main__":
    main()

"""CPU time by bench of a sign-off run."""

import pathlib
import sys

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    """Seconds from a run's first file to its log's last write; ValueError if either is missing.

    Every run is one single-thread ngspice (the trim tester runs one too), so its wall time is
    its CPU time."""
    folder = pathlib.Path(folder)
    start = next((folder / name for name in STARTS if (folder / name).is_file()), None)
    end = next((folder / name for name in ENDS if (folder / name).is_file()), None)
    if start is None or end is None:
        raise ValueError(f"{folder}: no {' or '.join(STARTS)} and {' or '.join(ENDS)}")
    seconds = end.stat().st_mtime - start.stat().st_mtime
    if seconds < 0:
        raise ValueError(f"{folder}: its log is older than its deck")
    return seconds


def by_bench(report_dir):
    """{bench: (runs, seconds)} over report_dir/spec/BENCH/RUN/."""
    spec = pathlib.Path(report_dir) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder: no sign-off run there")
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [run_seconds(run) for run in sorted(p for p in bench.iterdir() if p.is_dir())]
        if runs:
            table[bench.name] = (len(runs), sum(runs))
    if not table:
        raise ValueError(f"{spec} holds no runs")
    return table


def markdown(table):
    total = sum(seconds for _, seconds in table.values())
    lines = ["| bench | runs | CPU s | share |", "|---|---|---|---|"]
    for bench, (runs, seconds) in sorted(table.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:.0f} | {100 * seconds / total:.0f} % |")
    lines.append(f"| all | {sum(r for r, _ in table.values())} | {total:.0f} ({total / 60:.0f} min) | |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/cpu_by_bench.py build/signoff/NAME")
    try:
        print(markdown(by_bench(sys.argv[1])))
    except ValueError as error:
        sys.exit(f"cpu_by_bench: {error}")

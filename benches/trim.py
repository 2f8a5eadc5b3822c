"""Trim bench on the transistors."""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import procedure  # noqa: E402
from tester import SpiceTester  # noqa: E402

CHOP_TEMPS = (-40.0, 20.0, 60.0, 105.0)


def main():
    began = time.monotonic()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with SpiceTester(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                     trim_temps=procedure.TRIM_TEMPS, sweep_temps=procedure.SWEEP_TEMPS) as tester:
        try:
            result = procedure.trim(tester.measure, program=tester.program)
            ok = 1
        except procedure.TrimFailure as failure:
            print(f"note: procedure failed: {failure}")
            result, ok = failure.result, 0
        for line in result.log:
            print(f"note: {line}")
        level, slope = result.level, result.slope
        curve = tester.sweep(level, slope)
        temps = sorted(curve)
        drift = procedure.box_drift_ppm(temps, [curve[t] for t in temps])
        print("note: trimmed curve: " + " ".join(f"{t:g}:{curve[t]:.6f}" for t in temps))
        chopped = {t: tester.chopped(t, level, slope) for t in CHOP_TEMPS}
        for t, (vchop, vmean, vraw, lag) in chopped.items():
            print(f"note: {t:g} C: chopped {vchop:.6f} V (window mean of vref {vraw:.6f} V, filter lag "
                  f"{lag * 1e3:+.4f} mV, start {tester.chop_starts[t]}), static mean {vmean:.6f} V, "
                  f"chopped - static {(vchop - vmean) * 1e3:+.4f} mV")
        print(f"note: static solutions started from the hint {', '.join(sorted(tester.hints))}")
        print(f"note: {tester.counts['sweeps']} dc sweeps ({tester.counts['points']} points), "
              f"{tester.counts['transients']} chopped transients")
        static_s, chopped_s = tester.seconds["static"], tester.seconds["chopped"]
    chopdc = max(abs(chopped[t][0] - chopped[t][1]) for t in (-40.0, 105.0)) * 1e3
    print(f"slope_code = {slope}")
    print(f"level_code = {level}")
    print(f"predicted_drift_ppm = {result.predicted_drift_ppm:.3f}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"err20_mv = {(chopped[20.0][0] - procedure.TARGET_V) * 1e3:.4f}")
    print(f"err60_mv = {(chopped[60.0][0] - procedure.TARGET_V) * 1e3:.4f}")
    print(f"chopdc_mv = {chopdc:.4f}")
    print(f"filter_lag_mv = {max(abs(c[3]) for c in chopped.values()) * 1e3:.4f}")
    print(f"static_s = {static_s:.1f}")
    print(f"chopped_s = {chopped_s:.1f}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    print(f"trim_ok = {ok}")


if __name__ == "__main__":
    main()

"""trim: the production procedure against the transistors, then the drift sweep.

Command bench (signoff runs it once for each corner and sample, in $SIGNOFF_DIR). One ngspice
process for the whole sample (trim.spice.SpiceTester). Steps:
1. the procedure (trim.procedure.trim) at 20 and 60 C, static-phase means, mid codes and
   one other slope code, then verification of its codes. The tester measures each code's
   static phases by dc temperature sweeps; the final codes are swept over -40..105 C at once,
   so the verification at 20 and 60 C and the drift curve are one measurement;
2. drift_ppm: box method of the mean of both static phases, -40..105 C in 5 C steps, at the
   final codes (the sweep of step 1, not repeated);
3. chopped transients with the final codes at 20 and 60 C: err20_mv, err60_mv (the trimmed
   accuracy judged on the chopped output, not the static mean), and at -40 and 105 C:
   chopdc_mv, the larger |chopped - static mean| (the static means of step 1).
Figures: drift_ppm, err20_mv, err60_mv, chopdc_mv, trim_ok (1 = verified); and slope_code,
level_code, predicted_drift_ppm, filter_lag_mv (the largest correction for the filter's lag
in a chopped window, trim.spice.SpiceTester.chopped), static_s and chopped_s (seconds spent).
Exits non-zero when a simulation fails.
"""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import procedure  # noqa: E402
from trim.spice import SpiceTester  # noqa: E402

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
        chopped = {t: tester.chopped(t, level, slope) for t in CHOP_TEMPS}
        for t, (vchop, vmean, vraw, lag) in chopped.items():
            print(f"note: {t:g} C: chopped {vchop:.6f} V (window mean of vref {vraw:.6f} V, filter lag "
                  f"{lag * 1e3:+.4f} mV), static mean {vmean:.6f} V")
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

"""trim: the production procedure against the transistors, then the drift sweep.

Command bench (signoff runs it once for each corner and sample, in $SIGNOFF_DIR). One ngspice
process for the whole sample (trim.spice.SpiceTester). Steps:
1. the procedure (trim.procedure.trim) at 20 and 60 C, static-phase means, mid codes and
   one other slope code, then verification of its codes;
2. DC sweeps of both static phases, -40..105 C in 5 C steps, at the final codes:
   drift_ppm (box method of their mean);
3. chopped transients with the final codes at 20 and 60 C: err20_mv, err60_mv (the
   trimmed accuracy judged on the chopped output, not the static mean), and at -40 and 105 C:
   chopdc_mv, the larger |chopped - static mean|.
Figures: drift_ppm, err20_mv, err60_mv, chopdc_mv, trim_ok (1 = verified), and slope_code,
level_code. Exits non-zero when a simulation fails.
"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from trim import procedure  # noqa: E402
from trim.spice import SpiceTester  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with SpiceTester(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder) as tester:
        try:
            result = procedure.trim(tester.measure)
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
        chopped = {t: tester.chopped(t, level, slope) for t in (-40.0, 20.0, 60.0, 105.0)}
    chopdc = max(abs(chopped[t][0] - chopped[t][1]) for t in (-40.0, 105.0)) * 1e3
    print(f"slope_code = {slope}")
    print(f"level_code = {level}")
    print(f"predicted_drift_ppm = {result.predicted_drift_ppm:.3f}")
    print(f"drift_ppm = {drift:.3f}")
    print(f"err20_mv = {(chopped[20.0][0] - procedure.TARGET_V) * 1e3:.4f}")
    print(f"err60_mv = {(chopped[60.0][0] - procedure.TARGET_V) * 1e3:.4f}")
    print(f"chopdc_mv = {chopdc:.4f}")
    print(f"trim_ok = {ok}")


if __name__ == "__main__":
    main()

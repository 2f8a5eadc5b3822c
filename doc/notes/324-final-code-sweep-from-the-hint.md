# 324: a final code swept straight from the hint

**Seen.** The first cut of `doc/plots.py` drew each trim curve by sweeping the run's final codes
with the transistor tester (`benches/tester.py`) in a new process. At slow_cold and at tt,
slow_cold and fast_hot seed 4 of the CI run of 433f61d the first point stopped ("Transient op
failed, timestep too small"), where the trim bench itself had swept the same codes.

**Cause.** Not found. The trim bench reaches its final codes after the procedure's other codes,
and each sweep starts from the nearest code already solved at its start temperature; a fresh
tester has only the hint, which is made at mid codes.

**Fix.** The trim bench prints the curve it swept (`note: trimmed curve:`), and the plots take it
from there. For a run that printed none, `doc/plots.py` replays the run's measurements in their
order before sweeping, which solved all four.

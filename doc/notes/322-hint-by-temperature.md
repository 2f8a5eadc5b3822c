# 322: hints by supply, resistor corner and temperature

**Seen.** `make crossings` at 1888ab7 found no operating point for psrr and loop at ss_3v6_m40c
(both phases) and at ss_3v0_105c (one phase each), and a whole-circuit record at ss, 3.6 V,
−40 °C stopped in its static solution ("singular matrix: check node …xr.x7.nr1#i1", then NaN on
every node). The trim tester at slow_cold solved 20 °C by Newton from the −40 °C hint, and its
upward sweep from −40 °C had stopped at −35 °C (doc/notes/314).

**Cause.** The fixture picked its hint by supply alone, so ss_3v6_m40c started from fast_hot's
105 °C solution and ss_3v0_105c from slow_cold's −40 °C one, 145 K away.

**Fix.** `benches/hint.py` now writes `benches/hint.sp` from 40 power-up transients: both
phases at mid code at 14 points, which are each locked corner at its own temperature and at 20
and 60 °C, and each crossing at its own point, and slope codes 0 and 15 at the three locked
corners' own points, where chop_at solves them. The fixture includes it.
Its `.if` chain takes the nearest point by `vdd`, then by the kit's `rsh_rppd` (260, 234 and
286 Ω/sq for typ, bcs and wcs, which tells ss_bcs from slow_cold and ff_wcs from fast_hot),
then by `htemp`. A deck has no parameter for its own `.temp`, so the fixture's control block
sets `htemp` from `$temp` and parses the deck again. Every whole-circuit bench prints
`hint: NAME, chosen for T C`, and the trim tester sets `htemp` to the temperature of each
static solution that it starts from the hint (20 °C at tt and slow_cold, 60 °C at fast_hot).

**Newton at ss_3v0_105c.** Even from its own hint, Newton fails there in both phases, with
the schematic and with the drawn parts extracted. With the extraction, ngspice's transient op
then starts from Newton's last iterate and stops ("singular matrix" at `xr.x7.nr1#i1`), so
psrr phase 0 and loop phase 0 had no operating point. The transient op alone
(`optran 0 0 0`) from the same hint solved psrr phase 0 (66.18 dB, vref 0.6025 V) in a hand
copy of the deck. `make hint` therefore ends with an operating point of every point and phase
from the written hint (schematic). Where Newton fails and the transient op alone converges in
both phases, the point gets `newton = 0` and every deck's `optran $&newton 0 0 50n 100u 0`
skips Newton there. At ff_wcs Newton also fails, but the transient op alone does not converge
(singular matrix at `xf.rf2`), while the transient op after Newton does, so ff_wcs keeps
Newton first. In that check only ss_3v0_105c takes the transient op alone.

**Shown by.** `make crossings` at 3b9197e in a fresh clone (doc/crossings.md, drawn parts
extracted): all 44 benches and crossings met their rows, the chopped records chop and
startup_held included at ss_3v6_m40c and ff_3v0_105c, and psrr and loop at ss_3v0_105c in both
phases. That revision's hint still carried the end slope codes at every point, which no
crossing bench reads. Its fresh-clone `.ci/run` printed each bench's hint at every corner and
seed, and the trim bench's note names the 20 or 60 °C hint that each static solution started
from (tt_20c, slow_cold_20c, fast_hot_60c).

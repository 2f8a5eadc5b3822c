# CI time by bench

CPU time by bench of the fresh-clone `.ci/run` of e3ffa1e on December 25 (8 cores: wall
2327 s, CPU 259 min as `.ci/run` printed it, pytest, layout and the faults included). The
three drawn parts of the core are simulated from their extracted layout. Each run is one
single-thread ngspice, so its wall time from deck to log's last write is its CPU time. The
table is the output of `python3 doc/cpu_by_bench.py build/signoff/bgr` after that run.

| bench | runs | CPU s | share |
|---|---|---|---|
| startup | 12 | 5050 | 33 % |
| trim | 21 | 4823 | 32 % |
| startup_held | 6 | 2204 | 14 % |
| chop | 13 | 1256 | 8 % |
| enable | 3 | 1133 | 7 % |
| chop_at | 6 | 538 | 4 % |
| clkgen | 3 | 152 | 1 % |
| slope_tree | 1 | 34 | 0 % |
| det | 30 | 30 | 0 % |
| noise | 6 | 22 | 0 % |
| loop | 6 | 12 | 0 % |
| psrr | 6 | 12 | 0 % |
| vbe | 3 | 1 | 0 % |
| all | 116 | 15267 (254 min) | |

The aim is 200 CPU-minutes (`ci_cpu_time` in `signoff/pending`). The start-up, held-clock
start-up and enable records take 55 % of it: steps of at most 10 ns through a 200 µs ramp, and
reltol 1e-3 stopped 7 of their 15 records at a clock edge (doc/notes/316). The trim bench takes
32 %: it now runs to its end at all 21 corners and seeds (about 230 s each, four chopped
records of 12 µs in each), where before it stopped early at 15 of them. With the dummy HBTs off
every whole-circuit operating point is solved by Newton in a second or two instead of a failed
Newton and a transient op of 12 to 17 s (doc/notes/319): the run before, of 81e43b6, took
268 CPU-minutes by this table with the trim bench at 2033 s. The later fresh-clone run of
0013854 (documents and tests changed only) gave the same figures in 2419 s wall and
270 CPU-minutes.

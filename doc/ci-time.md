# CI time by bench

CPU time by bench of the fresh-clone `.ci/run` of 3e683f9 on December 25 (8 cores: wall
1933 s, CPU 217 min as `.ci/run` printed it, pytest, layout and the faults included). The
three drawn parts of the core are simulated from their extracted layout. Each run is one
single-thread ngspice, so its wall time from deck to log's last write is its CPU time. The
table is the output of `python3 doc/cpu_by_bench.py build/signoff/bgr` after that run.

| bench | runs | CPU s | share |
|---|---|---|---|
| startup | 12 | 4337 | 34 % |
| trim | 21 | 3746 | 29 % |
| startup_held | 6 | 1963 | 15 % |
| chop | 13 | 1016 | 8 % |
| enable | 3 | 951 | 7 % |
| chop_at | 6 | 465 | 4 % |
| clkgen | 3 | 107 | 1 % |
| model | 3 | 90 | 1 % |
| det | 30 | 26 | 0 % |
| slope_tree | 1 | 25 | 0 % |
| noise | 6 | 18 | 0 % |
| loop | 6 | 10 | 0 % |
| psrr | 6 | 9 | 0 % |
| vbe | 3 | 1 | 0 % |
| all | 119 | 12763 (213 min) | |

The aim is 200 CPU-minutes (`ci_cpu_time` in `signoff/pending`). The start-up, held-clock
start-up and enable records take 56 % of it: steps of at most 10 ns through a 200 µs ramp, and
reltol 1e-3 stopped 7 of their 15 records at a clock edge (doc/notes/316). The trim bench takes
29 % (about 180 s a run, four chopped records of 12 µs in each, each started at the mean of the
static phases). The model bench adds 90 s over three corners, and its planted fault about 35 s
more. The earlier fresh-clone runs of 1d7b8aa, 433f61d (no model bench) and e3ffa1e took 222,
216 and 259 CPU-minutes.

# CI time by bench

CPU time by bench of the fresh-clone `.ci/run` of 3759187 on December 25 (8 cores: wall
1576 s, CPU 178 min as `.ci/run` printed it, pytest, layout and the faults included). The
three drawn parts of the core are simulated from their extracted layout. Each run is one
single-thread ngspice, so its wall time from deck to log's last write is its CPU time. The
table is the output of `python3 doc/cpu_by_bench.py build/signoff/bgr` after that run.

| bench | runs | CPU s | share |
|---|---|---|---|
| trim | 21 | 3838 | 37 % |
| startup | 12 | 3370 | 32 % |
| chop | 13 | 1029 | 10 % |
| enable | 3 | 773 | 7 % |
| startup_held | 6 | 699 | 7 % |
| chop_at | 6 | 421 | 4 % |
| model | 3 | 103 | 1 % |
| clkgen | 3 | 101 | 1 % |
| slope_tree | 1 | 24 | 0 % |
| det | 30 | 23 | 0 % |
| noise | 6 | 21 | 0 % |
| loop | 6 | 12 | 0 % |
| psrr | 6 | 10 | 0 % |
| vbe | 3 | 1 | 0 % |
| all | 119 | 10425 (174 min) | |

The aim is 200 CPU-minutes, which a 2-core machine needs to finish within CI's 120 minutes. The
start-up, held-clock start-up and enable records end once their figures are decided
(doc/notes/325): against the run of 3e683f9 (213 min in this table) they took 4842 s instead of
7251 s, with every figure of the spec table unchanged. The trim bench takes 37 % (about 180 s a
run, four chopped records of 12 µs in each). The CI run of a479ac1, with the divide-by-two in,
its duty and corner rows with seeds, and 114 more MOS devices in every whole-circuit step,
took 246 CPU-minutes (doc/notes/326). The earlier fresh-clone runs of 3e683f9, 1d7b8aa and
433f61d took 217, 222 and 216 CPU-minutes.

# CI time by bench

CPU time by bench of the fresh-clone `.ci/run` of 81e43b6 on December 24 (8 cores: wall
2471 s, CPU 274 min as `.ci/run` printed it, pytest, layout and the faults included). The
three drawn parts of the core are simulated from their extracted layout. Each run is one
single-thread ngspice, so its wall time from deck to log's last write is its CPU time. The
table is the output of `python3 doc/cpu_by_bench.py build/signoff/bgr` after that run.

| bench | runs | CPU s | share |
|---|---|---|---|
| startup | 12 | 6377 | 40 % |
| startup_held | 6 | 2673 | 17 % |
| chop | 13 | 2106 | 13 % |
| trim | 21 | 2033 | 13 % |
| enable | 3 | 1190 | 7 % |
| chop_at | 6 | 926 | 6 % |
| noise | 6 | 279 | 2 % |
| clkgen | 3 | 173 | 1 % |
| loop | 6 | 124 | 1 % |
| psrr | 6 | 108 | 1 % |
| slope_tree | 1 | 40 | 0 % |
| det | 30 | 36 | 0 % |
| vbe | 3 | 1 | 0 % |
| all | 116 | 16067 (268 min) | |

The aim is 200 CPU-minutes (`ci_cpu_time` in `signoff/pending`). The start-up, held-clock
start-up and enable records take 64 % of it: steps of at most 10 ns through a 200 µs ramp, and
reltol 1e-3 stopped 7 of their 15 records at a clock edge (doc/notes/316). Every whole-circuit
operating point still starts with a Newton that the dummy HBTs stop at most corners; with
ngspice's default iteration limit it hands over to the transient op after 12–17 s instead of
36–39 s (doc/notes/317), which brought the run from 304 to 274 CPU-minutes with the drawn
parts now extracted.

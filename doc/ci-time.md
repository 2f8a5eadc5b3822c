# CI time by bench

CPU time by bench of the fresh-clone `.ci/run` of December 24 (this revision, 8 cores: wall
2651 s, CPU 304 min as `.ci/run` printed it, pytest, layout and the faults included). Each run
is one single-thread ngspice, so its wall time from deck to log's last write is its CPU time.
The table is the output of `python3 doc/cpu_by_bench.py build/signoff/bgr` after that run.

| bench | runs | CPU s | share |
|---|---|---|---|
| startup | 12 | 5965 | 34 % |
| trim | 21 | 2803 | 16 % |
| chop | 13 | 2642 | 15 % |
| startup_held | 6 | 2539 | 14 % |
| enable | 3 | 1317 | 7 % |
| chop_at | 6 | 1041 | 6 % |
| noise | 6 | 678 | 4 % |
| psrr | 6 | 263 | 1 % |
| loop | 6 | 257 | 1 % |
| clkgen | 3 | 176 | 1 % |
| det | 30 | 35 | 0 % |
| slope_tree | 1 | 32 | 0 % |
| vbe | 3 | 1 | 0 % |
| all | 116 | 17749 (296 min) | |

The aim is 200 CPU-minutes (`ci_cpu_time` in `signoff/pending`). Where the time goes: every
whole-circuit operating point first spends about 21 s on a Newton that fails from the hint
(doc/notes/311), the start-up records with the clock running through a 200 µs ramp take
about 18 minutes each, and the 15 trim runs that find no Newton start still cost over a
minute each.

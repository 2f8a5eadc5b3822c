// the design loop crossover of 100 kHz, until model/ripple.py fits it to the chop records at tt (make model-ripple)
ripple_loop_hz = 1.000000e+05;

# Model records at slow_cold

Written by `model/records.py` from the parameters of the model bench run of d44fb05
(`signoff sim signoff/bgr.toml model --corner slow_cold`), at 3.0 V unless a supply is
given. Every figure here is from the real-number model, whose blocks were simulated with
the drawn parts extracted. The CSV records are left in the run's folder and not committed.

| record | result |
|---|---|
| code map at 20 C, 64 x 16 codes | level steps 0.4682 to 0.5442 mV, 0 outside 0.4-0.6 mV |
| code map at 60 C, 64 x 16 codes | level steps 0.4626 to 0.5492 mV, 0 outside 0.4-0.6 mV |
| trim on the model | slope 7, level 39, errors at 20 / 60 C -0.022 / -0.495 mV |
| box drift at level 39, slope codes 0 / 8 / 15 | 233.5 / 19.2 / 303.7 ppm/C |
| box drift at the trimmed codes | 16.94 ppm/C |
| output against supply, 3.0 to 3.6 V, 27 C | -0.0000 mV/V |

Failures: 0.

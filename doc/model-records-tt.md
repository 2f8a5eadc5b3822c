# Model records at tt

Written by `model/records.py` from the parameters of the model bench run of d44fb05
(`signoff sim signoff/bgr.toml model --corner tt`), at 3.3 V unless a supply is
given. Every figure here is from the real-number model, whose blocks were simulated with
the drawn parts extracted. The CSV records are left in the run's folder and not committed.

| record | result |
|---|---|
| code map at 20 C, 64 x 16 codes | level steps 0.4674 to 0.5439 mV, 0 outside 0.4-0.6 mV |
| code map at 60 C, 64 x 16 codes | level steps 0.4613 to 0.5485 mV, 0 outside 0.4-0.6 mV |
| trim on the model | slope 8, level 34, errors at 20 / 60 C +0.060 / -0.064 mV |
| box drift at level 34, slope codes 0 / 8 / 15 | 252.1 / 7.2 / 283.8 ppm/C |
| box drift at the trimmed codes | 7.20 ppm/C |
| output against supply, 3.0 to 3.6 V, 27 C | +0.0000 mV/V |

Failures: 0.

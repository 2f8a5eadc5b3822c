# Model records at fast_hot

Written by `model/records.py` from the parameters of the model bench run of d44fb05
(`signoff sim signoff/bgr.toml model --corner fast_hot`), at 3.6 V unless a supply is
given. Every figure here is from the real-number model, whose blocks were simulated with
the drawn parts extracted. The CSV records are left in the run's folder and not committed.

| record | result |
|---|---|
| code map at 20 C, 64 x 16 codes | level steps 0.4679 to 0.5451 mV, 0 outside 0.4-0.6 mV |
| code map at 60 C, 64 x 16 codes | level steps 0.4614 to 0.5493 mV, 0 outside 0.4-0.6 mV |
| trim on the model | slope 8, level 38, errors at 20 / 60 C +0.095 / -0.337 mV |
| box drift at level 38, slope codes 0 / 8 / 15 | 266.2 / 15.6 / 272.7 ppm/C |
| box drift at the trimmed codes | 15.62 ppm/C |
| output against supply, 3.0 to 3.6 V, 27 C | +0.0010 mV/V |

Failures: 0.

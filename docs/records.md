# Records of the model of errors

Written by model/records.py from `make records` (build/records/); do not edit by hand.
Run: make records at commit fb4c0ef, 2026-12-23.

Every figure here comes from the model (model/siatra_model.py) with the parameters that
the bench model took from block runs of the extracted core at each corner (the gate-bias
blocks and comparator as schematics). The model is held to the extracted core's insertion
loss at 2 GHz at the trimmed code by the row model_agreement; away from 2 GHz and from the
trimmed code it is the model's figure alone. The noise figure is not simulated: it is set
equal to the passive loss of the selected path.

## Insertion loss (dB), TX mode, ANT to TX, at the trimmed code

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 7.21 | 2.83 | 1.33 | 1.00 | 1.19 | 1.65 |
| ss_cold | 11 | 7.02 | 2.63 | 1.17 | 0.91 | 1.19 | 1.71 |
| ss_hot | 11 | 7.40 | 2.94 | 1.44 | 1.17 | 1.47 | 2.02 |
| ff_hot | 5 | 7.64 | 3.23 | 1.67 | 1.26 | 1.38 | 1.77 |

## Isolation (dB), TX mode, ANT to RX, at the trimmed code

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 54.71 | 44.32 | 39.31 | 36.50 | 34.78 | 33.67 |
| ss_cold | 11 | 55.61 | 45.21 | 40.25 | 37.50 | 35.86 | 34.83 |
| ss_hot | 11 | 52.96 | 42.50 | 37.50 | 34.76 | 33.15 | 32.16 |
| ff_hot | 5 | 52.63 | 42.21 | 37.14 | 34.26 | 32.47 | 31.31 |

## Return loss at ANT (dB), TX mode, at the trimmed code

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 2.15 | 5.73 | 12.83 | 26.63 | 12.88 | 8.51 |
| ss_cold | 11 | 2.19 | 5.98 | 14.00 | 23.32 | 11.53 | 7.65 |
| ss_hot | 11 | 2.15 | 5.84 | 13.64 | 22.05 | 11.36 | 7.55 |
| ff_hot | 5 | 2.09 | 5.41 | 11.59 | 23.71 | 14.34 | 9.45 |

## Return loss at TX (dB), TX mode, at the trimmed code

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 5.17 | 9.29 | 18.62 | 20.18 | 12.05 | 8.68 |
| ss_cold | 11 | 4.74 | 9.05 | 19.60 | 18.59 | 11.01 | 7.85 |
| ss_hot | 11 | 5.83 | 10.28 | 21.39 | 17.03 | 10.73 | 7.88 |
| ff_hot | 5 | 6.31 | 10.27 | 18.50 | 20.01 | 12.90 | 9.56 |

## Insertion loss (dB), RX mode, ANT to RX, at the trimmed code; the noise figure of the receive path is set equal to it

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 7.21 | 2.83 | 1.33 | 1.00 | 1.20 | 1.65 |
| ss_cold | 11 | 7.02 | 2.63 | 1.17 | 0.91 | 1.19 | 1.71 |
| ss_hot | 11 | 7.40 | 2.94 | 1.44 | 1.17 | 1.47 | 2.02 |
| ff_hot | 5 | 7.64 | 3.23 | 1.67 | 1.26 | 1.38 | 1.77 |

## Isolation (dB), RX mode, ANT to TX, at the trimmed code

| corner | code | 0.5 GHz | 1 GHz | 1.5 GHz | 2 GHz | 2.5 GHz | 3 GHz |
|---|---|---|---|---|---|---|---|
| tt | 8 | 54.71 | 44.32 | 39.31 | 36.49 | 34.77 | 33.67 |
| ss_cold | 11 | 55.61 | 45.21 | 40.24 | 37.50 | 35.86 | 34.83 |
| ss_hot | 11 | 52.96 | 42.49 | 37.49 | 34.75 | 33.14 | 32.15 |
| ff_hot | 5 | 52.62 | 42.20 | 37.14 | 34.25 | 32.46 | 31.30 |

## Insertion loss (dB) at 2 GHz, TX mode, against code (the trimmed code in bold)

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.292 | 1.233 | 1.184 | 1.141 | 1.104 | 1.072 | 1.044 | 1.019 | **0.997** | 0.978 | 0.961 | 0.945 | 0.932 | 0.919 | 0.908 | 0.899 |
| ss_cold | 1.276 | 1.211 | 1.158 | 1.113 | 1.074 | 1.040 | 1.011 | 0.986 | 0.963 | 0.943 | 0.925 | **0.909** | 0.895 | 0.882 | 0.870 | 0.860 |
| ss_hot | 1.602 | 1.533 | 1.474 | 1.423 | 1.378 | 1.338 | 1.303 | 1.272 | 1.243 | 1.218 | 1.195 | **1.174** | 1.155 | 1.138 | 1.122 | 1.108 |
| ff_hot | 1.501 | 1.438 | 1.383 | 1.336 | 1.295 | **1.259** | 1.227 | 1.199 | 1.174 | 1.152 | 1.132 | 1.114 | 1.099 | 1.085 | 1.072 | 1.061 |

## Trim yield under mismatch

The share of parts whose replica lands within 10% of its target after the 25 C search,
over a fixed-seed draw. The spreads (one sigma) come from the 30-sample mismatch run of
the deck model_spread at tt, 25 C: the replica's own spread, the comparator's offset
(its mean and sigma) and VG_ON's spread through the DAC and buffer. The ss_cold and
ff_hot draws use the tt spreads on their own corner's replica and VG_ON tables.

| corner | parts | seed | replica sigma (%) | offset mean (mV) | offset sigma (mV) | VG_ON sigma (mV) | replica error (%) | landing codes (count) | yield |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 1 | 0.209 | 0.146 | 0.612 | 8.05 | -0.60 to +5.64 | 7: 3, 8: 9067, 9: 930 | 100.00% |
| ss_cold | 10000 | 1 | 0.209 | 0.146 | 0.612 | 8.05 | -0.52 to +4.71 | 10: 7, 11: 9341, 12: 652 | 100.00% |
| ff_hot | 10000 | 1 | 0.209 | 0.146 | 0.612 | 8.05 | -0.49 to +8.76 | 4: 1124, 5: 8874, 6: 2 | 100.00% |

## Failures of this run

None: every corner's curves and each yield were written.

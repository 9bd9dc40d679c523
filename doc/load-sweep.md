# Load sweep of the buffer model

This record was written by model/load_sweep.py, run as `python3 model/load_sweep.py build/signoff/osalume.sim.model/spec/model build/load_sweep doc/load-sweep.md doc/plots/load_sweep.png`. The model figures come from the nodal model of the buffer, which is built at each corner and range from block simulations of the extracted core with the bias as schematic. The spot checks come from transistors, the loop and settle benches run on the same extracted core with the bias as schematic, with only the line and the settle bench's range pin changed.

Only the specification's rows below carry a verdict. The other loads have no limit, so a phase margin under 55 deg there is only noted. A spot check fails when the model's 1% settling time differs from the transistors' by more than 15%. A settle step that has not settled within its 10 us level is shown as unsettled.

| Figure | Range | Load | Limit |
|---|---|---|---|
| UGB | 500 pF range | 500 pF | at least 1 MHz |
| UGB | 1 nF range | 1 nF | at least 0.6 MHz |
| PM | 500 pF range | 500 pF | at least 55 deg |
| PM | 1 nF range | 1 nF | at least 55 deg |
| settling up | 500 pF range | 500 pF | at most 3 us |
| settling down | 500 pF range | 500 pF | at most 3 us |

## Summary

| Figure | 500 pF range | 1 nF range |
|---|---|---|
| Least model UGB at the range's own load | 1.261 MHz (ss_hot, 500 pF) | 1.214 MHz (ss_hot, 1 nF) |
| Least model PM at the range's own load | 77.7 deg (ff_hot, 500 pF) | 79.6 deg (ff_hot, 1 nF) |
| Least model PM over every load | 32.3 deg (ss_cold, 2 nF) | 59.2 deg (ff_hot, 2 nF) |
| Longest model settling up at 500 pF | 1.70 us (ss_hot, 500 pF) | 1.69 us (ss_hot, 500 pF) |
| Longest model settling down at 500 pF | 1.66 us (ss_cold, 500 pF) | 1.65 us (ss_cold, 500 pF) |
| Least transistor PM in the spot checks | 32.1 deg (ss_cold, 2 nF) | 58.7 deg (ff_hot, 2 nF) |
| Largest model settling error in the spot checks | +50.0% (tt, 2 nF, settling down) | +28.4% (ss_hot, 2 nF, settling up) |

Every figure with a limit meets it, on the model and on the transistors.

In 17 spot checks the model's settling time differs from the transistors' by more than 15%:

- tt, 500 pF range, 1 nF, settling up: +24.0%
- tt, 500 pF range, 1 nF, settling down: +17.1%
- tt, 500 pF range, 2 nF, settling down: +50.0%
- ss_cold, 500 pF range, 1 nF, settling up: +18.9%
- ss_cold, 500 pF range, 2 nF, settling down: +33.9%
- ss_hot, 500 pF range, 1 nF, settling down: +18.5%
- ss_hot, 500 pF range, 2 nF, settling down: +40.6%
- ff_cold, 500 pF range, 1 nF, settling up: +20.3%
- ff_cold, 500 pF range, 1 nF, settling down: +20.3%
- ff_cold, 500 pF range, 2 nF, settling down: +21.6%
- ff_hot, 500 pF range, 1 nF, settling up: +25.7%
- ff_hot, 500 pF range, 2 nF, settling down: +28.6%
- tt, 1 nF range, 2 nF, settling up: +22.4%
- tt, 1 nF range, 2 nF, settling down: +15.3%
- ss_cold, 1 nF range, 2 nF, settling up: +17.5%
- ss_hot, 1 nF range, 2 nF, settling up: +28.4%
- ss_hot, 1 nF range, 2 nF, settling down: +20.6%

## Model, 500 pF range

| Corner | Load | UGB (MHz) | PM (deg) | Up (us) | Down (us) | Flags |
|---|---|---|---|---|---|---|
| tt | 100 pF | 1.363 | 101.3 | 1.40 | 1.40 |  |
| tt | 200 pF | 1.416 | 97.6 | 1.40 | 1.40 |  |
| tt | 300 pF | 1.466 | 93.2 | 1.40 | 1.40 |  |
| tt | 500 pF | 1.537 | 82.8 | 1.40 | 1.41 | pass |
| tt | 700 pF | 1.540 | 72.2 | 1.43 | 1.42 |  |
| tt | 1 nF | 1.462 | 59.3 | 1.56 | 1.50 |  |
| tt | 1.5 nF | 1.302 | 45.1 | 1.76 | 1.70 | note: PM 45.1 deg under 55 deg |
| tt | 2 nF | 1.174 | 35.8 | 1.90 | 1.84 | note: PM 35.8 deg under 55 deg |
| ss_cold | 100 pF | 1.259 | 100.1 | 1.65 | 1.65 |  |
| ss_cold | 200 pF | 1.309 | 96.2 | 1.65 | 1.65 |  |
| ss_cold | 300 pF | 1.355 | 91.6 | 1.65 | 1.65 |  |
| ss_cold | 500 pF | 1.414 | 80.8 | 1.65 | 1.66 | pass |
| ss_cold | 700 pF | 1.412 | 69.9 | 1.67 | 1.68 |  |
| ss_cold | 1 nF | 1.339 | 56.6 | 1.87 | 1.79 |  |
| ss_cold | 1.5 nF | 1.196 | 41.9 | 2.09 | 2.02 | note: PM 41.9 deg under 55 deg |
| ss_cold | 2 nF | 1.081 | 32.3 | 2.23 | 2.17 | note: PM 32.3 deg under 55 deg |
| ss_hot | 100 pF | 1.124 | 103.6 | 1.69 | 1.60 |  |
| ss_hot | 200 pF | 1.171 | 99.5 | 1.69 | 1.60 |  |
| ss_hot | 300 pF | 1.214 | 94.5 | 1.69 | 1.61 |  |
| ss_hot | 500 pF | 1.261 | 83.2 | 1.70 | 1.62 | pass |
| ss_hot | 700 pF | 1.243 | 72.3 | 1.74 | 1.64 |  |
| ss_hot | 1 nF | 1.162 | 59.7 | 1.89 | 1.75 |  |
| ss_hot | 1.5 nF | 1.025 | 45.7 | 2.13 | 1.97 | note: PM 45.7 deg under 55 deg |
| ss_hot | 2 nF | 0.921 | 36.5 | 2.30 | 2.14 | note: PM 36.5 deg under 55 deg |
| ff_cold | 100 pF | 1.644 | 99.2 | 1.22 | 1.22 |  |
| ff_cold | 200 pF | 1.704 | 95.8 | 1.22 | 1.22 |  |
| ff_cold | 300 pF | 1.764 | 91.9 | 1.22 | 1.22 |  |
| ff_cold | 500 pF | 1.861 | 82.5 | 1.22 | 1.22 | pass |
| ff_cold | 700 pF | 1.893 | 72.2 | 1.24 | 1.23 |  |
| ff_cold | 1 nF | 1.827 | 59.1 | 1.33 | 1.28 |  |
| ff_cold | 1.5 nF | 1.642 | 44.5 | 1.51 | 1.45 | note: PM 44.5 deg under 55 deg |
| ff_cold | 2 nF | 1.483 | 35.1 | 1.62 | 1.57 | note: PM 35.1 deg under 55 deg |
| ff_hot | 100 pF | 1.428 | 100.7 | 1.42 | 1.42 |  |
| ff_hot | 200 pF | 1.483 | 95.7 | 1.41 | 1.42 |  |
| ff_hot | 300 pF | 1.527 | 90.0 | 1.41 | 1.41 |  |
| ff_hot | 500 pF | 1.552 | 77.7 | 1.41 | 1.41 | pass |
| ff_hot | 700 pF | 1.497 | 67.1 | 1.33 | 1.41 |  |
| ff_hot | 1 nF | 1.372 | 55.6 | 1.58 | 1.25 |  |
| ff_hot | 1.5 nF | 1.194 | 43.4 | 1.87 | 1.82 | note: PM 43.4 deg under 55 deg |
| ff_hot | 2 nF | 1.066 | 35.5 | 2.04 | 2.00 | note: PM 35.5 deg under 55 deg |

## Model, 1 nF range

| Corner | Load | UGB (MHz) | PM (deg) | Up (us) | Down (us) | Flags |
|---|---|---|---|---|---|---|
| tt | 100 pF | 1.338 | 103.3 | 1.40 | 1.41 |  |
| tt | 200 pF | 1.361 | 101.6 | 1.40 | 1.41 |  |
| tt | 300 pF | 1.382 | 99.7 | 1.40 | 1.40 |  |
| tt | 500 pF | 1.422 | 95.6 | 1.40 | 1.40 |  |
| tt | 700 pF | 1.454 | 91.1 | 1.40 | 1.41 |  |
| tt | 1 nF | 1.479 | 83.8 | 1.40 | 1.41 | pass |
| tt | 1.5 nF | 1.459 | 72.1 | 1.42 | 1.43 |  |
| tt | 2 nF | 1.397 | 62.5 | 1.54 | 1.49 |  |
| ss_cold | 100 pF | 1.229 | 102.6 | 1.66 | 1.66 |  |
| ss_cold | 200 pF | 1.250 | 100.8 | 1.65 | 1.66 |  |
| ss_cold | 300 pF | 1.271 | 98.8 | 1.65 | 1.66 |  |
| ss_cold | 500 pF | 1.308 | 94.5 | 1.65 | 1.65 |  |
| ss_cold | 700 pF | 1.337 | 89.7 | 1.65 | 1.65 |  |
| ss_cold | 1 nF | 1.358 | 82.0 | 1.65 | 1.66 | pass |
| ss_cold | 1.5 nF | 1.337 | 69.8 | 1.57 | 1.66 |  |
| ss_cold | 2 nF | 1.279 | 59.7 | 1.85 | 1.53 |  |
| ss_hot | 100 pF | 1.101 | 106.5 | 1.69 | 1.60 |  |
| ss_hot | 200 pF | 1.121 | 104.6 | 1.69 | 1.60 |  |
| ss_hot | 300 pF | 1.141 | 102.6 | 1.69 | 1.60 |  |
| ss_hot | 500 pF | 1.176 | 98.1 | 1.69 | 1.61 |  |
| ss_hot | 700 pF | 1.201 | 93.0 | 1.69 | 1.61 |  |
| ss_hot | 1 nF | 1.214 | 85.1 | 1.70 | 1.62 | pass |
| ss_hot | 1.5 nF | 1.181 | 72.9 | 1.75 | 1.66 |  |
| ss_hot | 2 nF | 1.118 | 63.2 | 1.90 | 1.76 |  |
| ff_cold | 100 pF | 1.615 | 100.8 | 1.22 | 1.22 |  |
| ff_cold | 200 pF | 1.639 | 99.2 | 1.22 | 1.22 |  |
| ff_cold | 300 pF | 1.663 | 97.5 | 1.22 | 1.22 |  |
| ff_cold | 500 pF | 1.708 | 93.9 | 1.22 | 1.22 |  |
| ff_cold | 700 pF | 1.746 | 89.8 | 1.21 | 1.22 |  |
| ff_cold | 1 nF | 1.785 | 83.2 | 1.21 | 1.22 | pass |
| ff_cold | 1.5 nF | 1.785 | 72.2 | 1.20 | 1.22 |  |
| ff_cold | 2 nF | 1.729 | 62.7 | 1.11 | 1.20 |  |
| ff_hot | 100 pF | 1.393 | 102.9 | 1.42 | 1.42 |  |
| ff_hot | 200 pF | 1.415 | 100.7 | 1.42 | 1.42 |  |
| ff_hot | 300 pF | 1.435 | 98.3 | 1.41 | 1.42 |  |
| ff_hot | 500 pF | 1.467 | 93.2 | 1.41 | 1.41 |  |
| ff_hot | 700 pF | 1.484 | 87.7 | 1.40 | 1.41 |  |
| ff_hot | 1 nF | 1.477 | 79.6 | 1.39 | 1.40 | pass |
| ff_hot | 1.5 nF | 1.409 | 68.1 | 1.30 | 1.35 |  |
| ff_hot | 2 nF | 1.320 | 59.2 | 1.26 | 1.26 |  |

## Spot checks on transistors

Errors are the model's figure less the transistors', in percent of the transistors'.

### Loop, 500 pF range

| Corner | Load | UGB model (MHz) | UGB transistors (MHz) | Error (%) | PM model (deg) | PM transistors (deg) | Error (%) | Flags |
|---|---|---|---|---|---|---|---|---|
| tt | 200 pF | 1.416 | 1.419 | -0.2 | 97.6 | 97.0 | +0.6 |  |
| tt | 1 nF | 1.462 | 1.460 | +0.1 | 59.3 | 58.7 | +1.1 |  |
| tt | 2 nF | 1.174 | 1.172 | +0.2 | 35.8 | 35.4 | +1.0 | note: transistors' PM 35.4 deg under 55 deg |
| ss_cold | 200 pF | 1.309 | 1.314 | -0.5 | 96.2 | 95.8 | +0.4 |  |
| ss_cold | 1 nF | 1.339 | 1.337 | +0.2 | 56.6 | 56.2 | +0.8 |  |
| ss_cold | 2 nF | 1.081 | 1.078 | +0.3 | 32.3 | 32.1 | +0.6 | note: transistors' PM 32.1 deg under 55 deg |
| ss_hot | 200 pF | 1.171 | 1.177 | -0.5 | 99.5 | 99.0 | +0.4 |  |
| ss_hot | 1 nF | 1.162 | 1.161 | +0.0 | 59.7 | 59.2 | +0.8 |  |
| ss_hot | 2 nF | 0.921 | 0.920 | +0.1 | 36.5 | 36.3 | +0.7 | note: transistors' PM 36.3 deg under 55 deg |
| ff_cold | 200 pF | 1.704 | 1.708 | -0.2 | 95.8 | 95.1 | +0.7 |  |
| ff_cold | 1 nF | 1.827 | 1.824 | +0.1 | 59.1 | 58.3 | +1.3 |  |
| ff_cold | 2 nF | 1.483 | 1.481 | +0.2 | 35.1 | 34.7 | +1.4 | note: transistors' PM 34.7 deg under 55 deg |
| ff_hot | 200 pF | 1.483 | 1.489 | -0.4 | 95.7 | 94.9 | +0.8 |  |
| ff_hot | 1 nF | 1.372 | 1.363 | +0.7 | 55.6 | 54.9 | +1.3 | note: transistors' PM 54.9 deg under 55 deg |
| ff_hot | 2 nF | 1.066 | 1.057 | +0.8 | 35.5 | 35.1 | +1.1 | note: transistors' PM 35.1 deg under 55 deg |

### Loop, 1 nF range

| Corner | Load | UGB model (MHz) | UGB transistors (MHz) | Error (%) | PM model (deg) | PM transistors (deg) | Error (%) | Flags |
|---|---|---|---|---|---|---|---|---|
| tt | 200 pF | 1.361 | 1.369 | -0.6 | 101.6 | 101.2 | +0.4 |  |
| tt | 1 nF | 1.479 | 1.488 | -0.6 | 83.8 | 83.2 | +0.8 |  |
| tt | 2 nF | 1.397 | 1.400 | -0.2 | 62.5 | 61.9 | +0.9 |  |
| ss_cold | 200 pF | 1.250 | 1.262 | -0.9 | 100.8 | 100.8 | -0.1 |  |
| ss_cold | 1 nF | 1.358 | 1.372 | -1.0 | 82.0 | 81.7 | +0.4 |  |
| ss_cold | 2 nF | 1.279 | 1.283 | -0.3 | 59.7 | 59.4 | +0.4 |  |
| ss_hot | 200 pF | 1.121 | 1.132 | -1.0 | 104.6 | 104.6 | +0.1 |  |
| ss_hot | 1 nF | 1.214 | 1.228 | -1.1 | 85.1 | 84.6 | +0.5 |  |
| ss_hot | 2 nF | 1.118 | 1.123 | -0.4 | 63.2 | 62.8 | +0.6 |  |
| ff_cold | 200 pF | 1.639 | 1.647 | -0.4 | 99.2 | 98.7 | +0.5 |  |
| ff_cold | 1 nF | 1.785 | 1.793 | -0.5 | 83.2 | 82.5 | +0.9 |  |
| ff_cold | 2 nF | 1.729 | 1.731 | -0.1 | 62.7 | 62.0 | +1.2 |  |
| ff_hot | 200 pF | 1.415 | 1.424 | -0.6 | 100.7 | 100.2 | +0.5 |  |
| ff_hot | 1 nF | 1.477 | 1.485 | -0.5 | 79.6 | 78.9 | +0.9 |  |
| ff_hot | 2 nF | 1.320 | 1.321 | -0.1 | 59.2 | 58.7 | +1.0 |  |

### Settling, 500 pF range

| Corner | Load | Up model (us) | Up transistors (us) | Error (%) | Down model (us) | Down transistors (us) | Error (%) | Flags |
|---|---|---|---|---|---|---|---|---|
| tt | 200 pF | 1.40 | 1.39 | +0.8 | 1.40 | 1.33 | +5.9 |  |
| tt | 1 nF | 1.56 | 1.26 | +24.0 | 1.50 | 1.28 | +17.1 | FAIL: model settling up off by more than 15%; FAIL: model settling down off by more than 15% |
| tt | 2 nF | 1.90 | 1.78 | +6.2 | 1.84 | 1.23 | +50.0 | FAIL: model settling down off by more than 15% |
| ss_cold | 200 pF | 1.65 | 1.66 | -0.7 | 1.65 | 1.59 | +4.1 |  |
| ss_cold | 1 nF | 1.87 | 1.57 | +18.9 | 1.79 | 1.57 | +14.1 | FAIL: model settling up off by more than 15% |
| ss_cold | 2 nF | 2.23 | 2.12 | +5.4 | 2.17 | 1.62 | +33.9 | FAIL: model settling down off by more than 15% |
| ss_hot | 200 pF | 1.69 | 1.65 | +2.2 | 1.60 | 1.52 | +5.2 |  |
| ss_hot | 1 nF | 1.89 | 1.82 | +3.8 | 1.75 | 1.48 | +18.5 | FAIL: model settling down off by more than 15% |
| ss_hot | 2 nF | 2.30 | 2.13 | +8.4 | 2.14 | 1.52 | +40.6 | FAIL: model settling down off by more than 15% |
| ff_cold | 200 pF | 1.22 | 1.19 | +2.5 | 1.22 | 1.19 | +2.5 |  |
| ff_cold | 1 nF | 1.33 | 1.11 | +20.3 | 1.28 | 1.06 | +20.3 | FAIL: model settling up off by more than 15%; FAIL: model settling down off by more than 15% |
| ff_cold | 2 nF | 1.62 | 1.54 | +5.4 | 1.57 | 1.29 | +21.6 | FAIL: model settling down off by more than 15% |
| ff_hot | 200 pF | 1.41 | 1.38 | +2.8 | 1.42 | 1.38 | +2.7 |  |
| ff_hot | 1 nF | 1.58 | 1.26 | +25.7 | 1.25 | 1.42 | -12.0 | FAIL: model settling up off by more than 15% |
| ff_hot | 2 nF | 2.04 | 1.93 | +5.9 | 2.00 | 1.56 | +28.6 | FAIL: model settling down off by more than 15% |

### Settling, 1 nF range

| Corner | Load | Up model (us) | Up transistors (us) | Error (%) | Down model (us) | Down transistors (us) | Error (%) | Flags |
|---|---|---|---|---|---|---|---|---|
| tt | 200 pF | 1.40 | 1.39 | +1.2 | 1.41 | 1.32 | +6.8 |  |
| tt | 1 nF | 1.40 | 1.38 | +1.9 | 1.41 | 1.29 | +8.8 |  |
| tt | 2 nF | 1.54 | 1.26 | +22.4 | 1.49 | 1.29 | +15.3 | FAIL: model settling up off by more than 15%; FAIL: model settling down off by more than 15% |
| ss_cold | 200 pF | 1.65 | 1.67 | -0.7 | 1.66 | 1.58 | +5.1 |  |
| ss_cold | 1 nF | 1.65 | 1.64 | +0.4 | 1.66 | 1.56 | +6.1 |  |
| ss_cold | 2 nF | 1.85 | 1.57 | +17.5 | 1.53 | 1.59 | -3.4 | FAIL: model settling up off by more than 15% |
| ss_hot | 200 pF | 1.69 | 1.65 | +2.3 | 1.60 | 1.51 | +6.3 |  |
| ss_hot | 1 nF | 1.70 | 1.65 | +2.8 | 1.62 | 1.49 | +8.6 |  |
| ss_hot | 2 nF | 1.90 | 1.48 | +28.4 | 1.76 | 1.46 | +20.6 | FAIL: model settling up off by more than 15%; FAIL: model settling down off by more than 15% |
| ff_cold | 200 pF | 1.22 | 1.20 | +1.8 | 1.22 | 1.13 | +8.3 |  |
| ff_cold | 1 nF | 1.21 | 1.16 | +4.6 | 1.22 | 1.13 | +7.4 |  |
| ff_cold | 2 nF | 1.11 | 1.11 | -0.1 | 1.20 | 1.20 | -0.5 |  |
| ff_hot | 200 pF | 1.42 | 1.39 | +1.7 | 1.42 | 1.30 | +9.0 |  |
| ff_hot | 1 nF | 1.39 | 1.35 | +2.9 | 1.40 | 1.32 | +5.8 |  |
| ff_hot | 2 nF | 1.26 | 1.26 | -0.4 | 1.26 | 1.36 | -7.0 |  |

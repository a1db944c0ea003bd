# Attempt-2 comparator on both kits

Written by `python -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs 6` at commit 21bc334. Schematic of netlists/spad_frontend_attempt2.spice.j2 with the sizes of bobfront.sizing.attempt2, 4 fF on each of TAIL, N1, OUT, OUT_B, EDGE, SET_B, the extracted SKY130 tile's wiring sums on every other net it has and 1 fF on the nets it lacks (VCL, RT, RX, FB); SG13G2 carries the same wiring as an estimate. Coupling is counted to ground.

## SKY130

Pair n-well on TAIL.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1202 | 451 / 530 / 221 | 123.0 | 85.5 | 37.3 | 1.18 | 13.41 | 0.1 / 0.1 | 146.5 | 271 / 354 | 13.3 |
| ss_hot | 1435 | 545 / 597 / 293 | 122.9 | 80.9 | 42.0 | 1.47 | 13.07 | 0.2 / 0.2 | 167.6 | 183 / 262 | 14.8 |
| ss_cold | 1261 | 513 / 438 / 310 | 128.6 | 95.4 | 32.9 | 0.92 | 12.40 | 0.0 / 0.0 | 181.2 | 352 / 442 | 12.4 |
| ff_hot | 1215 | 456 / 607 / 153 | 119.5 | 78.2 | 41.3 | 1.42 | 13.73 | 8.6 / 7.2 | 143.1 | 196 / 274 | 14.6 |
| ff_cold | 995 | 376 / 454 / 165 | 123.9 | 92.0 | 31.7 | 0.89 | 13.66 | 0.1 / 0.1 | 127.7 | 366 / 454 | 12.4 |
| sf | 1212 | 436 / 533 / 243 | 121.6 | 83.7 | 37.4 | 1.20 | 13.25 | 0.1 / 0.1 | 135.9 | 363 / 445 | 13.0 |
| fs | 1201 | 467 / 531 / 203 | 124.0 | 87.0 | 37.0 | 1.17 | 13.57 | 0.3 / 0.4 | 157.5 | 180 / 262 | 14.4 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 122.4 / 9.6 | 93.5 to 151.3 | 145.9 / 19.1 | 88.6 |
| ff_hot | worst trip | 118.8 / 10.1 | 88.4 to 149.1 | 142.5 / 19.2 | 84.9 |
| ff_cold | worst gap | 123.2 / 9.7 | 94.1 to 152.2 | 127.0 / 19.0 | 70.0 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 137.1 | 146.5 |
| trip shift, DC (mV) | -6.008 | -8.4 |
| TAIL less N1 at rest (mV) | 244.7 | 270.9 |
| TAIL less N1 at the trip (mV) | 330.2 | 353.9 |
| active current (uA) | 12.21 | 13.4 |
| hysteresis (mV) | 27.29 | 37.3 |
| TAIL term (ps) | 166.8 | 140.5 |
| OUT to the threshold (ps) | 285.1 | 310.3 |
| reader (ps) | 377 | 530.3 |
| edge, pulser and latch (ps) | 185.7 | 221.1 |
| noise (mV) | 1.383 | 1.2 |
| blanked current at ff_hot, START low (nA) | 9.174 | 8.6 |
| blanked current at ff_hot, START high (nA) | 6.311 | 7.2 |

Noise by device at tt, input-referred (mV rms): MN2 0.75, MN1 0.55, MP1 0.49, MP2 0.44, MCL 0.27, MT 0.14, MKR 0.08, MRT 0.05.

## SG13G2

Pair n-well on VDD.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1391 | 529 / 630 / 232 | 120.0 | 79.3 | 40.8 | 1.11 | 12.65 | 18156.1 / 18156.1 | 137.7 | 182 / 251 | 17.7 |
| ss_hot | 1683 | 635 / 697 / 350 | 119.1 | 73.0 | 46.0 | 1.36 | 12.37 | 1.7 / 1.6 | 155.3 | 153 / 219 | 18.8 |
| ss_cold | 1386 | 527 / 526 / 334 | 126.0 | 90.3 | 35.5 | 0.89 | 12.21 | 0.0 / 0.0 | 146.8 | 152 / 224 | 17.4 |
| ff_hot | 1408 | 518 / 751 / 139 | 110.7 | 64.9 | 46.0 | 1.31 | 13.16 | 47.0 / 47.0 | 115.2 | 194 / 264 | 18.5 |
| ff_cold | 1153 | 435 / 569 / 150 | 120.9 | 84.6 | 36.3 | 0.88 | 12.95 | 0.7 / 0.7 | 117.8 | 201 / 273 | 17.3 |
| sf | 1394 | 540 / 639 / 215 | 120.4 | 78.4 | 42.0 | 1.12 | 12.72 | 17789.3 / 17789.3 | 142.3 | 138 / 204 | 19.5 |
| fs | 1387 | 515 / 625 / 248 | 119.4 | 79.1 | 40.3 | 1.10 | 12.60 | 18623.7 / 18623.7 | 131.6 | 227 / 296 | 17.0 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 119.7 / 7.5 | 97.2 to 142.1 | 136.5 / 9.2 | 108.8 |
| ff_hot | worst trip, worst gap | 110.2 / 7.5 | 87.6 to 132.7 | 114.1 / 7.4 | 91.8 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 143.4 | 137.7 |
| trip shift, DC (mV) | -6.065 | -10.3 |
| TAIL less N1 at rest (mV) | 198.1 | 182.2 |
| TAIL less N1 at the trip (mV) | 267.8 | 251.1 |
| active current (uA) | 12.4 | 12.6 |
| hysteresis (mV) | 31.48 | 40.8 |
| TAIL term (ps) | 55.64 | 154.9 |
| OUT to the threshold (ps) | 281 | 373.8 |
| reader (ps) | 296.7 | 630.0 |
| edge, pulser and latch (ps) | 128.9 | 231.9 |
| noise (mV) | 1.273 | 1.1 |
| blanked current at ff_hot, START low (nA) | 48.01 | 47.0 |
| blanked current at ff_hot, START high (nA) | 44.03 | 47.0 |

Noise by device at tt, input-referred (mV rms): MP1 0.62, MP2 0.60, MN2 0.52, MN1 0.33, MT 0.22, MCL 0.19, MTE 0.07, MRT 0.07.

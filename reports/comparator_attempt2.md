# Attempt-2 comparator on both kits

Written by `python -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs 8` at commit fa64129. Schematic of netlists/spad_frontend_attempt2.spice.j2 with the sizes of bobfront.sizing.attempt2, 4 fF on each of TAIL, N1, OUT, OUT_B, EDGE, SET_B, the extracted SKY130 tile's wiring sums on every other net it has and 1 fF on the nets it lacks (VCL, RT, RX, FB); SG13G2 carries the same wiring as an estimate. Coupling is counted to ground.

## SKY130

Pair n-well on VDD.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1247 | 481 / 569 / 197 | 122.5 | 101.4 | 21.1 | 1.13 | 12.05 | 0.1 / 0.1 | 134.8 | 413 / 485 | 283 / 378 | 16.0 |
| ss_hot | 1438 | 559 / 623 / 256 | 122.4 | 99.1 | 23.4 | 1.39 | 11.84 | 0.3 / 0.2 | 154.9 | 305 / 373 | 162 / 254 | 16.4 |
| ss_cold | 1313 | 566 / 471 / 275 | 128.6 | 109.6 | 18.6 | 0.90 | 11.14 | 0.1 / 0.1 | 169.7 | 431 / 508 | 316 / 419 | 15.8 |
| ff_hot | 1253 | 481 / 644 / 129 | 119.7 | 96.7 | 23.1 | 1.34 | 12.23 | 13.3 / 9.1 | 133.6 | 401 / 469 | 258 / 350 | 16.2 |
| ff_cold | 1081 | 429 / 504 / 148 | 123.9 | 105.8 | 17.9 | 0.87 | 12.18 | 0.1 / 0.1 | 117.8 | 520 / 596 | 405 / 505 | 15.5 |
| sf | 1269 | 475 / 575 / 219 | 121.8 | 100.5 | 20.8 | 1.14 | 12.08 | 0.1 / 0.1 | 128.1 | 509 / 579 | 379 / 473 | 16.1 |
| fs | 1230 | 489 / 564 / 177 | 123.3 | 102.5 | 20.8 | 1.13 | 12.01 | 0.4 / 0.4 | 142.4 | 318 / 390 | 187 / 283 | 16.1 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 122.1 / 9.6 | 93.3 to 150.8 | 134.2 / 16.9 | 83.4 |
| ff_hot | worst trip | 119.2 / 10.2 | 88.7 to 149.7 | 133.0 / 17.1 | 81.8 |
| ff_cold | worst gap | 123.3 / 9.5 | 94.8 to 151.8 | 117.3 / 16.8 | 67.0 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 135.7 | 134.8 |
| trip shift, DC (mV) | -6.056 | -8.8 |
| TAIL less N1 at rest (mV) | 383.7 | 413.5 |
| TAIL less N1 at the trip (mV) | 454.7 | 484.6 |
| active current (uA) | 12.22 | 12.1 |
| hysteresis (mV) | 13.16 | 21.1 |
| TAIL term (ps) | 90.66 | 176.6 |
| OUT to the threshold (ps) | 275.1 | 304.5 |
| reader (ps) | 370 | 568.6 |
| edge, pulser and latch (ps) | 124.2 | 196.9 |
| noise (mV) | 1.336 | 1.1 |
| blanked current at ff_hot, START low (nA) | 13.29 | 13.3 |
| blanked current at ff_hot, START high (nA) | 6.925 | 9.1 |

Noise by device at tt, input-referred (mV rms): MN2 0.71, MN1 0.53, MP1 0.47, MP2 0.41, MCL 0.28, MT 0.13, MKR 0.09, MRT 0.06.

## SG13G2

Pair n-well on VDD.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1530 | 590 / 713 / 227 | 123.9 | 103.1 | 20.8 | 1.18 | 12.34 | 1.0 / 1.0 | 133.1 | 239 / 311 | 64 / 159 | 16.8 |
| ss_hot | 1817 | 702 / 773 / 342 | 123.7 | 101.0 | 22.8 | 1.43 | 12.14 | 2.0 / 1.7 | 152.9 | 219 / 289 | 24 / 118 | 16.9 |
| ss_cold | 1510 | 585 / 596 / 330 | 129.7 | 111.0 | 18.6 | 0.95 | 11.96 | 0.0 / 0.0 | 139.4 | 200 / 275 | 51 / 151 | 16.4 |
| ff_hot | 1553 | 587 / 844 / 122 | 115.5 | 93.0 | 22.7 | 1.40 | 12.74 | 60.1 / 51.7 | 118.8 | 263 / 333 | 66 / 158 | 17.3 |
| ff_cold | 1301 | 496 / 661 / 144 | 124.6 | 105.7 | 19.0 | 0.94 | 12.53 | 1.0 / 1.1 | 112.9 | 248 / 322 | 95 / 194 | 16.8 |
| sf | 1533 | 604 / 721 / 208 | 124.6 | 103.8 | 20.9 | 1.19 | 12.36 | 1.1 / 0.9 | 138.2 | 193 / 264 | 16 / 112 | 17.3 |
| fs | 1526 | 575 / 707 / 244 | 123.1 | 102.3 | 20.9 | 1.18 | 12.32 | 1.8 / 1.8 | 127.7 | 284 / 356 | 109 / 204 | 16.6 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 123.5 / 6.9 | 102.9 to 144.0 | 131.9 / 8.8 | 105.6 |
| ff_hot | worst trip | 114.9 / 6.9 | 94.2 to 135.7 | 117.6 / 7.6 | 94.7 |
| ff_cold | worst gap | 124.1 / 7.2 | 102.6 to 145.7 | 111.8 / 8.7 | 85.7 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 143.4 | 133.1 |
| trip shift, DC (mV) | -6.065 | -6.3 |
| TAIL less N1 at rest (mV) | 257.6 | 239.0 |
| TAIL less N1 at the trip (mV) | 327.3 | 311.1 |
| active current (uA) | 12.4 | 12.3 |
| hysteresis (mV) | 15.74 | 20.8 |
| TAIL term (ps) | 57.4 | 173.2 |
| OUT to the threshold (ps) | 284.9 | 416.8 |
| reader (ps) | 299.6 | 712.6 |
| edge, pulser and latch (ps) | 90.51 | 226.9 |
| noise (mV) | 1.437 | 1.2 |
| blanked current at ff_hot, START low (nA) | 57.35 | 60.1 |
| blanked current at ff_hot, START high (nA) | 48.08 | 51.7 |

Noise by device at tt, input-referred (mV rms): MP1 0.63, MP2 0.61, MN2 0.60, MN1 0.36, MCL 0.25, MT 0.24, MTE 0.08, MRT 0.06.

# Attempt-2 comparator on both kits

Written by `python -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs 8` at commit 5fba0fd. Schematic of netlists/spad_frontend_attempt2.spice.j2 with the sizes of bobfront.sizing.attempt2, 4 fF on each of TAIL, N1, OUT, OUT_B, EDGE, SET_B, the extracted SKY130 tile's wiring sums on every other net it has and 1 fF on the nets it lacks (VCL, RT, RX, FB); SG13G2 carries the same wiring as an estimate. Coupling is counted to ground.

## SKY130

Pair n-well on TAIL.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1174 | 451 / 530 / 193 | 122.9 | 85.5 | 37.3 | 1.18 | 13.41 | 0.1 / 0.1 | 146.5 | 271 / 354 | 138 / 246 | 13.3 |
| ss_hot | 1393 | 545 / 597 / 251 | 122.9 | 80.9 | 42.0 | 1.47 | 13.07 | 0.2 / 0.2 | 167.6 | 183 / 262 | 37 / 142 | 14.8 |
| ss_cold | 1213 | 513 / 438 / 262 | 128.6 | 95.4 | 32.9 | 0.92 | 12.40 | 0.0 / 0.0 | 181.2 | 352 / 442 | 234 / 351 | 12.4 |
| ff_hot | 1195 | 456 / 607 / 132 | 119.4 | 78.2 | 41.2 | 1.42 | 13.73 | 6.9 / 7.3 | 143.1 | 196 / 274 | 51 / 154 | 14.6 |
| ff_cold | 976 | 376 / 454 / 146 | 123.9 | 92.0 | 31.7 | 0.89 | 13.66 | 0.1 / 0.1 | 127.7 | 366 / 454 | 250 / 361 | 12.4 |
| sf | 1180 | 436 / 533 / 211 | 121.6 | 83.7 | 37.4 | 1.20 | 13.25 | 0.1 / 0.1 | 135.9 | 363 / 445 | 232 / 338 | 13.0 |
| fs | 1174 | 467 / 531 / 177 | 124.0 | 87.0 | 37.1 | 1.17 | 13.57 | 0.3 / 0.4 | 157.5 | 180 / 262 | 44 / 153 | 14.4 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 122.4 / 9.6 | 93.5 to 151.3 | 145.9 / 19.1 | 88.6 |
| ff_hot | worst trip | 118.8 / 10.1 | 88.4 to 149.1 | 142.5 / 19.2 | 84.9 |
| ff_cold | worst gap | 123.1 / 9.7 | 94.0 to 152.2 | 127.0 / 19.0 | 70.0 |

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
| edge, pulser and latch (ps) | 132.2 | 192.6 |
| noise (mV) | 1.383 | 1.2 |
| blanked current at ff_hot, START low (nA) | 12.76 | 6.9 |
| blanked current at ff_hot, START high (nA) | 6.393 | 7.3 |

Noise by device at tt, input-referred (mV rms): MN2 0.75, MN1 0.55, MP1 0.49, MP2 0.44, MCL 0.27, MT 0.14, MKR 0.08, MRT 0.05.

## SG13G2

Pair n-well on VDD.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1514 | 591 / 699 / 224 | 125.3 | 85.3 | 40.1 | 1.18 | 12.64 | 1.1 / 1.0 | 142.8 | 243 / 316 | 67 / 164 | 16.8 |
| ss_hot | 1822 | 715 / 769 / 338 | 125.4 | 81.4 | 44.0 | 1.43 | 12.35 | 2.0 / 1.7 | 163.9 | 226 / 297 | 30 / 126 | 16.9 |
| ss_cold | 1503 | 591 / 587 / 324 | 131.0 | 95.8 | 35.1 | 0.95 | 12.20 | 0.0 / 0.1 | 151.2 | 208 / 285 | 58 / 160 | 16.3 |
| ff_hot | 1529 | 581 / 824 / 125 | 116.7 | 72.3 | 44.5 | 1.38 | 13.10 | 59.5 / 52.0 | 124.9 | 263 / 334 | 64 / 158 | 17.4 |
| ff_cold | 1263 | 485 / 635 / 143 | 125.6 | 89.5 | 36.2 | 0.93 | 12.94 | 1.0 / 1.2 | 121.3 | 250 / 325 | 96 / 195 | 16.9 |
| sf | 1521 | 608 / 708 / 206 | 126.2 | 85.9 | 40.4 | 1.18 | 12.71 | 1.0 / 0.9 | 149.2 | 199 / 271 | 21 / 118 | 17.3 |
| fs | 1507 | 574 / 693 / 241 | 124.4 | 84.4 | 39.9 | 1.17 | 12.58 | 1.9 / 1.9 | 136.3 | 286 / 359 | 111 / 207 | 16.7 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 125.0 / 6.8 | 104.5 to 145.4 | 141.6 / 8.9 | 115.1 |
| ff_hot | worst trip | 116.1 / 6.8 | 95.6 to 136.6 | 123.7 / 7.5 | 101.3 |
| ff_cold | worst gap | 125.2 / 7.2 | 103.7 to 146.7 | 120.2 / 8.8 | 93.7 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 143.4 | 142.8 |
| trip shift, DC (mV) | -6.065 | -5.0 |
| TAIL less N1 at rest (mV) | 257.3 | 243.4 |
| TAIL less N1 at the trip (mV) | 327 | 316.3 |
| active current (uA) | 12.4 | 12.6 |
| hysteresis (mV) | 31.48 | 40.1 |
| TAIL term (ps) | 55.64 | 165.1 |
| OUT to the threshold (ps) | 288 | 426.1 |
| reader (ps) | 301.8 | 699.1 |
| edge, pulser and latch (ps) | 94.12 | 224.1 |
| noise (mV) | 1.438 | 1.2 |
| blanked current at ff_hot, START low (nA) | 56.54 | 59.5 |
| blanked current at ff_hot, START high (nA) | 47.27 | 52.0 |

Noise by device at tt, input-referred (mV rms): MP1 0.63, MP2 0.60, MN2 0.60, MN1 0.36, MT 0.25, MCL 0.22, MTE 0.08, MRT 0.05.

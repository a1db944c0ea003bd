# Attempt-2 comparator on both kits

Written by `python -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs 8` at commit 47bafca. Schematic of netlists/spad_frontend_attempt2.spice.j2 with the sizes of bobfront.sizing.attempt2, 4 fF on each of TAIL, N1, OUT, OUT_B, EDGE, SET_B, the extracted SKY130 tile's wiring sums on every other net it has and 1 fF on the nets it lacks (VCL, RT, RX, FB); SG13G2 carries the same wiring as an estimate. Coupling is counted to ground.

## SKY130

Pair n-well on TAIL.

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1202 | 451 / 530 / 221 | 123.0 | 85.5 | 37.3 | 1.18 | 13.41 | 0.1 / 0.1 | 146.5 | 271 / 354 | 138 / 246 | 13.3 |
| ss_hot | 1435 | 545 / 597 / 293 | 122.9 | 80.9 | 42.0 | 1.47 | 13.07 | 0.2 / 0.2 | 167.6 | 183 / 262 | 37 / 142 | 14.8 |
| ss_cold | 1261 | 513 / 438 / 310 | 128.6 | 95.4 | 32.9 | 0.92 | 12.40 | 0.0 / 0.0 | 181.2 | 352 / 442 | 234 / 351 | 12.4 |
| ff_hot | 1215 | 456 / 607 / 153 | 119.5 | 78.2 | 41.3 | 1.42 | 13.73 | 8.6 / 7.2 | 143.1 | 196 / 274 | 51 / 154 | 14.6 |
| ff_cold | 995 | 376 / 454 / 165 | 123.9 | 92.0 | 31.7 | 0.89 | 13.66 | 0.1 / 0.1 | 127.7 | 366 / 454 | 250 / 361 | 12.4 |
| sf | 1212 | 436 / 533 / 243 | 121.6 | 83.7 | 37.4 | 1.20 | 13.25 | 0.1 / 0.1 | 135.9 | 363 / 445 | 232 / 338 | 13.0 |
| fs | 1201 | 467 / 531 / 203 | 124.0 | 87.0 | 37.0 | 1.17 | 13.57 | 0.3 / 0.4 | 157.5 | 180 / 262 | 44 / 153 | 14.4 |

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

| corner | delay (ps) | comparator / reader / logic (ps) | trip (mV) | release (mV) | hysteresis (mV) | noise (mV) | active (uA) | blanked, START low / high (nA) | gap (mV) | TAIL less N1, rest / trip (mV) | MP1 VDS less VDSAT, rest / trip (mV) | C into ANODE (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1530 | 591 / 700 / 239 | 125.3 | 85.3 | 40.0 | 1.18 | 12.64 | 0.9 / 0.8 | 142.8 | 243 / 316 | 67 / 164 | 16.8 |
| ss_hot | 1850 | 715 / 770 / 365 | 125.5 | 81.4 | 44.0 | 1.43 | 12.35 | 1.7 / 1.6 | 163.9 | 226 / 297 | 30 / 126 | 16.9 |
| ss_cold | 1531 | 591 / 587 / 352 | 131.0 | 95.8 | 35.0 | 0.95 | 12.20 | 0.0 / 0.0 | 151.2 | 208 / 285 | 58 / 160 | 16.3 |
| ff_hot | 1543 | 581 / 828 / 135 | 116.8 | 72.3 | 44.6 | 1.38 | 13.09 | 50.4 / 47.0 | 124.9 | 263 / 334 | 64 / 158 | 17.4 |
| ff_cold | 1274 | 485 / 637 / 151 | 125.6 | 89.5 | 36.2 | 0.93 | 12.94 | 0.7 / 0.7 | 121.3 | 250 / 325 | 96 / 195 | 16.9 |
| sf | 1536 | 608 / 709 / 219 | 126.2 | 85.9 | 40.4 | 1.18 | 12.71 | 0.8 / 0.8 | 149.2 | 199 / 271 | 21 / 118 | 17.3 |
| fs | 1524 | 574 / 693 / 257 | 124.4 | 84.4 | 39.9 | 1.17 | 12.58 | 1.6 / 1.6 | 136.3 | 286 / 359 | 111 / 207 | 16.7 |

Mismatch, 40 samples (seeds 2 to 41):

| corner | chosen as | trip mean / sigma (mV) | trip mean - 3 sigma to + 3 sigma (mV) | gap mean / sigma (mV) | gap mean - 3 sigma (mV) |
|---|---|---|---|---|---|
| tt | typical | 125.0 / 6.8 | 104.6 to 145.4 | 141.6 / 8.9 | 115.1 |
| ff_hot | worst trip | 116.2 / 6.8 | 95.8 to 136.7 | 123.7 / 7.5 | 101.3 |
| ff_cold | worst gap | 125.2 / 7.2 | 103.7 to 146.8 | 120.2 / 8.8 | 93.7 |

Predictions of the sizing code against these runs at tt (blanked current at ff_hot):

| figure | predicted | simulated |
|---|---|---|
| rest gap (mV) | 143.4 | 142.8 |
| trip shift, DC (mV) | -6.065 | -5.0 |
| TAIL less N1 at rest (mV) | 257.3 | 243.4 |
| TAIL less N1 at the trip (mV) | 327 | 316.3 |
| active current (uA) | 12.4 | 12.6 |
| hysteresis (mV) | 31.48 | 40.0 |
| TAIL term (ps) | 55.64 | 165.1 |
| OUT to the threshold (ps) | 288 | 426.1 |
| reader (ps) | 301.8 | 700.2 |
| edge, pulser and latch (ps) | 128.9 | 239.0 |
| noise (mV) | 1.438 | 1.2 |
| blanked current at ff_hot, START low (nA) | 48.01 | 50.4 |
| blanked current at ff_hot, START high (nA) | 44.03 | 47.0 |

Noise by device at tt, input-referred (mV rms): MP1 0.63, MP2 0.60, MN2 0.60, MN1 0.36, MT 0.25, MCL 0.22, MTE 0.08, MRT 0.05.

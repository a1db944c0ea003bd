# Comparator candidates of the front end

Written by `python -m bobfront.sizing.study --kits sky130 sg13g2 --jobs 8` at commit 1cafcbb; the figures come from the schematic with the lumped wiring of the extracted SKY130 tile.

Every net of the tile but VSS carries its wiring sum as a capacitor to ground, coupling counted to ground as an estimate; the new nets FB and AT carry 1 fF. SG13G2 has no layout yet and uses the SKY130 tile's figures as an estimate. sigma_mv is the spread of the trip bench's trip point over 16 mismatch samples (seeds 2 to 17) at each corner. margin counts START edges with VREF 35 mV higher after an avalanche at the shortest dead time. A noise figure fails where the operating-point search left OUT more than 10 mV from the skewed gate's threshold.

## SKY130

Corners: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C). Added devices, W/L: MFL 1.2/1 um, MFS 0.42/0.15 um, MAL 1.2/1 um x2, MAS 0.42/0.15 um.

| candidate | corner | detect_ps | comparator_ps | latch_ps | margin | active_ua | trip_mv | hysteresis_mv | sigma_mv (16 samples) | noise_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| A, chosen | tt | 2621 | 1944 | 677 | no START | 12.6 | 129.7 | 23.4 | 16.7 (mean 131.1) | 1.26 |
| A, chosen | ss_cold | 2802 | 1679 | 1123 | no START | 12.2 | 127.6 | 22.3 | 16.5 (mean 129.1) | 1.00 |
| B, regenerative output | tt | 2604 | 1945 | 658 | no START | 12.6 | 129.1 | 46.2 | 16.9 (mean 130.5) | fails: OUT +326 mV from threshold |
| B, regenerative output | ss_cold | 2809 | 1678 | 1131 | no START | 12.2 | 127.7 | 42.0 | 16.6 (mean 129.1) | fails: OUT +527 mV from threshold |
| C, adaptive tail | tt | 2626 | 1944 | 682 | no START | 12.6 | 129.4 | 26.4 | 16.7 (mean 130.6) | fails: OUT +304 mV from threshold |
| C, adaptive tail | ss_cold | 2812 | 1678 | 1134 | no START | 12.2 | 127.6 | 25.0 | 16.5 (mean 129.1) | 1.00 |

## SG13G2

Corners: tt (tt, 1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C). Added devices, W/L: MFL 1.2/1 um, MFS 0.3/0.13 um, MAL 1.2/1 um x2, MAS 0.3/0.13 um.

| candidate | corner | detect_ps | comparator_ps | latch_ps | margin | active_ua | trip_mv | hysteresis_mv | sigma_mv (16 samples) | noise_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| A, chosen | tt | 2878 | 1888 | 990 | no START | 12.2 | 148.7 | 15.2 | 9.4 (mean 150.6) | fails: OUT -51 mV from threshold |
| A, chosen | ss_cold | 2922 | 1521 | 1401 | no START | 11.8 | 131.7 | 14.6 | 6.8 (mean 133.5), 8 without START | fails: OUT -113 mV from threshold |
| B, regenerative output | tt | 2848 | 1908 | 940 | no START | 12.2 | 144.8 | 30.5 | 10.9 (mean 143.7) | fails: OUT -234 mV from threshold |
| B, regenerative output | ss_cold | 2948 | 1534 | 1414 | no START | 11.8 | 131.7 | 38.8 | 10.9 (mean 131.5) | fails: OUT +67 mV from threshold |
| C, adaptive tail | tt | 2883 | 1888 | 995 | no START | 12.2 | 147.0 | 18.4 | 9.6 (mean 148.0) | fails: OUT -125 mV from threshold |
| C, adaptive tail | ss_cold | 2944 | 1521 | 1423 | no START | 11.8 | 131.7 | 17.4 | 10.9 (mean 133.3), 2 without START | fails: OUT -162 mV from threshold |

Cross-check, A on SKY130 at tt: detect_ps 2621 here against 3091 on the extracted netlist from `signoff sim signoff/frontend_sky130.toml delay --corner tt --out /tmp/study_signoff`.

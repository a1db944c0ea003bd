Comparator design study
=======================

The front end keeps the plain 5T comparator of the first tile, with its
hysteresis device MH now switched by the delay chain's first node D1 and the
chain now reading EDGE instead of OUT_B. The hand-analysis sizing code sets
every device, and the tile is drawn again from its table. Two candidates whose
extra current flows only after the trip, a regenerative output stage and an
adaptive tail, were sized the same way and judged with the wiring of the
extracted tile. Neither is faster than the plain comparator by more than 1%,
both fail the margin run like it, and the regenerative stage leaves no stable
operating point for the noise figure, so we chose the simplest.

The detection-delay row (500 ps) is still missed by a factor of five to seven,
at every corner. This document records the attempt as the first of the three
that the row needs before it may stand unmet at a release, and it says what the
next attempt changes.

Where the delay goes
--------------------

The sizing code (``python -m bobfront.sizing.frontend --kit sky130``) splits
the delay of a 0.2 V step into three parts, which its tests compare with the
delay bench on the schematic at tt:

* TAIL first has to follow the higher gate. At rest it sits one source-gate
  voltage above the anode, and after the step one above VREF, so it climbs
  about VREF while the pair's gates, the tail's drain and the pair's ring load
  it. This takes C_TAIL × VREF / I_tail.
* OUT then charges to the skewed gate's threshold (about 0.44 VDD) with the
  current that the pair steers, less what the mirror still sinks. At the
  pair's inversion level a 70 mV overdrive steers about 70% of the tail, so
  the net current is 0.4 of it. This takes C_OUT × V_M / I_net.
* The skewed gate switches only once OUT has passed its threshold by a
  quarter of a volt at the same slope, then the edge inverter, the pulser and
  the latch follow.

.. list-table:: Node capacitances of the chosen design at tt (sizing code)
   :header-rows: 1

   * - Node
     - Devices (fF)
     - Wiring budget (fF)
     - Total (fF)
   * - OUT
     - 3.1
     - 8.0
     - 11.1
   * - N1
     - 15.3
     - 9.5
     - 24.8
   * - TAIL
     - 14.4
     - 13.5
     - 27.9

With these numbers the code predicts 2.01 ns for the comparator and 0.74 ns
for the gate, pulser and latch at tt, against 1.97 ns and 0.58 ns from the
delay bench on the schematic with the same wiring as lumped capacitors. With
no wiring at all it still predicts 0.99 ns in total, because the pair's gates
alone put 14 fF on TAIL. For 250 ps on the comparator half, C_OUT × V_M /
I_net asks for about 19 µA of net current even at the 6.1 fF that OUT would
carry with 3 fF of wiring, and the active-current row allows 15 µA in all.
A continuous-time comparator with this swing on OUT cannot meet the row within
the current budget, whatever its wiring.

Candidates
----------

Every candidate starts from the chosen netlist with the sizing code's table.

A, chosen
   The 5T comparator with MH from N1 to D1. D1 = INV(EDGE) falls only after
   the edge inverter has switched, and the edge inverter's threshold lies below
   half supply, so MH is off while OUT sits at the skewed gate's threshold and
   turns on once the decision is made.

B, regenerative output
   MH removed. A pull-up onto OUT through MFS (gate OUT_B) from MFL (gate VBP,
   a quarter of the tail's width), so that once OUT_B starts to fall a quarter
   of the tail current is added to OUT. It releases when the mirror sinks more
   than that, which it does once the anode is back below the lower trip point.

C, adaptive tail
   A, plus MAS (gate OUT_B) from MAL (gate VBP, half of the tail's width) into
   TAIL, so that the tail grows by half once OUT_B starts to fall.

The figures below are from the report "Comparator candidates of the front end"
(``reports/comparator_study.md``), written by ``python -m bobfront.sizing.study
--kits sky130 sg13g2`` at commit 1cafcbb. The runner is now
``bobfront.studies.comparator`` (``make study``). Each candidate ran on its schematic
with every net of the extracted SKY130 tile carrying its wiring sum as a
capacitor to ground. SG13G2 has no layout yet, so it carries the SKY130 tile's
wiring as an estimate. The margin run raises VREF by 35 mV and drives the
anode with an avalanche at the shortest dead time (0.19 V, then falling at
33 mV/ns). The study's spread comes from the schematic, whose multi-finger
devices take one mismatch draw for all their fingers, so it reads about 1.8
times the 9 mV that the trip row measures on the extracted tile.

.. list-table:: SKY130, lumped wiring of the extracted tile
   :header-rows: 1

   * - Candidate, corner
     - Delay (ps)
     - Comparator / latch (ps)
     - Margin run
     - Active (µA)
     - Hysteresis (mV)
     - Noise (mV)
   * - A, tt
     - 2621
     - 1944 / 677
     - no START
     - 12.6
     - 23.4
     - 1.26
   * - A, ss_cold
     - 2802
     - 1679 / 1123
     - no START
     - 12.2
     - 22.3
     - 1.00
   * - B, tt
     - 2604
     - 1945 / 658
     - no START
     - 12.6
     - 46.2
     - no operating point
   * - B, ss_cold
     - 2809
     - 1678 / 1131
     - no START
     - 12.2
     - 42.0
     - no operating point
   * - C, tt
     - 2626
     - 1944 / 682
     - no START
     - 12.6
     - 26.4
     - no operating point
   * - C, ss_cold
     - 2812
     - 1678 / 1134
     - no START
     - 12.2
     - 25.0
     - 1.00

.. list-table:: SG13G2, schematic with the SKY130 tile's wiring as an estimate
   :header-rows: 1

   * - Candidate, corner
     - Delay (ps)
     - Comparator / latch (ps)
     - Margin run
     - Active (µA)
     - Trip (mV)
     - Hysteresis (mV)
   * - A, tt
     - 2878
     - 1888 / 990
     - no START
     - 12.2
     - 148.7
     - 15.2
   * - A, ss_cold
     - 2922
     - 1521 / 1401
     - no START
     - 11.8
     - 131.7
     - 14.6
   * - B, tt
     - 2848
     - 1908 / 940
     - no START
     - 12.2
     - 144.8
     - 30.5
   * - B, ss_cold
     - 2948
     - 1534 / 1414
     - no START
     - 11.8
     - 131.7
     - 38.8
   * - C, tt
     - 2883
     - 1888 / 995
     - no START
     - 12.2
     - 147.0
     - 18.4
   * - C, ss_cold
     - 2944
     - 1521 / 1423
     - no START
     - 11.8
     - 131.7
     - 17.4

B and C add their current only once OUT_B moves, which is after most of the
delay has passed, so they gain at most 17 ps. B doubles the hysteresis, and its
loop regenerates at the skewed gate's threshold, so the noise search finds no
operating point there. C's search failed at tt. On SG13G2 the noise search
failed for every candidate (OUT ended 51 to 234 mV from the threshold), even
with every logic node set to its armed level, so the study gives no SG13G2
noise figure. SG13G2 also trips 19 mV above VREF at tt with these rules, its
hysteresis of 15 mV is at the low end, and on the trip bench's slow ramp at
ss_cold 8 of A's 16 mismatch samples set no START (2 of C's), which the SG13G2
port has to take up.

We chose A: it is as fast as the others, it has the fewest devices, its noise
operating point exists, and its hysteresis of 20 to 26 mV is more than ten
times its noise at every corner.

On SKY130 the study's lumped wiring gives 2621 ps at tt where signoff's run
on the extracted netlist gives 3091 ps, so the lumped model reads 15% fast. Every figure of the chosen design below is from the extracted
netlist.

Topology rules
--------------

The chosen design keeps the rules of the amended plan:

* The skewed gate (MKP, MKN) is the only reader of OUT, and the chain reads
  EDGE, which switches after OUT_B. This removes the race of design review
  finding R19, in which the chain's NAND switched on OUT_B before the edge
  inverter and closed the pulse before it opened. The chain's first inverter
  pulls down through a 0.5 µm long device, so its threshold lies above the
  pulser's, and a slowly rising EDGE sets START before the chain closes the
  pulse. Without it, 3 of the 40 mismatch runs at ff_hot made a runt on SET_B.
* The hysteresis bench measures 20.8 to 26.4 mV and the noise bench 1.07 to
  1.94 mV, so at every corner the hysteresis is at least 13 times the noise.
  The release point lies at 101 to 110 mV, inside the trip window.
* While CLK is low, D2 = NAND(D1, CLK) is held high and DLY_B low, so the chain
  is held at both ends with no gate in the detection path.
* The trip point plus three sigma of its 40 mismatch samples is at most
  161.5 mV (ff_hot), against the 165 mV of the margin run.
* MH shares the N1 current only while D1 is low, and D1 follows OUT, so the
  comparator releases once the anode is below the release point. The recharge
  bench's second detection shows it at every corner.

Sizing
------

``bobfront/sizing/frontend.py`` takes the locked limits and the kit data of
``bobfront/sizing/data`` (written by ``python -m bobfront.sizing.characterise``)
and returns the table that both the netlist template and the layout read. Its
rules are:

* The tail takes 80% of the active-current row, as a ratio of the benches'
  bias master, in fingers no taller than the VDD band.
* The pair has two 2 µm fingers, and its length puts it at an inversion
  coefficient of 3.5.
* The offset budget is the margin run's 35 mV less the largest systematic
  shift (4 mV, at ff_hot), over three. The pair takes its share from Pelgrom's
  law, and the load's length is the shortest that keeps the rest, with its
  mismatch referred to the input by gm_n / gm_p.
* MH's size gives 20 mV of hysteresis: ln(1 + β_MH / β_MN1) over the pair's
  gm/Id.
* The skewed gate's NMOS is 20/7 of its PMOS. The wider NMOS brings the gate's
  threshold down, so the load mirror's drains sit closer at the trip, which
  takes the trip's systematic shift at ff_hot from 8 to 4 mV.
* The logic, ballast and switches take the kit's minimum width or a small
  multiple of it.

Each kind of prediction is compared at one point with a simulation of the
schematic at tt in ``tests/test_sizing.py``:

.. list-table:: Predictions against simulation, SKY130 at tt
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Test band
   * - Tail current (µA)
     - 12.0
     - 12.6
     - 15%
   * - Capacitance on OUT (fF)
     - 11.1
     - 14.6
     - × 1.5
   * - Comparator half (ps)
     - 2008
     - 1966
     - × 2
   * - Gate, pulser and latch (ps)
     - 740
     - 580
     - × 2
   * - Input noise (mV)
     - 1.68
     - 1.26
     - × 2
   * - Blanked current (nA)
     - 1.07
     - 0.67
     - × 2

The trip spread, the hysteresis, the ballast current at the shortest dead time
and t_wake are held within a factor of 2 in the same file. The ballast current
at the longest dead time is a listed miss: the gm/Id table comes from a 0.5 µm
long device and MQ is 4 µm long, so deep in weak inversion the predicted gate
voltage lets 3.5 times the wanted current flow. The kit data holds no overlap
capacitance, which is why the OUT capacitance is held to a band of 1.5.

The chosen design on the extracted tile
---------------------------------------

From ``signoff run signoff/frontend_sky130.toml`` on commit c9c2a9f, on the netlist
extracted with resistance:

.. list-table:: Chosen design, SKY130, extracted
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Comparator / latch (ps)
     - Trip (mV)
     - Mean ± 3σ, 40 samples (mV)
     - Hysteresis (mV)
     - Noise (mV)
     - Active (µA)
   * - tt
     - 3091
     - 2269 / 822
     - 130.3
     - 103.7 to 157.3
     - 23.7
     - 1.47
     - 12.5
   * - ss_hot
     - 3473
     - 2330 / 1143
     - 127.9
     - 101.2 to 155.2
     - 26.4
     - 1.94
     - 12.3
   * - ss_cold
     - 3303
     - 1941 / 1362
     - 128.4
     - 102.4 to 155.1
     - 22.8
     - 1.14
     - 12.1
   * - ff_hot
     - 3161
     - 2566 / 595
     - 133.9
     - 106.7 to 161.5
     - 24.2
     - 1.79
     - 12.8
   * - ff_cold
     - 2658
     - 2053 / 604
     - 131.4
     - 104.8 to 158.3
     - 20.8
     - 1.07
     - 12.6
   * - sf
     - 3009
     - 2075 / 933
     - 129.5
     - 103.0 to 156.5
     - 24.8
     - 1.47
     - 12.3
   * - fs
     - 3163
     - 2411 / 752
     - 131.0
     - 104.3 to 158.1
     - 22.4
     - 1.47
     - 12.6

The delay is 2.66 to 3.47 ns, against 3.10 to 4.03 ns for the first tile in
the run of commit 73048dd. Every one of the 280 mismatch runs sets START, and
the trip row over mismatch is met. The noise row is met at tt, ss_cold,
ff_cold, sf and fs and missed at ss_hot (1.94 mV) and ff_hot (1.79 mV). In a
breakdown by device at ss_hot, MN2's two fingers give 52% of the noise power
and the pair 28%. MN2's noise reaches OUT directly, while above the poles of N1
and TAIL only part of the signal does, so smaller capacitances on those nodes
would help the noise as well as the delay. The blanked current is 111.9 nA at ff_hot, the area 391.07 µm².

The wiring of the fast nodes barely moved, because the floorplan is the first
tile's: OUT 7.37 to 7.77 fF, N1 8.60 to 9.40 fF, TAIL 13.85 to 12.92 fF, OUT_B
4.19 to 3.51 fF and SET_B 3.21 to 3.22 fF, first tile to this one. The
document "Front-end layout" gives the budgets.

Attempt record for the detection delay
--------------------------------------

Attempt 1 (this design, in the run above): 5T comparator with a 12 µA tail,
2 × 2/0.3 µm pair, 2 × 0.6/0.9 µm load, MH 0.42/1.05 µm switched by D1, skewed
gate 0.42/0.15 µm and 1.2/0.15 µm, chain from EDGE. Extracted delay 2.66 to 3.47 ns
at the seven corners, worst at ss_hot. The regenerative output and the adaptive
tail gained at most 17 ps in the study above.

The next attempt changes the two terms that dominate. It draws the pair, the
mirror and the skewed gate as one block, so that OUT and N1 carry about 3 fF
of wiring and TAIL about 5 fF (the sizing code predicts 1.65 ns at tt for that).
It also cuts the swing that OUT needs before the skewed gate switches, with a
reader whose threshold sits close to OUT's resting level, because the
analysis above shows that no wiring budget alone brings the comparator half
within 250 ps at 15 µA.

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

The second attempt, a comparator whose output rests just below the reader's
threshold, is a candidate of the study so far. Its section below gives its
design, its figures on both kits and the sizes that its tile must draw.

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

Attempt 2: OUT held just below the reader's threshold
------------------------------------------------------

Attempt 1 spent most of its time moving OUT about 0.7 V from near VSS to the
skewed gate's threshold with the few microamps that the pair steers. Attempt 2
keeps the pair as the first stage and holds OUT at rest a fixed gap below the
threshold of the gate that reads it, so that a detection has to move OUT by
the gap and a little more.

The candidate is ``netlists/spad_frontend_attempt2.spice.j2``, with every
size from ``bobfront/sizing/attempt2.py``. The main template and the tile stay
those of attempt 1 until the candidate is drawn. The devices that differ from
attempt 1 are these:

.. list-table:: Attempt-2 devices
   :header-rows: 1

   * - Device
     - Role
   * - MCL
     - Clamp from N1 to OUT, gate VCL. At rest it passes half the pair's
       imbalance into OUT, which holds OUT below the reader's threshold.
   * - MRT, MRE, MCR, MKR
     - Replica branch that makes VCL. One pull-up finger on VBP feeds a copy
       of the clamp over a copy of the reader's input device. MRE opens the
       branch while blanked.
   * - MKP, MKN
     - The reader, a pseudo-NMOS gate. MKP is two pull-up fingers on VBP,
       MKN two fingers of the replica's input device, so MKN sits at the
       replica's current density at its threshold.
   * - MFL, MFS
     - Feedback onto OUT, a pull-up limited by MFL and switched by D1. It
       holds OUT high once the edge has passed, which gives the hysteresis,
       and lets go when the anode falls below the release point.
   * - MEP, MSN, MLAP
     - The edge inverter's pull-up, the pulser's pull-downs and the latch's
       START pull-up, sized for the critical edge.

The gap is set as a current-density ratio. With OUT at the reader's
threshold, MCL has the gate-source voltage of its replica, so it carries the
replica's density times its own W/L. The pair must then hold twice that
current as an imbalance, which puts the trip point below VREF by twice the
clamp's current over the pair's gm. The sizing code picks the clamp's width
for a 6 mV shift at tt, and the gap follows (about 140 mV on both kits). A
smaller shift target makes the gap larger, and the delay barely changed over
shift targets from 6 to 15 mV (variants G, C and H below).

Every pfet that is off while blanked (MTE, MRE, MFS, MEP, MD2P, MSP, MLAP,
MLBP and MIBP) is drawn at 0.18 µm, where pfet_01v8 leaks 0.73 nA/µm at
ff_hot against 48 nA/µm at 0.15 µm. The mirror is 0.6 µm long and takes the
narrowest width that leaves TAIL − N1 of 150 mV at rest at every corner on
SKY130. On SG13G2 the pair's n-well sits on VDD, where body effect lifts TAIL
into the tail's spare room, and the mirror leaves 210 mV, because MP1's
saturation voltage at rest is up to 196 mV there (ss_hot, in the run below).
Part 1 kept the SKY130 well on TAIL, so the well was a kit parameter of the
template; the revision for the tile (below) puts it on VDD on both kits. With the well on TAIL on SG13G2
(``python -m bobfront.studies.attempt2 --kits sg13g2 --samples 2 --pair-well
TAIL`` at commit 5fba0fd), the same rule asks for a 15.6/0.6 µm mirror, W/L
26, which leaves the clamp 73 mV at ff_hot (N1 at 135 mV and OUT at 62 mV at rest), and the
study stops there because the delay deck finds no fall of OUT_B.

Sizing and its predictions
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m bobfront.sizing.attempt2 --kit KIT`` prints the table and its
predictions at every locked corner. Besides the tt kit data of attempt 1, it
reads gate-voltage tables of both device types at every locked corner, at six
lengths and two body voltages, with the off current at the whole supply.
``python -m bobfront.sizing.corners --kit KIT`` (``make corners``) writes them
into ``bobfront/sizing/data/KIT_corners.json`` from the kits' own models.

From those tables the code predicts, at every corner, the rest and trip levels
of TAIL, N1, OUT and VCL, the gap, the clamp's trip shift, TAIL − N1 at rest
and at the trip, the hysteresis and the active current, and it splits the
delay into four terms:

* TAIL climbs to where MP2 takes the tail, less what the step lifts it through
  MP1's gate capacitance.
* OUT climbs the gap with MP2's current, while MN2 follows N1 down and the
  clamp still feeds OUT until it lets go.
* The reader's current grows by e for every n·UT that OUT passes its
  threshold, until it has pulled OUT_B to half supply.
* EDGE, SET_B and START switch, each driver's input taken at 0.8 of the supply
  on average while its output swings.

It also predicts the input noise by device at tt and the leakage of every
device that is off while blanked, with START low and with START high.
``tests/test_attempt2.py`` compares each kind with the SKY130 schematic at tt
(the leakage at ff_hot). The tests run before the build, so their decks carry
1 fF on every net but the fast nodes. The table gives the study's figures,
with the extracted wiring on those nets. The tests' own runs differ from them
by 6 ps or less in the delay terms and 0.1 nA or less in the blanked current,
and not at all in the other figures as printed:

.. list-table:: Predictions against simulation, SKY130 at tt (commit 5fba0fd)
   :header-rows: 1

   * - Figure
     - Predicted
     - Simulated
     - Test band
   * - Rest gap (mV)
     - 137.1
     - 146.5
     - × 1.5
   * - Trip shift, DC (mV)
     - −6.0
     - −8.4
     - × 2, negative
   * - TAIL − N1 at rest / at the trip (mV)
     - 245 / 330
     - 271 / 354
     - × 1.3
   * - TAIL term / OUT term (ps)
     - 167 / 285
     - 141 / 310
     - × 2
   * - Reader / edge, pulser and latch (ps)
     - 377 / 132
     - 530 / 193
     - × 2
   * - Noise, total (mV)
     - 1.38
     - 1.18
     - × 1.5
   * - Noise of MN1 and MN2 / MP1 and MP2 (mV)
     - 1.04 / 0.88
     - 0.93 / 0.65
     - × 2
   * - Hysteresis (mV)
     - 27.3
     - 37.3
     - × 2
   * - Blanked at ff_hot, START low / high (nA)
     - 12.8 / 6.4
     - 6.9 / 7.3
     - × 2

How it was judged
~~~~~~~~~~~~~~~~~

``python -m bobfront.studies.attempt2 --kits sky130 sg13g2`` (``make
attempt2``) runs the candidate's schematic with 4 fF on each of TAIL, N1, OUT,
OUT_B, EDGE and SET_B, the extracted SKY130 tile's wiring sum on every other
net that the tile has, and 1 fF on the four nets it lacks (VCL, RT, RX, FB).
SG13G2 has no tile yet and carries the same wiring. At each corner it runs the
project's hysteresis and trip benches and its noise bench with the reader's
copy made pseudo-NMOS, and decks of its own for the delay terms, the rest and
trip levels with MP1's saturation voltage, the blanked current with the latch
held in either state, the gap, and the capacitance into ANODE at 1 MHz. The
gap deck forces OUT through a switch to find the reader's own threshold, so
each mismatch sample has its own. It then runs 40 mismatch samples of the
trip and the gap at tt, at the corner whose nominal trip lies nearest an edge
of the window, and at the corner with the least gap.

The DC searches of the noise and levels decks fall back to gmin stepping,
which ignores their nodesets, and on SG13G2 at ss_cold they landed on the
branch where the feedback is on, with OUT 87 mV below the threshold. Those two
decks therefore run the candidate with MFS's gate on VDD. Up to the threshold
MFS is off on the armed branch anyway, so the circuit there is the same. The
project's noise bench has the same weakness, which the tile's signoff run must
answer.

Results
~~~~~~~

From the report "Attempt-2 comparator on both kits"
(``reports/comparator_attempt2.md``), commit 5fba0fd:

.. list-table:: Attempt 2 on SKY130, schematic with 4 fF per fast node
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Comparator / reader / logic (ps)
     - Trip / release (mV)
     - Noise (mV)
     - Active (µA)
     - Gap (mV)
     - TAIL − N1, rest (mV)
     - MP1 VDS − VDSAT, rest (mV)
   * - tt
     - 1174
     - 451 / 530 / 193
     - 122.9 / 85.5
     - 1.18
     - 13.41
     - 146.5
     - 271
     - 138
   * - ss_hot
     - 1393
     - 545 / 597 / 251
     - 122.9 / 80.9
     - 1.47
     - 13.07
     - 167.6
     - 183
     - 37
   * - ss_cold
     - 1213
     - 513 / 438 / 262
     - 128.6 / 95.4
     - 0.92
     - 12.40
     - 181.2
     - 352
     - 234
   * - ff_hot
     - 1195
     - 456 / 607 / 132
     - 119.4 / 78.2
     - 1.42
     - 13.73
     - 143.1
     - 196
     - 51
   * - ff_cold
     - 976
     - 376 / 454 / 146
     - 123.9 / 92.0
     - 0.89
     - 13.66
     - 127.7
     - 366
     - 250
   * - sf
     - 1180
     - 436 / 533 / 211
     - 121.6 / 83.7
     - 1.20
     - 13.25
     - 135.9
     - 363
     - 232
   * - fs
     - 1174
     - 467 / 531 / 177
     - 124.0 / 87.0
     - 1.17
     - 13.57
     - 157.5
     - 180
     - 44

.. list-table:: Attempt 2 on SG13G2, schematic with the same wiring
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - Comparator / reader / logic (ps)
     - Trip / release (mV)
     - Noise (mV)
     - Active (µA)
     - Gap (mV)
     - TAIL − N1, rest (mV)
     - MP1 VDS − VDSAT, rest (mV)
   * - tt
     - 1514
     - 591 / 699 / 224
     - 125.3 / 85.3
     - 1.18
     - 12.64
     - 142.8
     - 243
     - 67
   * - ss_hot
     - 1822
     - 715 / 769 / 338
     - 125.4 / 81.4
     - 1.43
     - 12.35
     - 163.9
     - 226
     - 30
   * - ss_cold
     - 1503
     - 591 / 587 / 324
     - 131.0 / 95.8
     - 0.95
     - 12.20
     - 151.2
     - 208
     - 58
   * - ff_hot
     - 1529
     - 581 / 824 / 125
     - 116.7 / 72.3
     - 1.38
     - 13.10
     - 124.9
     - 263
     - 64
   * - ff_cold
     - 1263
     - 485 / 635 / 143
     - 125.6 / 89.5
     - 0.93
     - 12.94
     - 121.3
     - 250
     - 96
   * - sf
     - 1521
     - 608 / 708 / 206
     - 126.2 / 85.9
     - 1.18
     - 12.71
     - 149.2
     - 199
     - 21
   * - fs
     - 1507
     - 574 / 693 / 241
     - 124.4 / 84.4
     - 1.17
     - 12.58
     - 136.3
     - 286
     - 111

.. list-table:: Mismatch, 40 samples (seeds 2 to 41), same run
   :header-rows: 1

   * - Kit, corner
     - Chosen as
     - Trip mean / σ (mV)
     - Trip mean ± 3σ (mV)
     - Gap mean / σ (mV)
     - Gap mean − 3σ (mV)
   * - SKY130, tt
     - typical
     - 122.4 / 9.6
     - 93.5 to 151.3
     - 145.9 / 19.1
     - 88.6
   * - SKY130, ff_hot
     - worst trip
     - 118.8 / 10.1
     - 88.4 to 149.1
     - 142.5 / 19.2
     - 84.9
   * - SKY130, ff_cold
     - least gap
     - 123.1 / 9.7
     - 94.0 to 152.2
     - 127.0 / 19.0
     - 70.0
   * - SG13G2, tt
     - typical
     - 125.0 / 6.8
     - 104.5 to 145.4
     - 141.6 / 8.9
     - 115.1
   * - SG13G2, ff_hot
     - worst trip
     - 116.1 / 6.8
     - 95.6 to 136.6
     - 123.7 / 7.5
     - 101.3
   * - SG13G2, ff_cold
     - least gap
     - 125.2 / 7.2
     - 103.7 to 146.7
     - 120.2 / 8.8
     - 93.7

In the same run the hysteresis is 31.7 to 42.0 mV on SKY130 and 35.1 to
44.5 mV on SG13G2, at least 28 times the noise at every corner. The blanked
current is at most 7.3 nA on SKY130 and 59.5 nA on SG13G2 (ff_hot), and the capacitance into ANODE at rest is 12.4 to 14.8 fF and 16.3 to
17.4 fF, within the 20 fF of the plan. On the SKY130 schematic at tt the
noise comes mostly from the mirror: MN2 0.75 mV, MN1 0.55 mV, MP1 0.49 mV,
MP2 0.44 mV and the clamp 0.27 mV, input-referred.

Every row but the detection delay holds on both kits at every corner. The
delay is 976 to 1393 ps on SKY130 and 1263 to 1822 ps on SG13G2, two to four
times the row, on a schematic that has no extraction yet.

Why the delay row stays out of reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_cold on SKY130 the comparator half takes 513 ps and the reader, edge,
pulser and latch 700 ps, against 250 ps each. At tt the reader alone takes
530 ps, the largest of the four terms. OUT rises past the threshold at its
slope s = I_net / C_OUT, about 0.4 mV/ps at tt, and the reader's current
grows by e for every n·UT (about 38 mV) of it, so the reader needs
(n·UT / s) · ln(C_OUT_B · VDD / 2 · s / (I_pu · n·UT)), three to four e-folds
of about 95 ps. Halving it needs twice the slope, about 12 µA of net current
into OUT's 10 fF, and the tail gets 11 µA of the 15 µA row. A smaller gap does
not help, because the reader then starts from a higher rest current and the
term grows (variant H, 1159 ps against C's 1157 ps). The feedback cannot act
sooner either. Switched from OUT_B instead of D1, it gained nothing in scratch
runs of an earlier hand netlist of this topology (1319, 1316 and 1311 ps at tt
with the feedback from OUT_B, from D1 and none), and it put a fold of the DC
transfer at the reader's threshold, where the noise bench must bias OUT.

Variants tried on SKY130
~~~~~~~~~~~~~~~~~~~~~~~~

Each row ran the study at tt with 40 mismatch samples, with the sizing code's
constants changed as listed, before commit 21bc334. The gap deck of those runs
pushed current into OUT and has since been replaced, so no gap is quoted.

.. list-table:: Variants at tt on the SKY130 schematic with 4 fF per fast node
   :header-rows: 1

   * - Variant
     - Change
     - Delay (ps)
     - Trip σ (mV)
     - Noise (mV)
   * - A
     - pair 2 × 2.99/0.3 µm, clamp pair at 0.3 µm, 10 mV shift
     - 1103
     - 13.9
     - 1.26
   * - B
     - A, mirror 1.2 µm long
     - 1192
     - 12.6
     - 1.41
   * - C
     - A, clamp pair at 0.6 µm
     - 1157
     - 11.8
     - 1.25
   * - D
     - C, reader unit 1/0.6 µm
     - 1393
     - 11.0
     - 1.25
   * - E
     - C, reader unit 2/0.6 µm
     - 1523
     - 10.8
     - 1.25
   * - F
     - C, pair 0.4 µm long
     - 1192
     - 10.6
     - 1.21
   * - G
     - C, 6 mV shift
     - 1175
     - 11.0
     - 1.22
   * - H
     - C, 15 mV shift
     - 1159
     - 13.1
     - 1.28
   * - I (chosen)
     - F and G, edge pull-up 3 µm, pulser pull-downs 1.5 µm
     - 1202
     - 9.6
     - 1.18
   * - J
     - I, three pull-up fingers in the reader
     - 1229
     - 9.2
     - 1.17

A's trip spread puts mean − 3σ below 80 mV, and the clamp pair and the pair
at their longer lengths bring it inside the window at a cost of about 100 ps.
The reader's input unit sets both the gap's spread and OUT's capacitance, so
it stays at 1/0.3 µm.

Revision for the tile
~~~~~~~~~~~~~~~~~~~~~

Drawing the tile changed four things in the sizing code, and one in how
the schematic is simulated.

* The pair's n-well is on VDD on both kits. A well on TAIL hangs its junction
  on TAIL, which the schematic does not see, and the tile shares one VDD well
  among its pfets. With the well on VDD the headroom rule alone gives a
  0.42/0.6 µm mirror on SKY130. Its trip spread at ff_hot reached 80.7 mV at
  mean − 3σ, against the row's 80 mV (``python -m bobfront.studies.attempt2
  --kits sky130 --pair-well VDD`` at commit bd597e1), so the mirror now has a
  floor of 1.01 µm a side, the width that part 1 drew. The same study with
  the mirror held at that width (a scratch driver, not kept) reached 89.6 mV.
* Each side of the mirror is two fingers of half the width, so that the
  mirror is common-centroid with its dummies. Every other wide device comes in
  the fewest fingers no taller than 2.4 µm, the height of the tile's rows: MT
  2 × 2.19/1 µm, MTE 2.19/0.18 µm, MCR 2 × 2/0.6 µm, MEP 2 × 1.5/0.18 µm, MSN
  2 × 1.5/0.15 µm and MLAP 2 × 2.4/0.18 µm. The pair keeps two fingers a side.
* The hysteresis target is 15 mV, which gives one MFL finger. At the old
  25 mV target the release point at ff_hot was 78.2 mV in part 1's run,
  below the release_point row's 80 mV, although part 1's record said that
  every row but the delay held. The runs give about 1.4 times the target.
* The SKY130 models scale a device's threshold mismatch by
  1/sqrt(l × w × mult) and ignore m. A device of m fingers therefore drew
  the mismatch of a single finger in our schematic runs, while the extracted
  netlist has one instance for each finger, whose errors average. In scratch
  runs with four-finger pair sides and two-finger mirror sides, the trip σ at
  tt was 14.5 mV; with mult passed it fell to 9.4 mV. The netlist now
  passes mult = m on SKY130 (LVS drops it). Part 1's pair had two fingers a
  side, so its trip spread was drawn somewhat too wide as well; we did not
  rerun it.

From ``python -m bobfront.studies.attempt2 --kits sky130 sg13g2 --jobs 8``
at commit fa64129 (``reports/comparator_attempt2.md``), schematic with 4 fF
per fast node:

.. list-table:: Revised attempt 2, schematic with 4 fF per fast node
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - Delay (ps)
     - 1081 to 1438
     - 1301 to 1817
   * - Trip, mean ± 3σ over 40 samples, worst corner (mV)
     - 88.7 to 151.8
     - 94.2 to 145.7
   * - Release point (mV)
     - 96.7 to 109.6
     - 93.0 to 111.0
   * - Hysteresis (mV)
     - 17.9 to 23.4
     - 18.6 to 22.8
   * - Noise (mV)
     - 0.87 to 1.39
     - 0.94 to 1.43
   * - Active current (µA)
     - 11.14 to 12.23
     - 11.96 to 12.74
   * - Blanked current, either latch state (nA)
     - 13.3
     - 60.1
   * - Rest gap, mean − 3σ, least (mV)
     - 67.0
     - 85.7
   * - TAIL − N1 at rest, least (mV)
     - 305
     - 193

On SKY130 the delay is 45 to 105 ps longer than in part 1's run (73 ps at
tt), and these runs did not separate which change costs it. The likely ones are the wider
tail switch and the split tail, edge pull-up and latch pull-up, whose fingers
add junction on TAIL, EDGE and START. The schematic does not see the TAIL
well's junction that the revision takes off TAIL. The noise at ss_hot is
1.39 mV against part 1's 1.47 mV. On SG13G2, whose well was already on VDD,
the revision moved the delay by −5 to +38 ps and left the noise at ss_hot
at 1.43 mV.

Sizes for the tile, and its margins
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tile of the next part draws the sizing code's table. The devices that
differ from attempt 1 are these (finger W/L in µm, times fingers):

.. list-table:: Attempt-2 sizes, revised for the tile
   :header-rows: 1

   * - Device
     - SKY130
     - SG13G2
   * - MT, MTE
     - 2.19/1 × 2, 2.19/0.18
     - 2.19/1 × 2, 2.19/0.18
   * - MP1, MP2 (MPD one finger)
     - 3.98/0.4 × 2, n-well on VDD
     - 2.19/0.4 × 2, n-well on VDD
   * - MN1, MN2 (MND one finger)
     - 0.51/0.6 × 2
     - 0.99/0.6 × 2
   * - MCL / MCR
     - 0.92/0.6 / 2/0.6 × 2
     - 0.77/0.6 / 2/0.6 × 2
   * - MKN / MKR
     - 1/0.3 × 2 / 1/0.3
     - 1/0.3 × 2 / 1/0.3
   * - MKP / MRT / MFL
     - 1/2 × 2 / 1/2 / 1/2
     - 1/2 × 2 / 1/2 / 1/2
   * - MFS, MRE
     - 0.42/0.18, 1/0.18
     - 0.3/0.18, 1/0.18
   * - MEP / MSN / MLAP
     - 1.5/0.18 × 2 / 1.5/0.15 × 2 / 2.4/0.18 × 2
     - 1.5/0.18 × 2 / 1.5/0.13 × 2 / 2.4/0.18 × 2

The wiring on the fast nodes is the margin that the tile must keep. With the
same sizes, ``python -m bobfront.studies.attempt2 --kits sky130 sg13g2
--corners tt ss_hot ss_cold ff_hot --samples 2 --fast-ff N`` at commit
5fba0fd gave:

.. list-table:: Delay and noise against the wiring on each fast node
   :header-rows: 1

   * - Wiring per fast node
     - SKY130 delay at tt / ss_hot (ps)
     - SKY130 noise at ss_hot (mV)
     - SG13G2 delay at tt / ss_hot (ps)
     - SG13G2 noise at ss_hot (mV)
   * - 2 fF
     - 1007 / 1196
     - 1.44
     - 1365 / 1641
     - 1.41
   * - 4 fF
     - 1174 / 1393
     - 1.47
     - 1514 / 1822
     - 1.43
   * - 6 fF
     - 1339 / 1589
     - 1.50
     - 1664 / 2004
     - 1.46
   * - 8 fF
     - 1504 / 1784
     - 1.54
     - 1813 / 2185
     - 1.48

Each femtofarad on every fast node costs about 80 ps at tt. On SKY130 the
noise at ss_hot reaches the 1.5 mV row at 6 fF per fast node and fails at
8 fF, so the 4 fF budget binds the noise as well as the delay. The tile
must also keep the four nets the study estimates at 1 fF (VCL, RT, RX and
FB) small, keep MCL and MCR, and MKN and MKR, matched and close, since their
mismatch is a term of the trip spread, and keep the rest gap's mean − 3σ
above 30 mV, the out_rest_gap row that comes with the tile (70.0 mV in the
run above).

First extraction of attempt 2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first compact tile of the revised attempt 2 is drawn on branch
issue-20-tile, and is not the signed-off tile yet (its area is 685 µm²
against the 400 µm² row, and OUT and EDGE are over their 4 fF budgets).
``signoff run signoff/frontend_sky130.toml --only spec -j 7`` on its commit
569d08e gave, on the extracted netlist:

.. list-table:: Attempt 2, first extracted tile, SKY130
   :header-rows: 1

   * - Corner
     - Delay (ps)
     - TAIL / OUT / reader / logic (ps)
     - Schematic delay at 4 fF, this revision (ps)
     - Noise (mV)
   * - tt
     - 1494
     - 191 / 366 / 682 / 255
     - 1247
     - 1.17
   * - ss_hot
     - 1769
     - 210 / 460 / 769 / 331
     - 1438
     - 1.42
   * - ss_cold
     - 1599
     - 207 / 452 / 580 / 361
     - 1313
     - 0.93
   * - ff_hot
     - 1493
     - 189 / 368 / 771 / 165
     - 1253
     - 1.39
   * - ff_cold
     - 1253
     - 177 / 297 / 586 / 193
     - 1081
     - 0.90
   * - sf
     - 1514
     - 190 / 356 / 684 / 284
     - 1269
     - 1.18
   * - fs
     - 1479
     - 192 / 378 / 681 / 229
     - 1230
     - 1.16

Its fast nodes carried TAIL 2.82, N1 3.01, OUT 5.20, OUT_B 2.86, EDGE 4.77
and SET_B 3.53 fF of wiring, against 12.92, 9.40, 7.77, 3.51, 4.49 and
3.22 fF on the attempt-1 tile. The extracted delay is 170 to 330 ps above the
schematic with 4 fF on every fast node, and the reader is still its largest
term. The tile's template differs from the schematic column in one respect:
it draws the pair with MP2's fingers outside and its dummies off on VDD, and
the mirror with MN2's fingers outside, so that the dummies load OUT instead of
TAIL and N1. A Magic extraction of the pair alone puts 2.14 fF of coupling on OUT
inside the pair, because each drain strip pays about 75 aF per µm of finger
for a neighbour across a gate. Four femtofarads of wiring is therefore not a
budget for the metal alone on the pair's drains.

Attempt record for the detection delay
--------------------------------------

Attempt 1 (this design, in the run above): 5T comparator with a 12 µA tail,
2 × 2/0.3 µm pair, 2 × 0.6/0.9 µm load, MH 0.42/1.05 µm switched by D1, skewed
gate 0.42/0.15 µm and 1.2/0.15 µm, chain from EDGE. Extracted delay 2.66 to 3.47 ns
at the seven corners, worst at ss_hot. The regenerative output and the adaptive
tail gained at most 17 ps in the study above.

Attempt 2 (section above, schematic with 4 fF per fast node, commit 5fba0fd):
the pair, a 0.6 µm long mirror sized by headroom, an OUT clamp from N1 with a
switched replica, a pseudo-NMOS reader and a feedback pull-up switched by D1,
11 µA of tail. 976 to 1393 ps on SKY130 and 1263 to 1822 ps on SG13G2 at the
seven corners. Every other row held but the release point at ff_hot on SKY130
(78.2 mV against 80 mV). Revised for the tile (commit fa64129, section
"Revision for the tile"): 1081 to 1438 ps on SKY130 and 1301 to 1817 ps on
SG13G2, with every other row held on the schematic. Its tile, and the
extracted figure that the attempt record needs, come next.

A third attempt has to change the reader term. The plan puts a zeroed second
stage behind the pair, which must answer findings R27 to R31 of the design
review.

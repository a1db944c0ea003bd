Design review
=============

The front end was examined before any design work, in the design review of
the front-end plan. That review took the architecture of bobfront through three
independent passes, one on ordinary operation, one on limits and mode changes
and one on budgets, and it worked by reading and hand calculation. Each finding
below came with a case that fails, the plan was changed for every one of them,
and no requirement was relaxed. The table is the project's record of those
findings. For each one it names the test or run that will cover it, and its
last column says whether that test or run exists in the repository yet.

.. list-table:: Findings of the design review of the front-end plan
   :header-rows: 1
   :widths: 4 14 7 25 20 17 13

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - START is set when the pixel leaves blanking.
     - Serious
     - With a level-set latch, a CLK released one dead time after BLANK falls
       finds the anode still near 1.5 V at the long end of the VQ range. The
       anode needs 2.5 to 7 dead times to come down from VDD. In a run with a
       0.42/4 µm ballast and 90 fF this was 16.7 µs at VQ = 0.5 V, where the
       dead time is 2.4 µs. SET_B is therefore still low, and START is set in
       every blanking cycle.
     - The latch is set by a short pulse on the rising edge of OUT, so CLK has
       to stay low only for t_wake, the comparator's wake-up time plus the
       pulse width. The datasheet states the blind time
       C_ANODE × (VDD − V_trip) / I_Q(VQ). The binding row is
       no_start_leaving_blanking.
     - The leave-blanking sequence of the blanked bench, at both ends of the
       VQ range, at ff_hot and ss_cold, with CLK released at t_wake. It must
       print blanked.false_start = 0.
     - Not written yet. The front-end netlist template
       (netlists/spad_frontend.spice.j2) carries the edge-set latch, with
       SET_B = NAND(EDGE, DLY_B) behind the skewed gate and a three-gate delay
       chain from EDGE that CLK low holds off, and a cross-coupled NAND latch
       reset by CLK low. The clk_low bench of R12 leaves blanking with CLK low and
       passes. The bench with the SPAD model is added with the functional
       benches.
   * - R2
     - The noise figure takes the square root of a number that is already
       rms.
     - Serious
     - ngspice prints inoise_total in volts rms. Taking its root would turn the
       0.6 mV estimate of the plan into 24.5 mV, which fails at every corner,
       and the false-trigger bench would inject 40 times the real noise. A
       check of the density at a single frequency cannot see the error.
     - noise.vn_in_mv is 1000 × inoise_total, and sqrnoise is never set.
     - A deck holding only a 1 kΩ resistor, rendered through the noise
       template, must print 4.07 µV over 1 Hz to 1 MHz within 1%. The
       integrated figure must agree with density × √bandwidth within a factor
       of 2.
     - Written. The noise macro in benches/measure.j2 stops the run when
       sqrnoise is set and when inoise_total is more than 30% from our own
       integral of the spectrum, and it holds the total to within a factor of
       2 of the density at 10 MHz times √(1 GHz). tests/test_measure.py runs
       1 kΩ and 4 kΩ resistors (4.07 µV for 1 kΩ within 1%), a deck with
       sqrnoise set, and spectra just inside and just outside each limit. On
       the front end, in the signoff run of commit 73048dd, the ratio lay
       between 0.83 and 1.07 at five corners, and the bench refused its
       figure at ss_hot and fs, where the ratio was 0.26 and 0.20 (R20).
   * - R3
     - A reset while the anode is above the trip point does not clear START.
     - Serious
     - With a level-set latch, SET_B stays low for 0.36 to 0.61 dead times
       after an avalanche. That is 7 to 12 ns at a 20 ns dead time and up to
       300 ns at a 500 ns dead time. If CLK rises inside that window, START is
       set again, the reset is lost and the TDC starts twice.
     - The edge-set latch of R1. The binding row is reset_clears_start.
     - The reset bench with an avalanche at 0.3 V excess bias and a CLK-low
       pulse 3 ns later, at both ends of the VQ range. It must print
       reset.start_after_reset = 0.
     - Not written yet. The edge-set latch is already in the front-end netlist
       template. The bench is added with the SPAD model and functional
       benches.
   * - R4
     - CI cannot finish within 60 minutes.
     - Serious
     - ``make`` also ran signoff, so the build in CI and in every fault copy
       nested whole signoff runs. Even without the nesting, the trip row needs
       1,134 transients over the two kits, which is 280 mismatch runs per kit
       doubled by the pair fault. At 4.3 core-seconds each they take 41 minutes
       on two cores before DRC, LVS and extraction start.
     - ``make build`` is split from ``make signoff``. A fault rebuilds only
       what its patch touches, for one kit. The trip deck's step is relaxed
       where the ramp is slow, with the trip point held within 1 mV of the
       0.1 ns result. The pair fault is judged by spec:trip_point on the 7
       nominal runs per kit.
     - The whole .ci/run timed under ``taskset -c 0,1`` once per release. It
       must end within the 60-minute limit and is kept under 40 minutes, with
       the SKY130 part at 15 minutes or less.
     - Met for SKY130. The trip deck now lets its step grow to 1 ns at a
       truncation-error tolerance of 1. The report "Trip bench at the relaxed
       step against the 0.1 ns step" (``reports/trip_step_sky130.md``, made
       by ``make trip-step`` at commit f53682b) puts the relaxed trip point
       within 0.009 mV of the 0.1 ns deck in all 287 runs of the trip rows,
       and the summed simulation time fell from 1,838 s to 461 s. The report
       "CI time on two cores" (``reports/ci_time.md``, made by ``make
       ci-time``) ran .ci/run on a clean clone of commit 26aa258 under
       ``taskset -c 0,1`` with an empty HOME: 8 min 45 s in all and exit 0,
       with 7 min 30 s for the SKY130 signoff run. The trip row's 287 runs
       took 391 s of the 851 s of simulation and the recharge bench 257 s.
       In a whole signoff run of commit 17fc4e4 on eight cores, before the
       change, the trip row took 1,662 s of 2,097 s of simulation. SG13G2's
       configuration and the pair fault are still to come, and the report is
       made again with them.
   * - R5
     - A plain 5T comparator cannot meet the delay and current rows together
       on SKY130.
     - Serious
     - At ss −40 °C the skewed inverter and latch alone took 222 ps in the
       first cut, which leaves 278 ps for the comparator. With C_OUT near
       7 fF and the skewed gate switching at 0.58 V, the comparator needs
       14.6 µA steered. A 70 mV overdrive steers only 87% of the tail, so even
       the whole current budget falls short. The first cut measured 874 ps in
       total.
     - At ss −40 °C the delay is split into 250 ps for the comparator and
       250 ps for the skewed gate, pulser and latch. The comparator design
       study compares only candidates whose added current flows after the
       trip, namely a regenerative output stage and an adaptive tail.
     - The delay bench at ss_cold on the schematic of each candidate, printing
       the comparator half and the latch half of the delay separately.
     - Run, not met. ``python -m bobfront.sizing.study`` at commit 1cafcbb
       ran a regenerative output stage and an adaptive tail beside the plain
       comparator, on both kits at tt and ss_cold, with the extracted tile's
       wiring on every net (report "Comparator candidates of the front end").
       Both gained at most 17 ps, because their current flows only once
       OUT_B moves, after most of the delay. At ss_cold on SKY130 the plain
       comparator took 1679 ps and the gate, pulser and latch 1123 ps. The
       sizing code's analysis, in the document "Comparator design study",
       shows the row out of reach at 15 µA for any comparator that must swing
       OUT to the skewed gate's threshold, and the study records the first of
       the three attempts.
   * - R6
     - An avalanche may never set START.
     - Serious
     - The anode peaks at the excess bias less Rs × I_latch. With the 10 µA
       avalanche through 20 kΩ of "Time-of-Flight 3D Imaging based on a
       SPAD-TDC Pixel Array in Standard 65 nm CMOS Technology", a pixel at
       0.2 V excess bias and a legal trip point of 180 mV either peaks at
       150 mV and is not detected, or never quenches. The trip and delay
       benches drive the anode from ideal sources, so every other row could
       pass on a pixel that never fires.
     - The SPAD model uses Rs = 2 kΩ and I_latch = 5 µA, which gives a 190 mV
       peak at 0.2 V and quenches at every VQ. The binding row is
       one_start_per_avalanche.
     - The SPAD model's own bench against hand values of the peak, the quench
       condition and the recharge time constant. The avalanche bench at 0.2
       and 0.3 V excess bias and both ends of the VQ range, which must print
       avalanche.starts = 1.
     - Not written yet. Both benches are added with the SPAD model and
       functional benches.
   * - R7
     - Two of the planted faults could end without a catch.
     - Serious
     - An MP1 twice as wide moves the trip point by only 18 to 30 mV, which a
       well-matched pair can hide. A ring contact pitch below the rule is
       refused by the ring primitive's own parameter check, so the build stops
       before any DRC error is drawn.
     - MP1 is drawn ten times wider in a legal pattern, which moves the trip
       point by 60 to 100 mV. The pitch is cut in the drawing code after the
       parameter check.
     - Each [[fault]] run on its own when it is added. The build must complete
       and the named item must fail.
     - Half written. The pitch cut is the ring_pitch_cut fault of the SKY130
       configuration: the build completes and drc fails on licon.2, in a run
       of ``signoff run signoff/frontend_sky130.toml --only faults`` made
       when it was added. The trip bench that the widened MP1 needs now runs
       at every corner, and the fault itself is still to be written with the
       other planted faults. The resized front end has a sigma of 8.8 to 9.1 mV
       over the 40 samples of each corner, so a shift of 60 to 100 mV stands
       well clear of it.
   * - R8
     - The 300 ns trip ramp reads the trip point high by the comparator's
       lag.
     - Minor
     - On the first cut at tt, a DC sweep gives 127.1 mV, the 300 ns ramp
       135.0 mV and a 3 µs ramp 128.5 mV.
     - The anode ramps quickly to 80 mV and then crosses the window at
       0.1 mV/ns.
     - The trip bench compared at one point with a DC sweep, which must agree
       within 2 mV.
     - Written. The trip bench ramps to 80 mV in 10 ns and then at
       0.1 mV/ns. The trip_dc bench runs the same ramp after a DC search for
       the anode level at which OUT reaches the skewed gate's threshold on the
       armed branch, by bisection over operating points, because a DC sweep
       jumps to the branch with MH on once that branch exists. The row
       trip_ramp_against_dc holds the difference within 2 mV at tt. In the
       signoff run of commit c9c2a9f the ramp gave 130.26 mV and the search
       128.93 mV, 1.32 mV apart.
   * - R9
     - Leakage of the blanking switch stops the anode from recovering at the
       longest dead time.
     - Minor
     - At ff 85 °C an off MB of 0.84/0.15 µm leaks 37 nA, while the ballast
       sinks only 28 nA at a 500 ns dead time. The anode then never falls below
       80 mV.
     - MB is drawn with L of 0.35 µm or more.
     - The deadtime bench, printing deadtime.anode_rest_mv at the longest VQ at
       ff_hot. It must be 10 mV or less.
     - Not written yet. MB is already at L = 0.35 µm in the front-end netlist.
       The bench is added with the SPAD model and functional benches.
   * - R10
     - The false-trigger count saturates.
     - Minor
     - If CLK never goes low in the 2 µs record, the latch can count only 0 or
       1, and a latch that starts high counts nothing.
     - CLK is pulsed low every 100 ns, and the falling edges of SET_B are
       counted.
     - The false_triggers bench with one planted trnoise level that is large
       enough to trigger. It must count more than 1.
     - Not written yet. The bench is added with the SPAD model and functional
       benches.

Second round
------------

The plan was read again once the first SKY130 tile had landed, and a second
review added the findings below. Four of them (R11 to R14) came to the project
as cases to try on the tile itself, and each was first run in the shortest
simulation that could show it. Those scratch runs used the tile of commit
838b8a2 as extracted by ``signoff extract`` with resistance, the kit's combined
models and 10 fF on START. They are not committed. The figures they gave are
quoted in the rows.

.. list-table:: Findings of the second review
   :header-rows: 1
   :widths: 4 14 7 25 20 17 13

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - R11
     - A slow recharge through the trip point sets START again.
     - Serious
     - The pulser NAND and the first delay inverter both read OUT. When the
       anode falls slowly after a reset, OUT falls slowly too, and if the
       inverter switches above the NAND, SET_B goes low without a photon. On
       the extracted tile at ff_hot, with the anode held at 0.3 V through a
       2 ns CLK-low pulse and then falling at 0.47 mV/ns, two of eight
       mismatch runs (ngspice rndseed 1 to 8, 1.43 mV rms of noise on VREF)
       set START again at 355 and 412 ns, and a third gave a 0.58 V runt.
       At nominal the closest corner was ff_hot, with START reaching 0.29 V.
     - A skewed inverter is now the only reader of OUT, and the pulser and
       the delay chain takes EDGE, the edge inverter's output. MH, with its
       source on the chain's first node D1, shares the N1 current once EDGE
       is high, which gives 20.8 to 26.4 mV of hysteresis at the seven
       corners in the hysteresis bench. It stops conducting when D1 rises, so the
       comparator always releases once the anode is below the release
       point.
     - The recharge bench: START edges after the reset until the anode is at
       rest, with 1.5 mV rms of noise on VREF, plus a missing second
       detection. Rows one_edge_on_recharge at every corner and
       one_edge_on_recharge_mismatch over 8 samples at ff_hot, in
       signoff/frontend_sky130.toml.
     - Fixed. Both rows pass in ``signoff run signoff/frontend_sky130.toml``
       on commit c9c2a9f, where the release point (hysteresis.release_mv)
       lies between 101 and 110 mV. The same benches run on the tile of
       838b8a2 (its release probe moved to its D1) failed
       one_edge_on_recharge at ff_hot and fs and the mismatch row in six of
       eight samples. The reset bench with the SPAD model is still to come
       with the functional benches.
   * - R12
     - START pulses high while CLK is low.
     - Serious
     - While CLK is low START_B is high, so START is the inverse of SET_B. On
       the extracted tile at tt, BLANK falling at 10 ns with CLK held low gave
       a full START pulse at 12.8 ns.
     - While CLK is low the chain's NAND with CLK holds D2 high, so DLY_B is
       low and SET_B cannot fall. The pulser reads the edge inverter, which is
       not gated, so no gate was added to the detection path beyond the skewed
       gate of R11.
     - The clk_low bench: START edges while CLK is low over the exit from
       blanking and over a photon on the armed anode, plus a missing
       detection afterwards. Row no_start_while_clk_low in
       signoff/frontend_sky130.toml.
     - Fixed. The row passes at every corner on commit c9c2a9f. The tile of
       838b8a2 failed it at every corner in the same run as R11's. The
       blanked bench with the SPAD model is still to come.
   * - R13
     - A pixel whose trip point is legal misses avalanches at the shortest
       dead time.
     - Serious
     - The anode is above a high trip point for well under a nanosecond,
       which moves too little charge onto OUT. The redrawn tile misses even
       at its nominal trip point: in the clk_low deck on the extracted tile at
       tt, a 15 fC photon (0.2 V peak) with VQ at 1.08 V left OUT at 0.73 V
       and gave no START, while 22.5 fC (0.3 V) set START 2.6 ns later.
     - The avalanche bench runs the 0.2 V case at the shortest dead time
       again with VREF raised by 35 mV (R17), and the design must fire there.
     - The avalanche bench's margin run: avalanche.starts = 1.
     - Not built yet. The row one_start_per_avalanche is pending with this
       rule in its reason. In the comparator study at commit 1cafcbb, an
       avalanche-shaped pulse with VREF raised by 35 mV gave no START for any
       candidate on either kit at tt and ss_cold. The speed it needs is that of
       the delay row.
   * - R14
     - A comparator that sticks high passes every row.
     - Serious
     - A regenerative stage strong enough to help at ss -40 °C can hold OUT
       high at ff once the anode is back at rest. MH of R11 is such a stage.
     - MH takes a fixed share of the mirror current, set by its size against
       MN1, and never more than MN1 itself, so OUT falls once the anode is
       well below VREF at every corner.
     - A second detection after recharge and reset in the recharge bench, and
       a photon after leaving blanking in the clk_low bench. A missing START
       counts in both figures.
     - Fixed for MH. The avalanche and blanked benches with the SPAD model
       are still to come.
   * - R15
     - The layout triples the detection delay.
     - Serious
     - On the tile of 838b8a2, a 0.2 V step took 1.37 ns to START on the
       schematic and 4.09 ns on the extracted netlist at tt.
     - Every speed figure is taken on the extracted netlist, and the fast
       nodes get a wiring budget in the floorplan.
     - The delay bench in signoff at every corner.
     - Measured, not met. The delay bench runs at every corner on the
       netlist extracted with resistance, the fast nodes have a wiring budget
       that ``make build`` checks on the extraction, and the comparator study
       judged its candidates with the extracted wiring. In the signoff run of
       commit c9c2a9f the delay was 2.66 to 3.47 ns, worst at ss_hot, with
       1.94 to 2.57 ns for the comparator and 0.60 to 1.36 ns for the skewed
       gate, pulser and latch. The first tile gave 3.10 to 4.03 ns in the run
       of 73048dd.
   * - R16
     - Holding only the pulser's delayed input low makes a START at the CLK
       edge.
     - Serious
     - An edge that entered the chain while CLK was low is released
       unsettled when CLK rises.
     - The chain's input is held high and its output low while CLK is low
       (the two NAND gates of R12).
     - The reset bench with photons around both CLK edges at tt and ss_cold.
     - Not written yet. The circuit has the fix: CLK low holds D2 high and
       DLY_B low, and tests/test_netlist.py checks that CLK reaches the chain
       only through that NAND.
   * - R17
     - The margin run at VREF + 50 mV cannot fire.
     - Serious
     - At the upper edge of the trip window a short avalanche moves a
       quarter of the charge that OUT needs.
     - The margin run raises VREF by 35 mV, and the nominal trip plus 3σ is
       held to 165 mV or less.
     - The avalanche bench's margin run.
     - Not built yet. The sizing code sizes the pair and load so that three
       sigma plus the largest systematic shift fits in 35 mV, and the trip row
       of commit c9c2a9f gives a mean plus three sigma of at most 161.5 mV
       (ff_hot).
   * - R18
     - The noise operating point is bistable once OUT has hysteresis.
     - Minor
     - With hysteresis, the operating point after the DC sweep can land on
       the upper branch and read a far lower gain.
     - The noise bench starts from the sweep point, prints its OUT level and
       fails when OUT is more than 10 mV from the skewed gate's threshold.
     - The noise bench, and a test with OUT forced 20 mV off.
     - Written. The noise bench finds the anode level by bisection over
       operating points, each started from nodesets for the armed state of
       every logic node (START low, D1 high), and a sweep is not used,
       because on the tile
       at tt a DC sweep jumped to the upper branch at 86 mV, which is the
       lower trip point. The bench prints OUT and stops when it is more than
       10 mV from the threshold. tests/test_measure.py checks that limit at 9
       and 11 mV and runs a circuit whose output jumps 40 mV across the level,
       so the search ends 20 mV away and the run must fail.

Findings from the benches
-------------------------

The trip, delay, noise and blanked benches found two more problems when they
first ran on the extracted tile. The comparator study redrew this part of the
circuit and fixed both.

.. list-table:: Findings of the first bench runs
   :header-rows: 1
   :widths: 4 14 7 25 20 17 13

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - R19
     - A slowly rising anode can trip the comparator without setting START.
     - Serious
     - The first gate of the delay chain (a NAND reading OUT_B) switches at a
       higher OUT_B level than the edge inverter. When OUT rises slowly, the
       chain starts first and DLY_B falls about when EDGE rises, so SET_B
       makes only a runt. In the trip bench at tt, mismatch sample 18 tripped
       the comparator at 90 mV and SET_B never fell below 1.51 V. 30 of the
       280 mismatch runs in the signoff run of commit 73048dd never set
       START (16 of 40 at ff_hot, 6 at ff_cold, 5 at fs, 2 at tt, 1 at sf
       and none at ss_hot or ss_cold), and 17 of the 200 samples of the Monte
       Carlo report at tt.
     - The pulse must open before the chain can close it, for any slope of
       OUT: either the chain reads a node that switches after EDGE, or the
       edge inverter's threshold lies well above the chain's first gate at
       every corner and in mismatch.
     - The trip_point_mismatch row, 40 samples at every corner.
     - Fixed. The chain reads EDGE, and its first inverter pulls down through
       a 0.5 µm long device, so its threshold lies above the pulser's. With
       the chain on EDGE alone, 3 of the 40 runs at ff_hot still made a runt
       on SET_B, and the longer pull-down set START in all three. All 280 runs
       set START in the signoff run of commit c9c2a9f.
   * - R20
     - MH closes a slow loop at the trip point of the noise bench.
     - Minor
     - At ss_hot and fs, OUT_B at half supply leaves D1 and D2 half switched
       (0.66 V and 1.20 V at ss_hot), and MH, with its gate and drain on N1,
       leaks from D2 into N1. The gain from the anode to OUT then falls from
       36 at 1 kHz with a pole near 10 kHz instead of near 10 MHz, and the
       noise bench refuses the figure, whose total is 0.26 (ss_hot) and 0.20
       (fs) times the 10 MHz density times √(1 GHz). With MH's gate tied to
       VSS in a scratch copy of the extracted netlist at ss_hot, the gain is
       flat to 10 MHz, the check holds and the figure is 2.27 mV.
     - MH must be off with margin while OUT crosses the skewed gate's
       threshold, for example by taking its source from a node that stays at
       a full level until the decision.
     - The noise bench at every corner, with its factor-of-2 check.
     - Fixed. MH's source is now D1, which follows EDGE, and the edge
       inverter's threshold lies below half supply, so D1 stays high while OUT
       sits at the skewed gate's threshold. The noise bench gives a figure at
       every corner of the run of commit c9c2a9f, with the factor-of-2 check
       holding. The input_noise row is still missed at the hot corners.

Some parts of the plan were checked and kept unchanged, because no pass could
show them failing. These are the active current (9.85 µA at tt in the first
cut), the blanked current (about 100 nA at ff 85 °C on SKY130), the trip spread
(a 3σ of 34 mV on SKY130 with a 4/0.15 µm pair and 0.42/0.5 µm loads, and
11 mV on SG13G2 with an 8/0.5 µm pair and 1/1 µm loads), the dead-time range
apart from R9, and the cell area. The SG13G2 noise estimate comes close to the
limit at ss 85 °C with a 6 µA tail, so the SG13G2 tail is sized from the noise
budget as well as from the delay.

Findings on the attempt-2 plan
------------------------------

The plan was amended for the second attempt at the detection delay, and a
review of the amendment by reading and short schematic runs found R21 to R25.
An SG13G2 schematic run made after it added R26. The attempt-2 comparator is
a candidate of the comparator study so far (``netlists/spad_frontend_attempt2.spice.j2``
and ``bobfront/sizing/attempt2.py``), so the tests named here run on its
schematic with 4 fF on each fast node, and the signoff benches and rows that
the findings ask for come with its tile. The report "Attempt-2 comparator on
both kits" (``reports/comparator_attempt2.md``, commit 5fba0fd) holds the
figures quoted below.

.. list-table:: Findings on the attempt-2 plan
   :header-rows: 1
   :widths: 4 14 7 25 20 17 13

   * - Id
     - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
     - Status
   * - R21
     - The clamp moves the trip point, and a small gap can push it out of
       the window.
     - Serious
     - The clamp lets go of OUT only as its current falls by
       exp(gap / nUT), so the pair must still hold an imbalance at the
       threshold. At a 50 mV gap the shift is −36 to −46 mV, and four
       1/0.15 µm clamp, gate and replica nfets give a gap σ of 17 mV.
     - The gap is a current-density ratio, its shift a systematic term and
       its devices a random term of the offset budget, in the trip Monte
       Carlo.
     - The trip row over 40 samples at every corner with the clamp, replica
       and gate devices drawn and mismatched; project row out_rest_gap over
       40 samples; the study prints the trip shift and the delay at the
       chosen gap.
     - Written for the study. At the threshold the clamp carries its
       replica's density, so the pair holds twice that current as an
       imbalance, and the sizing code sets the clamp's width for a 6 mV
       shift at tt. The study's 40 samples at tt and at the worst corners
       keep the trip inside 88.4 to 152.2 mV on SKY130 and 95.6 to
       146.7 mV on SG13G2, and the rest gap's mean − 3σ at 70.0 mV or more.
       ``tests/test_attempt2.py`` compares the predicted gap and shift with
       the schematic at tt. The signoff row and bench come with the tile.
   * - R22
     - A long, narrow mirror takes MP1 out of saturation.
     - Serious
     - A 0.42/4 µm mirror at 5 µA puts N1 at or above the pair's common
       source at rest, so MP1 is in triode and the pair no longer steers.
     - The mirror is sized from headroom first.
     - The sizing code's headroom prediction per corner compared with the
       supply bench's N1 and TAIL at one point; MP1's VDS printed at every
       corner.
     - Written for the study. The sizing code takes the narrowest mirror at
       0.6 µm that leaves TAIL − N1 of 150 mV (SKY130) or 210 mV (SG13G2)
       at rest at every corner, and a test checks that 20 nm narrower
       misses it. The predicted TAIL − N1 at rest and at the trip is
       within 30% of the schematic at tt. The study prints MP1's VDS less
       its saturation voltage, 37 mV or more at rest on SKY130 and 21 mV or
       more on SG13G2.
   * - R23
     - Sizing the critical edge breaks the blanked-current row.
     - Serious
     - pfet_01v8 at L = 0.15 µm leaks 48 nA/µm at ff 85 °C, and the START
       and EDGE pfets that the critical edge needs come to about 290 nA
       with the rest.
     - Every pfet that is off while blanked is drawn at L ≥ 0.18 µm, and the
       sizing code keeps a per-device leakage list for both latch states.
     - The blanked bench at ff_hot with START high and with START low; the
       sizing code's leakage prediction compared with it at one point.
     - Written for the study. The corner tables give 0.73 nA/µm at 0.18 µm
       and 48 nA/µm at 0.15 µm (pfet_01v8, ff_hot). A test checks the L of
       every pfet on the list, and compares the list's totals with the
       study's blanked deck at ff_hot in both latch states (6.9 and 7.3 nA
       on SKY130).
   * - R24
     - The replica and the gate draw static current that the plan does not
       count, also while blanked.
     - Serious
     - A pseudo-NMOS gate resting below its threshold is not off, and an
       unswitched replica keeps drawing its current while blanked.
     - The replica branch has a BLANK switch, and the replica and gate rest
       currents are budgeted in the active current.
     - The supply and blanked benches at every corner; t_wake measured by
       the leave-blanking sequence.
     - Partly written. MRE opens the replica branch while blanked. The
       study's active current is 12.4 to 13.7 µA on SKY130 and 12.2 to
       13.1 µA on SG13G2, and the blanked current 7.3 nA or less on SKY130
       and 59.5 nA or less on SG13G2. t_wake needs the leave-blanking
       sequence of the functional benches.
   * - R25
     - The pulser's polarity is wrong for an inverting gate.
     - Minor
     - SET_B = NAND(gate output, delayed inverse) pulses when OUT falls.
     - EDGE is the gate's output inverted, and SET_B = NAND(EDGE, delayed
       inverse of EDGE).
     - The delay bench and the reset bench.
     - The delay bench is written, and the candidate keeps the landed
       pulser. The reset bench comes with the functional benches.
   * - R26
     - On SG13G2 the input pair has no headroom at rest.
     - Serious
     - With the pair's well on TAIL, MP1's VDS less its saturation voltage
       is −130 to +1 mV at rest at ss 1.08 V and −40 °C.
     - Find MP1's headroom first, for example with the pair's well on VDD,
       and leave the clamp its room.
     - The supply bench prints MP1's VDS and saturation voltage at rest and
       at the trip point at every corner on both kits, and a row holds the
       difference above zero.
     - Written for the study. The pair's well is on VDD on both kits since
       the revision of the sizing code for the tile (the comparator design
       study, attempt 2); part 1 had it on TAIL on SKY130. Scratch runs of an earlier hand netlist of the same topology
       (not kept in the repository) found MP1 below its PSP saturation
       voltage at rest at all seven corners with the well on TAIL, by 37 to
       124 mV, while the well on VDD lifted TAIL by 34 to 125 mV. The study
       prints the margin at rest and at the trip. The signoff row comes
       with the SG13G2 port.

Front-end benches
=================

Every figure of the front end comes from a plain ngspice deck in ``benches/``,
rendered for each kit into ``build/KIT/benches`` by ``make build`` and run by
``signoff`` at every corner on the netlist it extracts with wire resistance.
The decks feed the cell from ``{vdd}``, take the reference from ``{vref}`` and
the step from ``{vstep}``, load START with 10 fF and hold VQ at 0.6 × VDD. The
tail is biased by a diode-connected master (MBIAS of the sizing table) fed with
10 µA on its own supply, so that its current is not counted. MT is 1.2 times
the master's width, which gives the 12 µA tail. Each deck runs on one thread and prints its
figures as ``name = number``.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Bench
     - Stimulus
     - Figures
   * - trip
     - CLK low from 1 to 3 ns, then the anode to 80 mV in 10 ns and on at
       0.1 mV/ns, steps of up to 1 ns at a truncation-error tolerance of 1
     - ``trip_mv``, the anode level when START rises through half supply
   * - trip_fine
     - the trip deck with a 0.1 ns step throughout, not run by signoff run
     - ``trip_mv``, the reference for the relaxed step
   * - trip_dc
     - the trip ramp, then a DC search
     - ``dc_mv``, the anode level at which OUT reaches the skewed gate's
       threshold on the armed branch, and ``ramp_minus_dc_mv``
   * - hysteresis
     - CLK high, the anode to 80 mV in 10 ns, up at 0.1 mV/ns to 200 mV and
       back down at the same rate to 50 mV, 1 ns steps
     - ``trip_up_mv`` and ``release_mv``, the anode levels at which OUT_B
       crosses half supply on the way up and down, and ``hysteresis_mv``
   * - delay
     - CLK low from 1 to 3 ns, then an anode step from 0 to ``{vstep}`` in
       20 ps at 10 ns
     - ``detect_ps`` from the step's midpoint to START at half supply,
       ``comparator_ps`` to OUT at the skewed gate's threshold, and
       ``latch_ps``, the rest
   * - noise
     - the anode at the level where OUT sits at the skewed gate's threshold,
       then ``.noise`` from 1 kHz to 1 GHz at 20 points a decade
     - ``vn_in_mv`` = 1000 × inoise_total, ``vn_spectrum_mv`` (our integral
       of the spectrum), ``vn_out_mv`` (output noise over the gain at 1 kHz),
       ``out_mv``, ``vn_spot_nv`` at 10 MHz and ``vn_spot_ratio``
   * - blanked
     - the operating point with BLANK high
     - ``blanked_na``, the current into VDD
   * - supply
     - the armed operating point, anode held by the ballast
     - ``active_ua``, the current into VDD

The recharge and clk_low benches of the second design review are described
with their rows in ``signoff/frontend_sky130.toml``.

The skewed gate's threshold is found on a copy of MKP and MKN in the deck, on
its own supply, as the input level at which its output crosses half supply.
The delay bench ends the comparator half there, and the noise bench places OUT
there.

Measurements
------------

The measurements are Jinja2 macros in ``benches/measure.j2``, and each one ends
the run with status 1 when it finds nothing to measure, so that signoff never
reads a figure from a run that could not see it. A missing crossing, a target
edge that comes before its trigger and a level that a search cannot bracket all
fail this way.

Levels are found by bisection over separate operating points rather than by a
DC sweep. Once OUT has hysteresis, a sweep of the anode on the extracted tile at
tt jumped to the upper branch at 86 mV, the lower trip point, so it never
reached the armed trip point. Each operating point starts from the deck's
nodesets, which put every logic node at its armed level (START low, D1 high,
so that MH is off). With START and D1 alone, the search at ff_cold fell back
to gmin stepping, which ignores nodesets, and landed on the upper branch. A sweep point
also costs about 40 ms on the extracted netlist, against 60 ms for a whole
operating point, so 24 bisection steps are far cheaper than a fine sweep.

ngspice already gives inoise_total as an rms voltage, and the noise macro
refuses a run with sqrnoise set. It also integrates the printed spectrum itself
and refuses a total more than 30% away from that integral. ngspice refers each
interval of its sum to the input with the gain at the interval's upper end,
which reads high where the gain falls, by 8% on the extracted tile at tt (1.77
against 1.63 mV), so the margin is wide enough for that and far too narrow for
a total in V² or the root of one. Finally the total must lie within a factor of
2 of the density at 10 MHz times √(1 GHz).

The trip deck stops once START is above 0.6 × nominal VDD, or once the pulse is
over without setting START (DLY_B low, SET_B high again and START below
0.1 × VDD), and it uses the KLU solver. Stopping as soon as DLY_B fell was tried
first and lost START in four mismatch runs at ss_cold, where DLY_B is still low
5 ns after the reset, and in slow-ramp runs the latch can still be rising when
DLY_B falls (112 ps apart in sample 1 at tt). On the extracted
netlist at tt KLU needs 8.6 s of CPU against 20.7 s for the default solver, for
the same trip point to 0.01 mV. The recharge deck stops with "Timestep too
small" under KLU, so KLU is kept out of the other decks. trip_dc, which shares
the trip deck, runs its DC search after the ramp and clears the ramp's stop
conditions first. With the search first, on the tile of commit cb19f71, the
ramp stopped with "Timestep too small" in one run and was still running after
12 minutes of CPU in another.

The trip deck lets the step grow to 1 ns on the slow ramp, where the anode
moves 0.1 mV in a step, and it cuts ngspice's truncation-error tolerance
(trtol) from 7 to 1, so the steps still shrink around the edges at the trip.
The tolerance matters. In scratch runs of the trip deck of commit 17fc4e4,
edited by hand, over the nominal run and the first four samples of each corner
(35 runs), a 1 ns limit at the default tolerance stepped over the 0.5 ns SET_B
pulse in two runs, which then never set START, and a 2 ns limit at a tolerance
of 1 moved the lowest level of SET_B by up to 1 V. ``trip_fine`` keeps the first deck's 0.1 ns step, and
``make trip-step`` runs the trip rows on both decks through ``signoff sim``
with ``-D trip_deck=trip_fine``. In the report "Trip bench at the relaxed step
against the 0.1 ns step" (commit f53682b) the relaxed trip point lies within
0.009 mV of the reference in all 287 runs, the means of the 40 samples at tt
differ by 0.002 mV, and both decks set START in every run. The summed
simulation time fell from 1,838 s to 461 s.

The checks have their own tests in ``tests/test_measure.py``. Crossings and
delays are measured on sources with known edges and on a chain of three SKY130
inverters, against crossings interpolated in Python from the same record. The
searches run on behavioural sources with a known answer, and the noise macro on
1 kΩ and 4 kΩ resistors, against √(4kTRΔf), and on made-up spectra just inside
and just outside each limit.

Measured figures
----------------

From ``signoff run signoff/frontend_sky130.toml`` on commit c9c2a9f, on the
netlist extracted with resistance. The worst value over the seven corners is
given with its corner.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Limit
     - Measured
     - Status
   * - detection_delay
     - 500 ps at most
     - 3473 ps at ss_hot (2658 ps at best)
     - missed at every corner
   * - trip_point
     - 80 to 180 mV
     - 127.9 to 133.9 mV
     - met
   * - trip_point_mismatch
     - 80 to 180 mV, mean ± 3σ over 40 samples
     - 101.2 (ss_hot) to 161.5 mV (ff_hot), every run sets START
     - met
   * - input_noise
     - 1.5 mV at most
     - 1.94 mV at ss_hot, 1.79 mV at ff_hot, 1.47 mV at tt
     - missed at two corners
   * - active_current
     - 15 µA at most
     - 12.81 µA at ff_hot
     - met
   * - blanked_current
     - 200 nA at most
     - 111.9 nA at ff_hot
     - met
   * - hysteresis (ours)
     - 15 mV at least
     - 20.8 mV at ff_cold
     - met
   * - release_point (ours)
     - 80 to 180 mV
     - 101.1 mV at ss_hot
     - met
   * - trip_ramp_against_dc (ours)
     - within 2 mV, at tt
     - 1.32 mV
     - met

At tt the delay splits into 2.27 ns for the comparator and 0.82 ns for the
skewed gate, pulser and latch, at ss_cold into 1.94 and 1.36 ns, and at ff_hot
into 2.57 and 0.60 ns. The report "Trip point over mismatch on SKY130" gives
200 samples at tt: a mean of 128.9 mV and a sigma of 9.0 mV, and every sample
sets START.

Run time
--------

Each bench alone at tt on one core, with ``signoff sim ... --corner tt
--samples 0 -j 1`` and the decks of commit 1ef435e, including about 5 s of
start-up:

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Bench
     - Seconds
   * - supply
     - 6
   * - trip
     - 18
   * - trip_dc
     - 22
   * - delay
     - 15
   * - noise
     - 10
   * - blanked
     - 6
   * - recharge
     - 31
   * - clk_low
     - 14
   * - hysteresis
     - 23 (commit c9c2a9f)

The trip row's 280 mismatch runs took most of a whole run until the trip deck's
step was relaxed. On a clean clone of commit 73048dd, .ci/run took 36 min 39 s
under ``taskset -c 0,1``, of which the spec check took 2,139 s. The report "CI
time on two cores" gives the time of each bench summed over its runs. On a
clean clone of commit 26aa258 .ci/run took 8 min 45 s there, with 391 s of
simulation for the trip row's 287 runs and 257 s for the recharge bench's 15.

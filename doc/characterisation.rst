Characterisation
================

The Liberty of deflux_hd is written by our own characteriser in Tcl (char/). It simulates the netlist that ``signoff extract`` writes, the same one that signoff's arcs check simulates, with ngspice and the fet models of libs.tech/combined. The typical Liberty then gives the Verilog models their specify delays.

Flow
----

``tclsh char/char.tcl run CORNER CELL DECK NETLIST`` fills one deck template of char/decks/, runs one single-threaded ngspice process on it in build/char/CORNER/CELL/DECK/ and writes the figures that the deck gives (figures.txt) and the process's CPU time (cpu.txt). ``tclsh char/char.tcl liberty CORNER OUTPUT NAME CELL...`` gathers the figures of one corner into a library. Make runs every deck as its own job, so ``make -j`` shares the cores, and ``tclsh char/cost.tcl build/char`` adds up the CPU time of each cell and corner. ``make test`` prints that table.

A deck includes only the fet files of the combined library (parameters_fet of the corner, the nominal resistor and capacitor parameters, models_global and models_fet), with the special nfet of the kit's flops from the kit's primitives. Tests char-subset-1 and char-subset-2 hold the subset to the whole ``.lib`` section within 0.1% on the first rising and falling capture of each cell.

Inside a deck the circuit is parsed once. Every grid point and every probe of a search sets its waveforms with ``alter`` on the PWL sources and the load capacitor, so no probe pays for a ``reset``. Only what a measure reads is saved, and each run's plot is destroyed after its measures.

Settled states
~~~~~~~~~~~~~~

A capture, setup, hold or pulse-width probe starts from a settled state of the cell, not from a clock sequence of its own. For each state the deck runs a lead-in once:

1. ``op`` at the lead-in's first input levels, whose node voltages become the ``.ic`` of the lead-in run;
2. a capture of the old value on a 100 ps clock edge, then the change of D that the state needs;
3. the voltage of every net of the cell at the end of the lead-in, which becomes the ``.ic`` of every later probe.

The states are listed below. Each is taken where a regular clock of the corner's period puts the probe's test edge, so that the clock has been inactive for half a period there (active for a whole period, less the inactive pulse, in the open state).

.. list-table::
   :header-rows: 1

   * - State
     - Clock
     - D
     - Q
     - Used by
   * - idle
     - inactive
     - old value
     - old value
     - setup
   * - armed
     - inactive
     - new value
     - old value
     - hold, active pulse width, delay, mismatch samples
   * - open
     - active
     - new value
     - old value
     - inactive pulse width

The lead-in must start from the operating point. Started from 0 V on every net, the nodes between stacked devices of deflux_hd__cgdfxtn_1 were still charging at the snapshot, and setup with D rising at tt came out 10 ps short of a run that starts from ``op`` (829.4 against 839.5 ps at the fastest slews). From ``op`` the setup, hold and width tables of tt agree with those of the previous characteriser, which clocked every probe from ``op``, within 4.1 ps at every point.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Gives
     - Points
     - Runs
   * - delay
     - clock to Q delay and transition, Q's internal energy
     - dfxtp_1's 7 by 7 grid of the corner, each capture its own run
     - 98
   * - setup, hold
     - setup or hold of both data edges, rise first
     - 3 by 3, slews of 0.01, 0.5 and 1.5 ns, for each edge
     - 6 references and up to 16 probes a point
   * - width
     - minimum pulse width of each clock level
     - 3 clock slews, D captured at both values, active pulse first
     - 12 references and up to 16 probes a point
   * - pins
     - energy and charge of every input edge by state
     - 7 input slews, 23 events each
     - 7
   * - leakage
     - leakage in the eight states of clock, D and Q
     - 8 states in one run
     - 1
   * - sigma_1 to sigma_8
     - hold under mismatch, one sample each
     - the diagonal point of each clock-slew row, both data edges, at ss_100C_1v60
     - 6 references and about 8 probes a point

The kit ships no fs library, so the delay grid of fs_100C_1v60 is that of ss_100C_1v60, which has the same supply and temperature. The ss grid reaches 5 ns of input slew, so the delay and pins decks place their first edge late enough for an 8.3 ns ramp to start after time zero.

Definitions
-----------

- Delays are taken at 50% and transitions from 20% to 80%, with a straight input ramp of slew/0.6 from rail to rail. The library header states these thresholds.
- A setup, hold or pulse-width probe passes when Q is past 50% of its new level at 1.1 times the reference clock to Q and ends within 10% of the supply of the new value. The reference clock to Q is taken once for each clock-slew row at an ample value of 7000 ps, never at an end of a bracket. Setup, hold and pulse-width probes drive 3.4345 fF on Q (the third load of the tt grid).
- Each constraint is resolved to 1 ps between a probe that fails and a probe that passes. The simulation's own error is larger (Known limits). The search starts from a seed, steps away from it by doubling until it holds a pass and a failure, then narrows the bracket. The first point of a table is seeded at 0 ps with a 64 ps step. A point with one earlier neighbour starts from its result with a 32 ps step, and a point with three starts from the plane through them with a 2 ps step. The second table of a pair (setup of D falling after D rising, and the same for hold) takes its first column from the first table's steps between rows with an 8 ps step, because the clock slew moves both data edges alike.
- Inside a bracket whose two ends both lie on the slope of Q's level at the late time, the level is interpolated to zero and the next probe lands 0.75 ps past the other side, which closes the bracket when the interpolation is good. Elsewhere the search bisects. A step from one end on the slope aims just past the zero that the last point's slope predicts, where that is nearer than the doubled step. Hold failures of deflux_hd__cgdfxtn_1 are a wrong stored value, not a late one, so its hold searches bisect.
- A search fails with the cell, corner, deck and point named when its floor passes (setup floor -4000 ps, hold floor -2000 ps), when the ample value fails, when it would end on the ample value, or when it has not closed after 40 probes.
- A pulse-width search tries the shortest pulse that the deck can draw first (the full ramp plus 1 ps). A width whose shortest pulse still captures is stated as that pulse, so at a 1.5 ns slew every corner gives 2.501 ns, as the kit's own tables give 2.5 ns. The width is the larger of the two values of D.
- Q's internal energy is the supply energy of a capture, less the leakage, and less CV\ :sup:`2` of the load on a rising output. The leakage is the mean supply current over the last nanosecond of the capture's window, which ends 1.5 ns before the inactive edge would come. With D different from Q, the clock's active edge therefore carries no energy of its own. The capture is on Q's arcs.
- The clock pin's internal power is split by ``when`` into D equal to Q and D different from it. With D different, the inactive edge discharges CMP and raises Z, which costs 42 to 46 fJ at tt against under 5 fJ for either edge with D equal to Q.
- D's internal power is split by the clock level and Q, from a round trip of D in each of the four states.
- Pin capacitance is the charge through the pin's source over a swing, with D equal to Q for the clock pin, at the fourth slew of the grid.
- Leakage counts every source at the default gmin. Each state is held for 100 us before it is read, because the nodes between the write devices and the pulse stack charge through subthreshold current for tens of microseconds.

Simulator settings
~~~~~~~~~~~~~~~~~~

Every deck runs gear integration with ``trtol=0.15``. With ``trtol=1`` the setup of D rising at tt moved by up to 15 ps and Q's rise transition at the smallest load by 4%, so the tolerance stays.

- The delay deck runs with ``chgtol=1e-15`` and a 1 ns maximum step. On a run with both captures at the fourth slew of tt this took 490 time points against 800 with ``chgtol=1e-16``, and every delay and transition of that row was within 1% of the tighter run (Q's fall transition at the smallest load 37.85 against 37.66 ps). With the default ``chgtol`` the fall transition at ss_100C_1v60 had been 7% high, which signoff's arcs check caught.
- The pins deck keeps the default ``chgtol`` and a 200 ps maximum step. At a 1 ns step the clock charge of one event came out 10% low (2.97 against 3.30 fC at tt).
- The searches run at a 1 ns maximum step, which gave the same crossing of Q to the printed digit as a 200 ps step on a setup probe.

Hold guard band
---------------

The hold of deflux_hd__cgdfxtn_1 is its nominal hold at each table point plus a guard band of four standard deviations of its mismatch samples, in picoseconds, and plus the shift of the samples' mean where it lies above the nominal hold. Each clock-slew row of each hold table gets its own band, measured in every build from 8 mismatch samples at ss_100C_1v60, the corner where the spread is largest. Each sample searches the diagonal point of every row (the clock slew equal to the data slew) for both data edges, seeded at the nominal hold with a 16 ps step. The band is never a fraction of the nominal hold, and the band of the slow row is never applied to a fast one (design review H1). build/char/guard_deflux_hd__cgdfxtn_1.txt lists the samples' mean, deviation and band.

In the build of commit 185856b:

.. list-table::
   :header-rows: 1

   * - D edge
     - Clock slew (ns)
     - Nominal hold at ss (ps)
     - Sample mean (ps)
     - Deviation (ps)
     - Band (ps)
   * - rise
     - 0.01
     - 518.0
     - 519.8
     - 27.4
     - 111.5
   * - rise
     - 0.5
     - 582.0
     - 589.3
     - 29.3
     - 124.4
   * - rise
     - 1.5
     - 897.3
     - 909.2
     - 65.0
     - 272.0
   * - fall
     - 0.01
     - 646.0
     - 653.5
     - 28.4
     - 121.2
   * - fall
     - 0.5
     - 633.0
     - 640.8
     - 30.8
     - 130.8
   * - fall
     - 1.5
     - 528.0
     - 540.5
     - 50.6
     - 214.7

The same band is added at every corner. At ff_n40C_1v95, where holds are shortest, signoff's arcs check at a 0.5 ns clock and 0.01 ns D still finds the cell disturbed at 70% of the stated hold (572.4 ps stated for D rising, disturbed at 400.7 ps, where the nominal hold is 448 ps). Away from that point the band is more than 43% of the nominal hold in places, where a check at 70% would find the cell undisturbed: at ff with the fastest clock and D rising at 0.5 ns the nominal hold is 219 ps and the stated one 330.5 ps, at fs with the slowest slews 563 against 835 ps, and every hold near zero or below it, such as D falling at the fastest clock and the slowest D, takes the band whole. The ss band is up to four times ff's own four deviations. A shorter hold makes this worse, and the hold repair has to weigh it (design review H1).

Eight samples give the deviation to about 25% at one standard deviation, and that is the number that fits the budget. It is weaker than the 30 samples that signoff's own hold row draws at tt. The 8 give a smaller deviation than larger sample sets at ss_100C_1v60 and fs_100C_1v60, so against those sets the stated hold lies fewer than four deviations above the samples' mean on both data edges, and fewer than three for D falling at 0.5 ns slews at ss_100C_1v60. signoff/pending keeps this open. At tt the bands are ample: the previous characteriser sampled tt at the fastest and the slowest row with deviations of 10.5 to 55.2 ps, and the bands from ss are 4.9 to 10.6 of those.

Results for deflux_hd__cgdfxtn_1
--------------------------------

Figures at the fourth slew and load of each corner's grid (0.122 ns and 9.0 fF at tt and ff, 0.224 ns and 13.2 fF at ss and fs), and setup and hold at 0.5 ns on both pins, from views/lib as built at commit 185856b:

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock to Q rise / fall (ps)
     - Setup D rise / fall (ps)
     - Hold D rise / fall (ps)
     - Minimum CLK_N low / high at 0.01 ns (ps)
     - Q max_capacitance (pF)
     - Leakage (pW)
   * - tt_025C_1v80
     - 426 / 537
     - 940 / 1076
     - 594 / 528
     - 227 / 585
     - 0.132
     - 52
   * - ss_100C_1v60
     - 730 / 883
     - 1598 / 1762
     - 706 / 764
     - 352 / 1063
     - 0.097
     - 65
   * - ff_n40C_1v95
     - 346 / 405
     - 647 / 808
     - 522 / 409
     - 178 / 383
     - 0.144
     - 77
   * - fs_100C_1v60
     - 598 / 719
     - 1326 / 1324
     - 563 / 625
     - 286 / 773
     - 0.137
     - 488

Against the previous characteriser the clock to Q, setup and widths moved by at most 4 ps at these points. The holds moved by -120 to +22 ps, because the guard band is now the measured spread of each row at ss and no longer 39.8% of every hold.

Q's max_capacitance is the load at which the slowest output transition of any clock slew reaches 1.5 ns, linear between grid points (design review D2). The CLK_N pin capacitance is 1.82 fF at tt and D's is 1.71 fF.

With these libraries the whole ``signoff run signoff/deflux_hd.toml`` passes liberty (37 items), logic (9), arcs (74 items over four corners) and rebuilt, and ``signoff run signoff/kit_reference.toml`` passes, in the clean-clone ``.ci/run`` of commit 185856b on this machine.

Second methods
--------------

Three figures are checked at one point against a second method by tests/test_crosscheck.tcl (char/crosscheck.tcl), on the present build in every CI run:

- The CLK_N capacitance from a closed form, the sum over the gates on CLK_N of Cox W Leff (1 - Vt/VDD) plus the overlap 2 Cgso W, plus the extracted wiring, is 1.870 fF against 1.819 fF from the charge (bound 30%).
- A sweep of the hold of D rising at the middle point of tt_025C_1v80, in 2 ps steps over the searched value plus and minus 20 ps, first passes within 2 ps of the searched hold.
- One point of each search deck is searched again from its floor by plain bisection, with no seed and no interpolation, and must agree with the seeded result within 1 ps: setup of D rising at a 1.5 ns clock and 0.01 ns D, whose neighbour one row up lies about 300 ps away, the middle hold of D rising, and the active pulse width at 0.01 ns and at 0.5 ns, which its floor clamps (tests cross-search-*).

The search itself is tested in ngspice with probes that set Q's level from a known answer (tests char-seed-*, char-grid-*, char-width-floor-*, char-never-*): a seed far below or far above the answer, a whole bracket, grids of rising and of falling answers, a level on a slope, a level that jumps and a stored value that ends wrong, a width seed below the floor, a floor that passes, an ample value that fails and a probe limit.

dfxtp_1 against the kit
-----------------------

signoff/kit_reference.toml runs the same characteriser on sky130_fd_sc_hd__dfxtp_1, extracted from the kit's layout with capacitance only, at the four corners. signoff's reference check compares its delay and transition tables with the kit's own.

- At tt_025C_1v80 the median error is 5.4% against signoff's 10%, in the clean-clone run of 8eed52f (5.3% with the previous characteriser). Constraints are not judged, because the definitions differ.
- At ss_100C_1v60 and ff_n40C_1v95 the median errors were 12.1% and 17.3%. The kit's tables of these corners follow the models of libs.tech/ngspice, not libs.tech/combined. At the fourth grid point dfxtp_1's clock to Q rising is 682.8 ps at ss with the combined models, 788.1 ps with the ngspice models and 806.4 ps in the kit's table, and at ff it is 290.3 ps, 233.9 ps and 245.8 ps. Both corners therefore carry ``unlike_kit``, and signoff compares tt only.
- In their place, tests char-kit-1 and char-kit-2 run the characteriser's delay deck with the ngspice models and hold the median error of its 196 entries to 10% of the kit's tables.
- logic, liberty and arcs pass at all four corners.

Cost
----

CPU seconds from the decks' cpu.txt. The earlier figures are those of the CI run on a clean clone of commit 71cba66 on the CI service, on 8 cores, and of the previous characteriser run again on this machine on 2026-12-20 (the nine decks of tt, 8 at a time). The later ones are those of the clean-clone ``.ci/run`` of commit 185856b on this machine, 8 cores, the same day.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget
     - CI service, 71cba66
     - This machine, previous characteriser
     - This machine, 185856b
   * - deflux_hd__cgdfxtn_1, one corner
     - 90
     - 535 to 640
     - 199 (tt)
     - 51.1 to 56.6
   * - its guard band
     - 90
     - 2059 (60 samples)
     - not run
     - 41.8 (8 samples)
   * - sky130_fd_sc_hd__dfxtp_1, one corner
     - 60
     - about 250
     - 141 (tt)
     - 21.7 to 24.0
   * - ngspice processes for one cell and corner
     - about 10
     - 9
     - 9
     - 6

At tt the decks of deflux_hd__cgdfxtn_1 took 12 (delay), 11 (setup), 12 (hold), 7 (width), 8 (pins) and 1 (leakage) CPU-seconds in that run. A probe of a search costs about 0.09 s. Of the 192 search points of the four corners, 28 were clamped widths that took one probe, 71 took 3 to 5 (mostly those that the plane of three neighbours seeds) and the rest 6 to 16.

The CPU time of the CI service is not that of this machine. The decks of 71cba66 took 2.4 to 3.5 times as long there as they took here, and at that ratio a corner of deflux_hd__cgdfxtn_1 would take 120 to 200 CPU-seconds on the service. At that ratio the whole run of 185856b would take 58 CPU-minutes against 110, so only the characterisation's budget row stays open in signoff/pending, until a run on the service shows its own figures.

CI budget
~~~~~~~~~

Every item of the plan's budget, in the clean-clone ``.ci/run`` of 185856b on this machine (488 s of wall time on 8 cores):

.. list-table::
   :header-rows: 1

   * - Item
     - Budget (CPU-minutes)
     - Measured (CPU-minutes)
   * - CI, whole run
     - 110
     - 16.6
   * - characterisation of deflux_hd__cgdfxtn_1
     - 1.5 a corner, 1.5 for the guard band
     - 0.85 to 0.94 a corner, 0.70 for the guard band
   * - dfxtp_1 for the reference check
     - 1 a corner
     - 0.36 to 0.40 a corner
   * - schematics, layouts, extraction and unit tests
     - 5
     - 2.4 (builds 0.1, unit tests 2.3)
   * - studies
     - none in CI
     - none
   * - block flow
     - 8
     - 2.7
   * - signoff run with every bench
     - 35
     - 5.6 (deflux_hd 5.2, kit_reference 0.4)

Known limits
------------

- The clock pin's energy with D different from Q is that of a clean arming edge. When D returns to Q while CLK_N is high, CMP stays low and the next falling edge rewrites the stored value, at about the energy of a capture with no output swing. The Liberty has no state for this, so a block's power analysis does not see it.
- Setup depends on the history of the cell. A cell whose stack nodes have settled for microseconds, as in the Liberty, has a setup about 10 ps longer for D rising at tt than one that was powered up from 0 V about 10 ns before the edge. The Liberty takes the long-held state.
- The guard band is four deviations of 8 samples at one corner and is added at all four. Against larger sample sets at ss_100C_1v60 and fs_100C_1v60 the stated hold lies fewer than four deviations above the mean on both data edges, and fewer than three for D falling at 0.5 ns slews at ss_100C_1v60.
- The probes run at ngspice's default reltol of 1e-3. Against runs with tighter tolerances a review found setup and hold off by up to 8 ps at tt, in both directions (setup of D falling at a 0.01 ns clock and 0.5 ns D is 1078.1 ps against 1085.75 ps at reltol=1e-4), and close to the boundary a few points pass and fail in turn over a picosecond or two. reltol=1e-4 brings them within 1 ps and doubles the cost of a probe. The same error was in the previous characteriser. Test cross-accuracy-1 shows it and is a listed miss.

Characterisation
================

The Liberty of deflux_hd is written by our own characteriser in Tcl (char/). It simulates the netlist that ``signoff extract`` writes, the same one that signoff's arcs check simulates, with ngspice and the fet models of libs.tech/combined. The typical Liberty then gives the Verilog models their specify delays.

Flow
----

``tclsh char/char.tcl run CORNER CELL DECK NETLIST`` fills one deck template of char/decks/, runs one single-threaded ngspice process on it in build/char/CORNER/CELL/DECK/ and writes the figures that the deck gives (figures.txt) and the process's CPU time (cpu.txt). ``tclsh char/char.tcl liberty CORNER OUTPUT NAME CELL...`` gathers the figures of one corner into a library. Make runs every deck as its own job, so ``make -j`` shares the cores. The grid points and the bisection steps are looped inside ``.control`` with ``alterparam`` and ``reset``, so the models are loaded once for each table or search.

A deck includes only the fet files of the combined library (parameters_fet of the corner, the nominal resistor and capacitor parameters, models_global and models_fet), with the special nfet of the kit's flops from the kit's primitives. One delay point loads and runs in 1.3 s this way against 7.2 s with the whole ``.lib`` section, and tests char-subset-1 and char-subset-2 hold the two to 0.1% at one grid point for both cells. In the run of 2026-12-20 they agreed to the printed digit in all six figures.

A failed ngspice run, an error line in its log, a failed measure, a figure that is not a finite number, a missing row or point, or Q at the wrong level at any check stops the characteriser with the cell, corner and deck named. No default value is ever written.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Gives
     - Points
     - Transients
   * - delay
     - clock to Q delay and transition, Q's internal energy
     - dfxtp_1's 7 by 7 grid of the corner
     - 49
   * - setup_rise, setup_fall, hold_rise, hold_fall
     - setup and hold of each data edge
     - 3 by 3, slews of 0.01, 0.5 and 1.5 ns
     - 16 a point
   * - width_active, width_inactive
     - minimum pulse width of each clock level
     - 3 clock slews, D captured at both values
     - up to 16 a point
   * - pins
     - energy and charge of every input edge by state
     - 7 input slews, 23 events each
     - 7
   * - leakage
     - leakage in the eight states of clock, D and Q
     - 8 states in one transient
     - 1
   * - sigma_1 to sigma_30
     - hold under mismatch, one sample each
     - 4 points, at tt_025C_1v80 and ff_n40C_1v95
     - about 12 a point

The kit ships no fs library, so the delay grid of fs_100C_1v60 is that of ss_100C_1v60, which has the same supply and temperature.

Definitions
-----------

- Delays are taken at 50% and transitions from 20% to 80%, with a straight input ramp of slew/0.6 from rail to rail. The library header states these thresholds.
- Setup, hold and pulse width are found by bisection to 1 ps, between an ample value that must pass and a bracket that must fail. A point passes when Q crosses 50% no later than 1.1 times its clock to Q at the ample value and ends within 10% of the supply of the new value.
- A pulse width whose shortest drawable pulse (the full ramp plus 1 ps) still captures is stated as that pulse. At a 1.5 ns slew this gives 2.501 ns at every corner, as the kit's own tables give 2.5 ns. The width is the larger of the two values of D.
- Q's internal energy is the supply energy of a capture, less the leakage, and less CV\ :sup:`2` of the load on a rising output. With D different from Q, the clock's active edge therefore carries no energy of its own. The capture is on Q's arcs.
- The clock pin's internal power is split by ``when`` into D equal to Q and D different from it. With D different, the inactive edge discharges CMP and raises Z, which costs 42 to 46 fJ at tt against under 5 fJ for either edge with D equal to Q.
- D's internal power is split by the clock level and Q, from a round trip of D in each of the four states.
- Pin capacitance is the charge through the pin's source over a swing, with D equal to Q for the clock pin, at the fourth slew of the grid.
- Leakage counts every source at the default gmin. Each state is held for 100 us before it is read, because the nodes between the write devices and the pulse stack charge through subthreshold current for tens of microseconds. With CLK_N low, D high and Q low the supply current was 107 nA 2 ns after D rose, 1.6 nA after 87 ns and 0.36 nA after 386 ns, against 34 pA at the end of the hold.
- The delay deck runs with ``chgtol=1e-16``. With the default, Q's fall transition at ss_100C_1v60, 0.079 ns and 0.5 fF came out 60.1 ps against 55.9 ps with it and 56.1 ps at a 5 ps maximum step, and signoff's arcs check failed that point.

Hold guard band
---------------

The hold of deflux_hd__cgdfxtn_1 is its nominal hold at each table point plus four standard deviations of 30 mismatch samples. The deviation is measured at the fastest and the slowest point of the constraint grid, for both data edges, at tt_025C_1v80 and ff_n40C_1v95 (design review C1). The largest relative deviation is applied to every point at every corner in proportion to the nominal hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - D edge
     - Point (clock, data slew)
     - Nominal (ps)
     - Sample mean (ps)
     - Deviation (ps)
     - Relative
   * - tt_025C_1v80
     - rise
     - 0.01, 0.01 ns
     - 363.3
     - 362.7
     - 10.5
     - 2.9%
   * - tt_025C_1v80
     - rise
     - 1.5, 1.5 ns
     - 795.0
     - 791.6
     - 55.2
     - 6.9%
   * - tt_025C_1v80
     - fall
     - 0.01, 0.01 ns
     - 413.7
     - 420.4
     - 19.4
     - 4.7%
   * - tt_025C_1v80
     - fall
     - 1.5, 1.5 ns
     - 360.7
     - 376.2
     - 35.3
     - 9.8%
   * - ff_n40C_1v95
     - rise
     - 0.01, 0.01 ns
     - 265.3
     - 265.4
     - 6.2
     - 2.3%
   * - ff_n40C_1v95
     - rise
     - 1.5, 1.5 ns
     - 721.9
     - 720.1
     - 49.8
     - 6.9%
   * - ff_n40C_1v95
     - fall
     - 0.01, 0.01 ns
     - 293.5
     - 297.5
     - 10.7
     - 3.6%
   * - ff_n40C_1v95
     - fall
     - 1.5, 1.5 ns
     - 266.0
     - 274.5
     - 26.5
     - 10.0%

The band is therefore 39.8% of every nominal hold. Note that this is more than the 30% by which signoff's arcs check must see the cell disturbed short of the stated hold. The check still passes at every corner, because the stated hold at its point lies 40% above a nominal hold that fails sharply. The slow clock edge stretches the pulse, and the pulse width varies most under mismatch there. The hold bench (CELL_hold_slack_mismatch) will sample these points again with its own seeds.

Results for deflux_hd__cgdfxtn_1
--------------------------------

Figures at the fourth slew and load of each corner's grid (0.122 ns and 9.0 fF at tt and ff, 0.224 ns and 13.2 fF at ss and fs), and setup and hold at 0.5 ns on both pins, from views/lib:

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
     - 425 / 536
     - 941 / 1076
     - 656 / 554
     - 227 / 585
     - 0.132
     - 52
   * - ss_100C_1v60
     - 728 / 881
     - 1599 / 1763
     - 812 / 884
     - 351 / 1063
     - 0.098
     - 65
   * - ff_n40C_1v95
     - 345 / 405
     - 647 / 806
     - 556 / 387
     - 177 / 382
     - 0.144
     - 77
   * - fs_100C_1v60
     - 597 / 719
     - 1325 / 1328
     - 611 / 688
     - 284 / 773
     - 0.137
     - 488

Q's max_capacitance is the load at which the slowest output transition of any clock slew reaches 1.5 ns, linear between grid points (design review D2). It is below dfxtp_1's at every corner, because Q's rise transition is 1.84 ns at tt with 0.162 pF.

The CLK_N pin capacitance is 1.82 fF at tt and D's is 1.71 fF.

In the whole ``signoff run signoff/deflux_hd.toml`` of the CI run on a clean clone of commit 7ab21c4, liberty (37 items), logic (9), arcs (74 items over four corners) and rebuilt (the LEF, the four libraries and the Verilog) passed.

Second methods
--------------

Two figures are checked at one point against a second method by tests/test_crosscheck.tcl (char/crosscheck.tcl):

- The CLK_N capacitance from a closed form, the sum over the gates on CLK_N of Cox W Leff (1 - Vt/VDD) plus the overlap 2 Cgso W, plus the extracted wiring, is 1.870 fF against 1.819 fF from the charge (ratio 1.03, bound 30%).
- A sweep of the hold of D rising at the middle point of tt_025C_1v80, in 2 ps steps over the bisected value plus and minus 20 ps, first passes at 469.4 ps, which is the bisected value.

Both were measured on the characterisation run before the last one. The test runs them again on the present figures in every CI run.

dfxtp_1 against the kit
-----------------------

signoff/kit_reference.toml runs the same characteriser on sky130_fd_sc_hd__dfxtp_1, extracted from the kit's layout with capacitance only, at the four corners. signoff's reference check compares its delay and transition tables with the kit's own.

- At tt_025C_1v80 the median error is 5.3% over 196 entries (limit 10%). Constraints are 11% from the kit's at the median and are not judged, because the definitions differ.
- At ss_100C_1v60 and ff_n40C_1v95 the median errors were 12.1% and 17.3%. The kit's tables of these corners follow the models of libs.tech/ngspice, not libs.tech/combined. At the fourth grid point dfxtp_1's clock to Q rising is 682.8 ps at ss with the combined models, 788.1 ps with the ngspice models and 806.4 ps in the kit's table, and at ff it is 290.3 ps, 233.9 ps and 245.8 ps. Both corners therefore carry ``unlike_kit``, and signoff compares tt only.
- In their place, tests char-kit-1 and char-kit-2 run the characteriser's delay deck with the ngspice models and hold the median error of its 196 entries to 10% of the kit's tables. In the run of 2026-12-20 it was 5.0% at ss_100C_1v60 and 5.8% at ff_n40C_1v95.
- logic, liberty and arcs (90 items) pass at all four corners.

Cost
----

CPU time of each deck from its cpu.txt, in the run ``make -j8 liberty kit`` of 2026-12-20, which took 434 s of wall time and 3250 CPU-seconds on 8 cores for both cells:

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - delay
     - setup and hold (4)
     - widths (2)
     - pins and leakage
     - Total (s)
   * - cgdfxtn_1, tt_025C_1v80
     - 56.5
     - 250.8
     - 30.0
     - 13.7
     - 351
   * - cgdfxtn_1, ss_100C_1v60
     - 57.7
     - 251.8
     - 40.2
     - 11.7
     - 361
   * - cgdfxtn_1, ff_n40C_1v95
     - 62.3
     - 241.5
     - 26.7
     - 12.4
     - 343
   * - cgdfxtn_1, fs_100C_1v60
     - 55.1
     - 257.7
     - 42.2
     - 9.3
     - 364
   * - dfxtp_1, tt_025C_1v80
     - 27.8
     - 123.1
     - 14.0
     - 5.2
     - 170

The whole CI run of commit 7ab21c4 took 1225 s of wall time and 6521 CPU-seconds, of which the characterisation of both cells is about 3250 and signoff's run of kit_reference.toml 41.

The cgdfxtn_1 tables take 9 ngspice processes and 709 to 735 transients for each corner, and the hold samples 60 more processes of 48 transients each (568 s at tt and 630 s at ff). One corner of our cell costs 5.8 CPU-minutes against the plan's budget of 2, and its samples 10 more, which is open in signoff/pending. The bisections of setup and hold are most of it, at 16 transients a point.

Known limits
------------

- The clock pin's energy with D different from Q is that of a clean arming edge. When D returns to Q while CLK_N is high, CMP stays low and the next falling edge rewrites the stored value, at about the energy of a capture with no output swing. The Liberty has no state for this, so a block's power analysis does not see it.
- The guard band is one fraction for the whole cell, taken from its worst point. It makes the fast-slew holds larger than their own samples need.

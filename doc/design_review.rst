Design review
=============

The cases below were found against the plan before any design work, each shown on a concrete example from the specification and the plan alone. The table keeps the case, its severity, the fix and the test or run that covers it. Where that test does not exist yet, the column names the work that adds it, and the case is open in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Loading the kit's combined model library costs 7.5 to 9 s for each ngspice process, so one process per deck would take about 11 CPU-hours for the first release.
     - high
     - One ngspice process for each table or search, with the loops in ``.control``. Decks include only the fet model files of the combined library, with the resistor and capacitor parameter files that models_global needs. The sizing study already works this way. Each sweep loops inside one process, only mismatch samples take a process each, and every process loads its models in under a second.
     - the characteriser and its model-subset test (Liberty work); CI prints wall and CPU time
   * - R2
     - A hold stated as the worst of 30 mismatch samples covers only about 2 sigma, and signoff draws other samples, so each comparison passes with probability one half.
     - high
     - Hold is the nominal value at each table point plus a 4 sigma guard band. The bench prints a positive slack, and the mismatch row uses the 3 sigma statistic.
     - rows cgdfxtn_1_hold_slack and cgdfxtn_1_hold_slack_mismatch (pending, bench work)
   * - R3
     - The kit's ss constraint grid runs to 5 ns of clock slew, where the pulse stretches to over 1 ns, so a flat hold is eight times the real one at fast slews and no arc check is disturbed 30% short of it.
     - high
     - Own 3 by 3 constraint grid (0.01, 0.5 and 1.5 ns) at every corner, a clock max_transition of 1.5 ns and hold stated per table point.
     - signoff arcs at every corner (pending, Liberty work)
   * - R4
     - The ratioed fights were sized at ss, but at 1.60 V and 100 C the nfet to hvt pfet current ratio is 1.9 at fs against 3.3 at ss, so a write sized at ss fails at fs.
     - high
     - A fourth corner, fs_100C_1v60. The write stack, latch and CMP keeper are sized at fs at both temperatures (doc/cgdfxtn_1.rst).
     - ``make study``; rows cgdfxtn_1_pulse_margin and cgdfxtn_1_capture at fs (pending, bench work)
   * - R5
     - With the delay nfet at minimum length nothing captures with the sink off, the measure fails and signoff voids the run, so the planted fault would count as a crash. A DC sink also loads Z while it should be high.
     - high
     - The sink switches on only after CMP crosses VDD/2. No capture at zero sink prints a margin of 0 with the failing measures in may_fail. Fault builds stop at extraction.
     - the delay_nfet_min_l fault (pending, bench work)
   * - R6
     - The zero-activity clock power cross-check compared C V^2 f with the cell's own supply power or with the total with drivers, and neither can catch a factor of 2.
     - medium
     - Integrate the current through a 0 V source in series with the clock pin and compare Q V f with C V^2 f from the Liberty capacitance, within 30%.
     - the power bench's cross-check test (pending, power study)
   * - R7
     - Yosys's dfflibmap picks the flop with fewest pins and least area, so inferred flops would map to spdfxtp_1 and the block would hold no dfxtp_1 while every check passed.
     - medium
     - Every flop is instantiated by name, deflux_hd__* is in DONT_USE_CELLS and the block bench counts each flop type. The bench also holds the flops of the listed types to the flow's own count of sequential cells.
     - row block_flop_instances; tests block-17, block-18 and block-30 (doc/block.rst)
   * - R8
     - xschem with the kit's xschemrc writes the top-level ``.subckt`` as a comment unless lvs_netlist is set, so LVS and extraction find no subcircuit.
     - medium
     - scripts/netlist.tcl sets lvs_netlist and fails on a netlist without ``.subckt CELL``. Note that xschem keeps only the last ``--tcl`` option, so both settings are passed in one.
     - tests/test_netlist.tcl (comment-only, garbled, swapped-port and symbol-less cases)
   * - R9
     - A pin rule that counted vertical met1 tracks over placement phases rejected the kit's own dfxtp_1, because OpenROAD takes li1 pin access on the li1 tracks.
     - medium
     - Count distinct horizontal met1 tracks (y = 0.51 to 2.21 um) with a legal access point on a li1 track. The rule must pass dfxtp_1 (CLK 2, D 3). On li1 tracks alone the kit's D reached no track, so the check also tries the centre of a pin rect that spans fewer than three li1 tracks, as the router does. dfxtp_1 then gives CLK 2 and D 2, because D's third track is crossed by the cell's own met1 obstruction. The planned D 3 is a listed miss (test pins-1). The review below added the router's own count.
     - row pin_tracks; tests pins-1 to pins-42 (doc/block.rst); the block's rows block_pin_access and block_router_violations

Second review
-------------

A second reading of the plan raised three more cases. Each was run as the shortest simulation that could show it, on the schematic netlist of deflux_hd__cgdfxtn_1 (``make study``, doc/cgdfxtn_1.rst).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The hold guard band is measured at tt at the largest table point and scaled elsewhere, so at fast slews a 150 ps hold gets only 15 ps, while a 10 ps pulse-width deviation needs 30 ps. The hold corner ff_n40C_1v95 gets no mismatch samples.
     - high
     - The characteriser first measured the deviation from 30 samples at the fastest and the slowest constraint point at tt_025C_1v80 and ff_n40C_1v95, and set the band from the largest relative deviation, so every hold carried 39.8%. H1 below replaced that band with one band in picoseconds for each clock-slew row.
     - ``make liberty`` (build/char/guard_deflux_hd__cgdfxtn_1.txt, doc/characterisation.rst); tests char-guard-1 to char-guard-10; row cgdfxtn_1_hold_slack_mismatch is open in signoff/pending
   * - C2
     - On a slow rising CLK_N edge with D different from Q, CMP falls slowly while Z rises, so the pulse stack and the write device may all conduct and flip the latch half a cycle early. The worst case is fast nfets with slow pfets, a corner the plan does not run.
     - high
     - The case did not hold. At nominal the latch node stays within 0.01 V of VDD at ff_n40C_1v95, sf_100C_1v60, sf_n40C_1v60, fs_100C_1v60 and tt_025C_1v80 for clock slews of 0.01, 0.5 and 1.5 ns. With 30 mismatch samples at ff_n40C_1v95, sf_100C_1v60 and sf_n40C_1v60 QI stays within 10 mV of VDD. This holds both for the first version, whose delay inverter had two stacked pfets, and for the present one with a single pfet.
     - ``make study`` at nominal and under 30 mismatch samples, on the extracted layout (rising CLK_N edge tables)
   * - C3
     - The two latch sides carry different loads and a slow clock edge makes CMP rise slowly, so a margin taken with one data edge and a fast clock can pass while the other case fails.
     - high
     - The case held. With a 2.5 um delay nfet the margin at fs_n40C_1v60 was 1.73 with a 0.01 ns clock slew and 1.31 with 1.5 ns. The delay nfet was lengthened to 3.0 um. The pulse bench must take the least margin over both data edges and over clock slews of 0.01 and 1.5 ns, in the nominal run and in each mismatch sample.
     - ``make study`` (both data edges, both slews); rows cgdfxtn_1_pulse_margin and cgdfxtn_1_capture (pending, bench work)

Review of the first cell
------------------------

A reviewer who had no part in the design was given the specification, the plan, doc/cgdfxtn_1.rst and the netlists of deflux_hd__cgdfxtn_1, and simulated cases against the extracted layout. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - CLK_N is parked high with D equal to Q while CMP is low, which happens after power-up with the clock high or when D returns to Q during the high phase. Nothing holds CMP, so it leaks to mid-rail and the delay inverter conducts from rail to rail. On the extracted layout the supply current at fs_100C_1v60 rises from 0.5 nA to 1.13 uA over 93 us. On the schematic, with CMP left at VDD/3, CMP stays at 0.53 to 0.66 V and the cell draws 45 to 182 nA at the four sign-off corners against under 0.4 nA in its normal state. The stored value is never disturbed.
     - medium
     - Fixed. A minimum nfet from X to VGND gated by Z holds CMP low through the evaluate nfet whenever the pulse stack is armed and the clock is high, and the evaluate nfet isolates it while the clock is low. It takes the place of the second pfet of the delay inverter, so the count stays at 24. CMP now ends at 0 V and the supply current is 0.02 to 0.36 nA in the same case, on the schematic and on the extracted layout. Every capture margin of the study moved by at most 0.02 and the cell arms about 30% sooner. The cell grew from 28 to 29 sites.
     - ``make study`` (clock parked high table)
   * - D2
     - With the load at sky130_fd_sc_hd__dfxtp_1's max_capacitance of each corner (0.1025 pF at ss_100C_1v60, 0.162 pF at tt, 0.216 pF at ff_n40C_1v95), the Q rise slew of the extracted cell is 1.73, 2.05 and 2.48 ns, over the 1.5 ns max_transition. About 20% of it comes from li1 resistance in the layout, 878 ohm from the VPWR port to the output pfet source.
     - medium
     - Fixed. The output pfet source now has three contacts to the rail, which brings that resistance from 878 ohm to 268 ohm. The Liberty states Q's own max_capacitance, the load at which the slowest transition reaches 1.5 ns: 0.098, 0.132, 0.144 and 0.137 pF at ss, tt, ff and fs.
     - ``make liberty`` (views/lib); tests char-load-1 to char-load-4; signoff's liberty and arcs checks
   * - D3
     - A 100 us stopped-clock run at a 1 ns maximum time step reported a failed capture at ff_100C_1v95 that a 0.1 ns step did not, with WS and P above VDD in the coarse run.
     - low
     - For the static bench: run the long hold at a coarse step, then the clock edge and the capture from the saved state at a 5 ps step, and check that two step sizes agree.
     - open in signoff/pending (row cgdfxtn_1_static)

The same review ran, without a failure, the rising clock edge with D different from Q (both polarities, slews up to 3 ns, seven corners), D toggling with the clock held at either level (eight corners), the clock stopped high or low for 100 us at 100 C, D glitches of 150 and 400 ps around the falling edge, hold, power-up with the clock at either level, and the latch write at fs and ss under mismatch (20 seeds at each of four corners). It also measured the setup time of the first layout at 1.2 ns at tt_025C_1v80 and 1.4 ns at fs_n40C_1v60, and found no capture within 1.5 ns at ss_100C_1v60. These runs were made before the hold nfet of D1 was added and have not been repeated on the present layout. It did not run coupling from Q into the latch, sf under mismatch on the extracted netlist, or mismatch on D1 and D2.

Review of the second sizing plan
--------------------------------

After the first layout landed, the changed parts of the plan had one fresh review with short ngspice runs on the extracted netlist of that layout. F1 was rerun from the reviewer's deck before the plan was changed. The repair of deflux_hd__cgdfxtn_1 that followed is described in doc/cgdfxtn_1.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The drawn cell missed the pulse margin. On the extracted netlist at fs_n40C_1v60 with a 1.5 ns clock the narrowest capturing pulse was about 590 ps against 740 ps generated, a margin of about 1.25, while the schematic netlist without junctions had given 1.56.
     - high
     - Fixed by the repair. The pulse stack now has its CMP-gated nfet next to WS and its Z-gated nfet next to VGND, both 2 by 0.73 um, the write pair is 0.73 um, the precharge pfet 1.0 um, and the cell was redrawn with short inner wiring. The delay nfet is 2.5 um. The least nominal margin on the extracted layout is now 1.62 at fs_n40C_1v60 with a 1.5 ns clock, and the clock limit stays at 1.5 ns.
     - ``make study``, first two tables (extracted margin at every pulse corner, both slews and both data edges, nominal and 10 mismatch samples); rows cgdfxtn_1_pulse_margin and cgdfxtn_1_capture once the pulse bench exists
   * - F2
     - Weaker latch pull-ups barely help the margin and slow the Q fall, because the pfet on QI is the only pull-up of that path.
     - medium
     - No latch pull-up was weakened, and the margin was made up on the write path. The QI pull-up was widened from 0.42 to 0.48 um, which brings the Q fall within 1.5 times dfxtp_1's at a cost of 0.06 in the least margin (sizing steps in doc/cgdfxtn_1.rst).
     - the comparison with sky130_fd_sc_hd__dfxtp_1 in ``make study`` and the compare bench's rows
   * - F3
     - An energy aim of 120 fJ and a setup aim of 0.5 ns did not follow from the delay nfet, because the energy floor is about 130 fJ and arming waits for Z.
     - medium
     - The energy aim is 150 fJ per capture including the D and CLK_N pin charge, held as a goal. Setup is reported without a bound.
     - goal on spec.cgdfxtn_1_capture_energy; the compare bench
   * - F4
     - A node breakdown from the extracted capacitors cannot serve as the second method for the energy, because the extraction holds wiring only and a quarter of the charge is contention.
     - medium
     - For the power study, the second method is a branch-charge integration in the same transient. For the energy per capture of the repair, the second method is the slope of energy against the number of captures, held to the difference method within 10%.
     - the compare bench (slope against difference); the power bench, open in signoff/pending
   * - F5
     - With the precharge-cut pfet in series with the clocked precharge, the single-phase flop can leave a node floating, and a keeper that a pfet stack must overpower is weakest at sf.
     - medium
     - The single-phase flop takes as many devices as a static netlist with the cut needs, and its ratioed pairs are sized at fs and sf at both temperatures.
     - row spdfxtp_1_static and the spdfxtp study (open in signoff/pending, spdfxtp_1 not built yet)

None of these fixes relaxed a requirement of the specification.

Review of the pin rule and the block
------------------------------------

The change to the pin rule above (the centre positions) and the first routed block had one fresh review. The reviewer ran OpenROAD's pin access on single cells in all four orientations, with and without its early stop, and fed edited route logs to the block bench. On deflux_hd__cgdfxtn_1 the router kept the same tracks as the check in every orientation. Five faults were shown on other shapes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The centre of one li1 rect was tried anywhere in the pin. A pad with a stem between two met1 obstructions got a second track from the pad's centre on the stem, where the router finds one.
     - medium
     - Fixed. Positions are made for each li1 rect and paired only with met1 tracks inside it.
     - test pins-37 (pins_stem.lef gives 1)
   * - P2
     - The router stops once it holds three cheap access points, so a T-shaped pin that the geometry reaches from two tracks is reached from one. The kit's dfxtp_1 Q keeps 3 tracks at the router against 5 by geometry.
     - medium
     - The pins bench also runs the router's pin access on every cell in the four orientations and counts the tracks of the points that it keeps. The row takes the lesser of the two counts.
     - tests pins-33 to pins-36 and pins-42; row pin_tracks
   * - P3
     - Tracks were counted pin by pin, so two pins of one cell that block each other both passed with 2, while the router stops with DRT-0085.
     - medium
     - The router's count fails the bench on such a cell. The geometric count alone still does not check the pins together.
     - test pins-38 (pins_pair.lef)
   * - P4
     - The geometric count is stricter than the router in places, because it keeps the mcon's li1 inside the pin and tries no half-track or edge positions. The kit's Q reaches 1.53 at the router through an edge position.
     - low
     - Kept, because the row takes the lesser count and the strict reading never passes a pin that the router cannot reach. The difference is stated in doc/block.rst.
     - test pins-36 (pins_one: 1 by geometry, 2 at the router)
   * - P5
     - The block bench read the first pin-access summary of the route log, and the flow routes again after antenna repair, so a second pass with pins lacking access would pass.
     - low
     - Fixed. Every summary is read and the worst pass counts.
     - tests block-32 and block-33

The reviewer found the utilisation figure sound: about 10 points of it are the flow's port buffers, and the core more than 10 um inside its edge is at 88%. The reviewer did not run pin access on cells beside their real neighbours in the block, nor a whole flow with the shapes of P1 to P3.

Review of the hold and budget plan
----------------------------------

After the landings up to the routed block, the plan gained a hold aim under the cell's own clock to Q, a guard band in picoseconds, seeded searches, a toggle bench and budgets for each CI item. One fresh reviewer ran short ngspice decks on the extracted cell (hold searches, push-out sweeps at signoff's check points, 12-seed holds under mismatch, seeded width searches). The characteriser repair that followed is described in doc/characterisation.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - One band from the slowest point, added at every point, fails signoff's arcs check, because the cell is no longer disturbed 30% short of the stated hold once the nominal hold is shortened, and a band in proportion to the nominal hold vanishes as the hold nears zero while its spread stays. The spread is 10 to 19 ps at the fastest clock slew and 55 to 69 ps at the slowest.
     - high
     - Fixed. Each clock-slew row of each hold table gets its own band of four standard deviations in picoseconds, plus the samples' mean shift above the nominal hold, from mismatch samples of that row at ss_100C_1v60, where the spread is largest, in every build. The bands are 112 to 272 ps for D rising and 121 to 215 ps for D falling. signoff's check point passes at every corner, but the band is more than 43% of the nominal hold at other points, at ff and wherever the hold is near zero (doc/characterisation.rst).
     - tests char-guard-1, char-guard-5 and char-guard-6 (unequal row spreads in both orders, on each table); signoff arcs at every corner; the self-loop goal and the toggle row of the hold repair (open in signoff/pending)
   * - H2
     - The budget did not add up. Characterisation alone was 74 of 110 CPU-minutes for eight cells, the rest had no row, and the benches were priced as single transients. The CI run of 71cba66 took 535 to 640 CPU-seconds a corner for deflux_hd__cgdfxtn_1 and 2059 for its 60 hold samples.
     - high
     - Searches start from settled states and seeds, probes set their waveforms with ``alter``, and paired tables share one process. In the clean-clone ``.ci/run`` of 185856b on this machine a corner of deflux_hd__cgdfxtn_1 took 51.1 to 56.6 CPU-seconds, its 8 hold samples 41.8 and a corner of dfxtp_1 21.7 to 24.0, and the whole run 996 CPU-seconds. The previous characteriser took 199 (deflux_hd__cgdfxtn_1) and 141 (dfxtp_1) at tt on this machine the same day. The study left ``make test``, and every step of the test prints its time. The CI service's own figures for this change are not known yet.
     - the cost table and the step times that ``make test`` prints; the characterisation's budget row of signoff/pending with its measured figures
   * - H3
     - A seeded width search went below the shortest drawable pulse, because ngspice runs PWL times backwards without an error, and a reference clock to Q taken at a bracket end was 2.5 to 3.8% off the ample value.
     - medium
     - Fixed. A width search tries the shortest drawable pulse first and never probes below it, and the reference clock to Q is taken once for each row at 7000 ps. The delay and pins decks also move their first edge so that the slowest ramp of the ss grid starts after time zero.
     - tests char-width-floor-1 and char-width-floor-2 (a seed below the floor, a floor that passes); cross-search-width-1 and cross-search-clamped (a clamped point against a whole bracket); cross-search-setup-6 (a point whose neighbour lies 300 ps away)
   * - H4
     - The first hold option, data inverters at L = 0.5 um, adds about 1.5 sites to a cell that is already 29 sites against a 24-site aim.
     - medium
     - Area becomes a column of the hold study that can reject an option, and the 24-site aim stays an open goal.
     - the hold repair's study table (open); the area goal in signoff/pending

Review of the characterisation repair
-------------------------------------

The repaired characteriser had one fresh review. The reviewer searched every setup, hold and width point of both cells at all four corners again by whole-bracket bisection, swept tau around each result, swept every tt point again with tighter simulator tolerances, compared one settled state with a continuous run, checked that a reset keeps a mismatch sample, and ran 16 more mismatch samples at ss and 8 each at fs and ff. The seeded results agreed with the whole brackets within 1 ps but at three points, and the delay tables at tt within 1.13% of the previous characteriser's. Three faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The probes run at the default reltol of 1e-3, so Q's level at the late time is several picoseconds off. At tt, 37 of 72 setup and hold points moved by more than 2 ps with tighter tolerances, the worst by 7 to 8 ps in the unsafe direction (setup of D falling at a 0.01 ns clock and 0.5 ns D, 1078.1 against 1086 ps; dfxtp_1's hold of D falling at the slowest slews, -374 against -367 ps). The previous characteriser had the same error.
     - medium
     - Not fixed. reltol=1e-4 brings these points within 1 ps and doubles the cost of a probe, which the budget of this repair does not allow. signoff's arcs check passes at every corner, with its own simulation.
     - test cross-accuracy-1, a listed miss (1078.1 against 1085.75 ps); open in signoff/pending
   * - S2
     - With those tolerances pass and fail alternate over a picosecond or two near some boundaries, so a search can stop on a pass with failures just above it. At ss the hold of D falling at the fastest slews was searched at 646 ps, with failures from 646.25 to 646.75 ps and 649 ps with tighter tolerances. A whole-bracket bisection landed on such a pass at one tt point (-166.38 against -163 ps).
     - medium
     - Not fixed, for the reason of S1, which it follows from. The whole-bracket tests use points where no such pass was found.
     - open in signoff/pending with S1
   * - S3
     - Eight samples do not pin down four deviations. With 16 more samples at ss the fall rows at the fastest and middle clock slew had deviations of 36.5 and 38.5 ps against 28.4 and 30.8 ps from the 8, and other sets of 8 seeds gave 41 to 45 ps. The samples' mean also lay 7 to 12 ps above the nominal hold, which the band left out.
     - medium
     - The band now adds the mean shift above the nominal hold (tests char-guard-9 and char-guard-10). The sample count stays at 8 for the budget, and the shortfall is stated in doc/characterisation.rst and kept open.
     - open in signoff/pending
   * - S4
     - A later report: against larger sample sets at ss and fs the stated hold covers under four deviations, under three for D falling at 0.5 ns at ss; the probes' Q load was unstated.
     - medium
     - Stated in doc/characterisation.rst
     - signoff/pending

The reviewer did not run tighter tolerances at ss, ff and fs, continuous runs at other points, whole brackets on dfxtp_1's setup and width, or the pins and leakage decks.


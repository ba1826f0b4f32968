The block
=========

The block is a register bank that places our flops in dense sky130_fd_sc_hd rows beside the kit's own flop, so that the router has to reach every pin of our cells among hd logic. It is the library's routing test. signoff's routed check takes its final database and GDS, and our block bench reads the same run.

Design
------

deflux_bank (block/deflux_bank.v) holds one 32-bit word in deflux_hd__cgdfxtn_1 and one in sky130_fd_sc_hd__dfxtp_1. Every flop is instantiated by name. The two words share one clock, so the gated word takes its falling edge and the kit's word its rising edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Function
   * - clk
     - 1
     - clock, 10 ns in block/constraint.sdc
   * - sel_gated, sel_kit
     - 2 each
     - next value of each word: hold, load din, take the other word, or take it xor a rotation of the own word
   * - din
     - 32
     - data in
   * - dout
     - 32
     - the two words xor-ed
   * - match, parity
     - 1 each
     - the two words are equal, and the parity of dout

Each word is loaded through a four-way mux, so every D pin is driven by hd logic and every Q pin fans out to both muxes and the compare tree. A new cell of the library joins the block as one more word, and the block bench then expects at least 32 of it.

Flow
----

``make block`` runs OpenROAD-flow-scripts on the sky130hd platform with block/config.mk into build/block. It reads our committed LEF and typical Liberty and the GDS that ``make layout`` builds, as a user's block would. deflux_hd__* is in DONT_USE_CELLS, so synthesis never maps an inferred flop onto our cells (design review R7).

- The floor plan is set at 70% of the synthesised area. Port buffers, taps, the clock tree and timing repair then bring the placed design to 87%.
- Cell padding is off in global and detailed placement. With the default padding the placer refuses a floor plan above about 80%.
- CORE_MARGIN is 4 um. The power grid puts a met4 strap on the core edge, and with the default 1 um margin its via stack came within met3 spacing of the pins on the right die edge. That run stopped at 14 met3 spacing violations between pins and VDD, none of them at a cell pin.
- OR_SEED is fixed at 1.

Results
-------

The run of ``make block`` of 2026-12-20 on this machine (8 cores, nothing else running), with the block/ sources of this change:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - utilisation (instance area without fillers over core area)
     - 87.06% (core 6422 um2)
     - block_utilisation, at least 80%
   * - deflux_hd__cgdfxtn_1 and sky130_fd_sc_hd__dfxtp_1 instances
     - 32 and 32
     - block_flop_instances, at least 32
   * - pins without an access point, and pins of our cells without a routed net
     - 0 and 0
     - block_pin_access, 0
   * - violations after the last iteration of the detailed router
     - 0
     - block_router_violations, 0
   * - signoff's routed check
     - uses the cell as now drawn, Magic and KLayout DRC clean, LVS of 5469 devices
     - routed
   * - worst setup and hold slack at tt_025C_1v80
     - +0.11 ns and +0.05 ns
     - none
   * - flow time
     - 210 s wall, 329 CPU-seconds
     - budget 10 minutes on 8 cores

In CI the block is routed after the characterisation, alone on the cores. The CI run of commit 76bf0eb took 165 s of wall time and 276 CPU-seconds for the flow, and signoff's routed check 20 s. An earlier CI run (7b9ebc6) that routed the block beside the characterisation took 324 s and 589 CPU-seconds for the flow, and its characterisation took 5526 CPU-seconds against 5196.

The flow times only the typical corner. The tightest hold is the gated flop's own feedback through the hold mux, 0.67 ns from its CLK_N to its D against a Liberty hold of 0.52 ns and 0.1 ns of clock uncertainty. The tightest setup is the half cycle from a gated flop through the compare tree to the parity output.

The same RTL was also routed at two other floor plans while the settings were chosen. At 76% the placed design reached 95% and routed with no violation in 388 s of wall time on 4 threads. At 66% it reached 81% and routed with none.

The block bench (block/bench.tcl) reads the route log, the router's DRC report, the final report and the final database. It fails when a file or a line it needs is missing, when the log's last violation count differs from the entries of the DRC report, when its own utilisation from the database is more than 0.5 points from the flow's rounded figure, or when the flops of the listed types differ in number from the flow's count of sequential cells. Its pin-access figure adds the router's pins without an access point (#stdCellPinNoAp and #macroNoAp) to the signal pins of our cells whose net carries no routed wire. The ports come from the extracted netlist that signoff hands the bench, so a port that the database lacks fails the run. Tests block-1 to block-31 cover it.

Pin access
----------

The user's rule is that every pin can be reached from at least two met1 tracks. The pins bench (``tclsh layout/pin_access.tcl --router --ports NETLIST views/lef``) counts, for each signal pin of each cell, the horizontal met1 tracks (y = 0.51 to 2.21 um, pitch 0.34 um) that reach it, in two ways, and the row pin_tracks takes the lesser count of the least pin.

- **Geometry.** A via is legal when its mcon lies inside the pin's li1 and its met1 landing, in either orientation of the technology LEF's L1M1 vias, keeps met1 spacing to every other pin's met1, to the met1 obstructions and to the 0.48 um rails. The via centres are those that the detailed router tries in each li1 rect of the pin: every li1 track (x = 0.23 + 0.46 k um) and, for a rect that spans fewer than three li1 tracks, its centre, each paired only with met1 tracks inside that rect. The LEF's rects stand in for the router's maximal rects.
- **The router.** OpenROAD's pin access runs on every cell alone in each of the four orientations (layout/router_access.tcl and router_access.py, one thread). A pin's count is the number of distinct met1 tracks among the access points that the router keeps, least over the orientations. The router stops once it holds enough cheap points, so it can keep fewer tracks than the geometry allows, and a cell whose pins block each other stops it with DRT-0085, which fails the bench.

The bench also requires the LEF's pins to be exactly the ports of the cell's circuit, read from the extracted netlist that signoff hands it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Geometry
     - Router
   * - deflux_hd__cgdfxtn_1
     - CLK_N
     - 2 (1.19, 1.53)
     - 2
   * -
     - D
     - 2 (1.19, 1.53)
     - 2
   * -
     - Q
     - 6
     - 6
   * - sky130_fd_sc_hd__dfxtp_1
     - CLK
     - 2 (1.19, 1.53)
     - 2
   * -
     - D
     - 2 (0.85, 1.19)
     - 2
   * -
     - Q
     - 4
     - 3

The plan gave the kit's D three tracks. Its third track, y = 1.53, is crossed by the cell's own met1 obstruction (0.965 1.460 4.965 1.600), so a via there would short to it, and both counts give 2. Test pins-1 keeps the planned figure and is listed as a miss in tests/misses. Tests pins-22 and pins-34 hold the figures that the two counts give. With vias on the li1 tracks alone, the kit's D would reach no track at all, because neither track 1.15 nor 1.61 holds the 0.17 um mcon inside its 0.28 um pin.

The two counts differ in both directions on small test cells, which is why the lesser is taken. A T-shaped pin (tests/cases/pins_tee.lef) has two tracks by geometry and one at the router, which holds three points on its lower track and looks no further. A pin 5 nm short of its second track (pins_one) has one by geometry and two at the router, which lets li1 extend beyond the pin. The geometric count never checks that the pins of one cell can be reached together (pins_pair, which only the router rejects), nor neighbouring cells' met1, mcon spacing between two vias or the met1 minimum area of a bare landing. The block remains the final word.

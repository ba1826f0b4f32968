deflux_hd__cgdfxtn_1
====================

deflux_hd__cgdfxtn_1 is the clock-gated, negative-edge, pulse-triggered D flop of "Clock Gating Flip-Flop using Embedded XoR Circuitry" (section 2). The paper's figure is lost in our copy, so the netlist is our reading of its text, confirmed by simulation before layout. The schematic (cells/cgdfxtn/deflux_hd__cgdfxtn_1.sch) is the source of every netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK_N
     - input
     - clock, D is captured on the falling edge
   * - D
     - input
     - data
   * - Q
     - output
     - stored value
   * - VPWR, VGND
     - supply
     - 1.8 V and ground
   * - VPB, VNB
     - bulk
     - nwell and pwell, tied to VPWR and VGND in the row

Operation
---------

While CLK_N is low, the precharge pfet holds the compare node CMP high and the delay inverter holds Z low. When CLK_N rises, the evaluate nfet connects CMP to the compare network, which conducts only when D differs from Q (DI with QI, or DB with QIB, in series). CMP then falls and Z rises, which arms the pulse stack. On the falling CLK_N edge CMP is precharged again while Z is still high, so N3 (gate CMP) and N4 (gate Z) conduct together until the long nfet of the delay inverter pulls Z down. During this pulse the write pair pulls one side of the latch low: N1 (gate DI) pulls QI low to store a 1, and N2 (gate DB) pulls QIB low to store a 0. Q is driven from QI by the output inverter.

When D equals Q the compare network is off, CMP stays high, and the clock toggles only the gates of the precharge pfet and the evaluate nfet. The only node that can move is X, under the evaluate nfet, which shares charge with CMP when the clock rises and is topped up again each cycle as it leaks.

While the pulse stack is armed (Z high), a small nfet holds X, and through the evaluate nfet CMP, at ground. This keeps CMP at a rail when D returns to Q during the high phase or when the cell powers up with the clock high.

Devices
-------

The cell has exactly 24 transistors, as in the paper's Table 1. The structure of section 2 takes 20 of them. The other four are spent as follows:

- A keeper pfet on CMP, gated by Z. Without it CMP floats high while CLK_N is high and D equals Q.
- A second data inverter, so D drives one minimum inverter and the compare and write gates are driven from the cell's own DB and DI.
- A hold nfet from X to VGND, gated by Z. Without it CMP is left floating low when D returns to Q while CLK_N is high, drifts to mid-rail and turns the delay inverter on from rail to rail (design review D1). The evaluate nfet isolates it while CLK_N is low, so it never fights the precharge.

An earlier version spent the fourth device on a second pfet in series in the pull-up of the delay inverter, to keep Z from rising early on the rising CLK_N edge (review case C2). The study shows no false write without it, and the hold nfet also arms the cell about 30% sooner.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - W / L (um)
   * - data inverters
     - D to DB, DB to DI
     - n 0.42 / 0.15, p 0.42 / 0.15
   * - precharge and evaluate
     - pfet on CLK_N, nfet on CLK_N
     - p 0.64 / 0.15, n 0.65 / 0.15
   * - CMP keeper
     - pfet gated by Z
     - p 0.42 / 1.0
   * - compare network N5 to N8
     - DI and QI, DB and QIB
     - n 0.42 / 0.15
   * - X hold nfet
     - gated by Z
     - n 0.42 / 0.15
   * - delay inverter I2
     - pfet, long nfet
     - p 0.42 / 0.15, n 0.42 / 3.0
   * - pulse stack N3, N4
     - gates CMP and Z
     - n 1.3 / 0.15, two fingers
   * - write pair N1, N2
     - gates DI and DB
     - n 0.65 / 0.15
   * - latch
     - two cross-coupled inverters
     - n 0.42 / 0.15, p 0.42 / 0.15
   * - output inverter
     - QI to Q
     - n 0.65 / 0.15, p 1.0 / 0.15

Every nfet is nfet_01v8 and every pfet is pfet_01v8_hvt.

Sizing study
------------

The study runs on the schematic netlist with the fet models of the combined library at each process corner. It is run by ``make study`` (study/sizing/sizing.tcl and its four decks), which writes build/study/sizing.txt. The figures below are from one such run on the committed schematic and layout, which took 115 s of wall time and 11.2 CPU-minutes on 8 cores (130 ngspice processes, 90 of them mismatch samples).

The write is a ratioed fight between three series nfets and the latch pfet, and the compare path fights the CMP keeper. Both are hardest at fs, where the hvt pfets are fast and the nfets slow, so every corner of the study at 1.60 V includes fs at 100 C and -40 C.

Capture and pulse margin
~~~~~~~~~~~~~~~~~~~~~~~~

Each run writes a 1 and then a 0 (both data edges) while the delay nfet's length is swept from 0.6 to 3.0 um. The narrowest capturing pulse is the width at the shortest length at which both edges are captured. The width is measured from CMP rising through VDD/2 to Z falling through VDD/2. The margin is the width at the design length over that narrowest width. The clock slew is the 20% to 80% time of a straight ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock slew (ns)
     - Shortest capturing L (um)
     - Narrowest width (ps)
     - Width at L = 3.0 um (ps)
     - Margin
   * - tt_025C_1v80
     - 0.01
     - 1.1
     - 126
     - 394
     - 3.11
   * - tt_025C_1v80
     - 1.5
     - 1.2
     - 188
     - 454
     - 2.41
   * - ss_100C_1v60
     - 0.01
     - 1.2
     - 232
     - 658
     - 2.83
   * - ss_100C_1v60
     - 1.5
     - 1.4
     - 339
     - 707
     - 2.08
   * - ss_n40C_1v60
     - 0.01
     - 1.3
     - 219
     - 550
     - 2.51
   * - ss_n40C_1v60
     - 1.5
     - 1.5
     - 302
     - 575
     - 1.90
   * - fs_100C_1v60
     - 0.01
     - 1.4
     - 239
     - 567
     - 2.37
   * - fs_100C_1v60
     - 1.5
     - 1.6
     - 368
     - 658
     - 1.79
   * - fs_n40C_1v60
     - 0.01
     - 1.5
     - 197
     - 427
     - 2.17
   * - fs_n40C_1v60
     - 1.5
     - 1.8
     - 331
     - 515
     - 1.56

A slow clock edge raises CMP slowly, so N3 is only partly on while Z already falls, and the narrowest capturing pulse grows by up to 70%. With a 2.5 um delay nfet (and the stacked pfet of the earlier version) the margin at fs_n40C_1v60 and 1.5 ns was 1.31, below the specification's 1.5, so the length was set to 3.0 um. The worst case is now 1.56, at fs_n40C_1v60 with the slowest clock. These are nominal figures on the schematic. The pulse bench will judge the extracted layout under mismatch.

A closed-form estimate checks the width at tt_025C_1v80 with the fast clock. Z is discharged from VDD to VDD/2 by the delay nfet alone, whose mean current over that swing is 18.3 uA (the last table of ``make study``, a DC sweep of the single device). Z carries the gates of N4 (1.3 by 0.15 um), of the keeper (0.42 by 1.0 um) and of the hold nfet (0.42 by 0.15 um), 5.6 fF at the 8.3 fF/um2 of the 4.15 nm gate oxide, plus about 1.3 fF of gate overlap (taken as 0.3 fF per um of width on each side) and 0.3 fF of drain junction, 7.2 fF in all. The estimate 7.2 fF times 0.9 V over 18.3 uA gives 354 ps against 394 ps simulated. The estimate leaves out the time CMP takes from VDD/2 to full swing, during which the pfet of the delay inverter still fights the nfet, so it is expected to fall short, and the two agree well enough to rule out a factor of 2 or an edge taken from the wrong crossing.

The write stack was widened during the study. With N3 and N4 at 0.65 um the shortest capturing length at fs_n40C_1v60 was 2.2 um (a 265 ps pulse). At 1.3 um in two fingers it is 1.5 um (197 ps), which keeps the delay nfet short enough to fit the cell.

Keeper
~~~~~~

The keeper was swept at fs, where it is strongest against the compare path, and at ss_100C_1v60. The arming time runs from CLK_N rising through VDD/2 to Z rising through VDD/2 with D different from Q.

.. list-table::
   :header-rows: 1

   * - Corner
     - Keeper L 0.75 um (ps)
     - 1.0 um (ps)
     - 2.0 um (ps)
   * - fs_100C_1v60
     - 682
     - 646
     - 658
   * - fs_n40C_1v60
     - 587
     - 563
     - 575
   * - ss_100C_1v60
     - 923
     - 874
     - 917

A shorter keeper fights the compare path harder and a longer one loads Z, so 1.0 um is the fastest of the three. In every case CMP reaches 0 V. A keeper of 0.5 um could not be simulated at ss, because the kit's hvt pfet model at W = 0.42 um and L = 0.5 um fails BSIM4's parameter check there.

With the clock stopped high for 100 us and D equal to Q, the keeper holds CMP within 0.01 V of VDD at fs_100C_1v60, ss_100C_1v60 and tt_025C_1v80, and Q stays at 0.

Rising clock edge
~~~~~~~~~~~~~~~~~

With D different from Q, CLK_N rises with slews of 0.01, 0.5 and 1.5 ns. QI must not move before the falling edge. At nominal it stays within 0.01 V of VDD at ff_n40C_1v95, sf_100C_1v60, sf_n40C_1v60, fs_100C_1v60 and tt_025C_1v80, and Q stays below 1 mV. The same runs with device mismatch, 30 samples at each of ff_n40C_1v95, sf_100C_1v60 and sf_n40C_1v60 (seeds 1 to 30, one ngspice process each), give a lowest QI of 1.943 V, 1.593 V and 1.591 V and a highest Q of 1 mV. These runs use the schematic netlist. The same check on the extracted layout is still open.

Clock parked high
~~~~~~~~~~~~~~~~~

The cell starts with CLK_N high, D equal to Q and CMP at VDD/3, the state that arming and then D returning to Q leaves behind. The hold nfet pulls CMP to 0 V at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and fs_100C_1v60, on the schematic and on the extracted layout, and the supply current from 10 us to 20 us is 0.02 to 0.36 nA. The earlier version left CMP at 0.53 to 0.66 V and drew 45 to 182 nA in the same run.

Extracted layout
~~~~~~~~~~~~~~~~

The same capture runs at the design length on the netlist that ``signoff extract`` writes (RC parasitics) capture both data edges at all five corners and both clock slews. The pulse is about 1.5 times wider than on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Width, 0.01 ns clock (ps)
     - Width, 1.5 ns clock (ps)
   * - tt_025C_1v80
     - 622
     - 665
   * - ss_100C_1v60
     - 1037
     - 1048
   * - ss_n40C_1v60
     - 864
     - 855
   * - fs_100C_1v60
     - 898
     - 967
   * - fs_n40C_1v60
     - 684
     - 741

Note that the xschem netlist used for LVS carries no source and drain areas, so the schematic runs leave out every junction capacitance. The extraction adds those and 21 fF of wiring, 2.3 fF of it on Z and 3.7 fF on CMP. The narrowest capturing pulse on the extracted layout is not measured yet. It needs the pulse bench with its sink on Z, and the delay nfet may be shortened once that bench has run, because the hold time follows the pulse.

Known costs
-----------

- Arming takes 0.56 to 0.65 ns at fs and 0.87 ns at ss_100C_1v60 on the schematic, because CMP discharges through three series nfets into the large gate of the delay nfet. D must differ from Q this long before the falling edge, and the clock high phase must be at least as long. Before the hold nfet was added the setup time on the extracted layout was 1.2 ns at tt_025C_1v80 and over 1.5 ns at ss_100C_1v60. The present layout has not been measured for setup yet.
- The hold time of a pulse flop follows its pulse, which is 0.6 to 1.05 ns on the extracted layout. Blocks need hold buffers on short paths into these flops.

Layout
------

The layout is generated by cells/cgdfxtn/deflux_hd__cgdfxtn_1.tcl on the shared procedures of layout/hd_template.tcl, run by ``make layout``. Devices are placed in chains with shared diffusion, nfets in the lower row and pfets in the upper, and wired by explicit coordinates.

.. list-table::
   :header-rows: 1

   * - Figure
     - deflux_hd__cgdfxtn_1
     - sky130_fd_sc_hd__dfxtp_1
   * - Width
     - 29 sites (13.34 um)
     - 16 sites (7.36 um)
   * - Area
     - 36.28 um2
     - 20.02 um2

The width is set by the n row. It holds 16 nfets in 18 gate fingers, one of them the 3.0 um delay gate, while the p row holds only eight pfets. The cell is therefore wider than the 16 sites of dfxtp_1. The hold nfet added one site, because the gate contact of N7 must keep 0.235 um from the precharge pfet's diffusion once the evaluate nfet heads the compare chain. The source of the output pfet has three contacts to the VPWR rail, which brings the li1 resistance from the rail to that source from 878 ohm to 268 ohm (design review D2).

Internal wiring is on li1 and poly, except met1 lines that carry CMP, DI, QI, DB and QIB across the n-to-p joins, which li1 cannot cross. They are obstructions in the LEF and cover five of the six horizontal met1 tracks over much of the cell, about 40 um of met1 in all, against two obstructions of about 4 um each in dfxtp_1 (y 1.53 and 1.87). This is the main weakness of the present layout for routing in a dense block. Two attempts at a floor plan that keeps these nets on li1 and poly placed every device in 26 sites but did not close the wiring, so it remains the first thing to improve.

.. list-table::
   :header-rows: 1

   * - Net
     - met1 track (y, um)
     - x extent (um)
   * - CMP
     - 0.51
     - 1.535 to 5.245
   * - DI
     - 0.85, in two parts joined on li1, each rising to 1.19 at one end
     - 1.105 to 5.945 and 6.455 to 8.615
   * - QI
     - 1.53, then down to 0.51 at x 6.2
     - 3.265 to 6.27 and 6.13 to 12.125
   * - DB
     - 1.87
     - 0.555 to 10.815
   * - QIB
     - 2.21
     - 2.875 to 11.285

The pins are li1 shapes labelled in the top cell. The met1 tracks that each pin reaches were read from the LEF with a script outside the repository, taking a landing at least 0.14 um from other met1. The project's own pin-access check comes with the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Horizontal met1 tracks reached (y, um)
     - li1 track (x, um)
   * - D
     - 1.19, 1.53
     - 0.23
   * - CLK_N
     - 1.19, 1.53
     - 2.07
   * - Q
     - all six
     - 13.11

CMP, Z, QI, QIB, DB, DI, WS, P and X are labelled on their li1 in the top cell, so benches can probe them on the extracted netlist.

Sign-off
--------

``make test`` builds the cell from source and runs ``signoff run signoff/deflux_hd.toml`` whole. The checks lock, drc, abutment, lvs (24 devices and 7 ports), pex, lef, original, logic (all four corners) and rebuilt pass. liberty, arcs, routed and every specification row are open in signoff/pending, together with the cells and faults not built yet.

The first whole sign-off run, inside ``make test`` at commit 5e0485b on this machine (8 cores), took 9.3 s of wall time and 40 CPU-seconds. At commit ffc2bfe the whole of ``.ci/run`` on a clean clone, with the system packages already installed, took 128 s of wall time and 11.8 CPU-minutes, of which the sign-off run took 9.1 s and 38 CPU-seconds and the sizing study most of the rest. Both are far inside the specification's 60 minutes and the plan's 110 CPU-minutes. The spec rows run no bench yet, so these figures will grow with the benches and the characteriser.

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

Devices
-------

The cell has exactly 24 transistors, as in the paper's Table 1. The structure of section 2 takes 20 of them. The other four are spent as follows:

- A keeper pfet on CMP, gated by Z. Without it CMP floats high while CLK_N is high and D equals Q.
- A second data inverter, so D drives one minimum inverter and the compare and write gates are driven from the cell's own DB and DI.
- A second pfet in series in the pull-up of the delay inverter. It lowers the switching point of the inverter, so Z rises only once CMP is well below the threshold of N3. This keeps the overlap of CMP and Z short on the rising CLK_N edge (review case C2) and widens the falling-edge pulse.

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
   * - delay inverter I2
     - two pfets in series, long nfet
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

The study runs on the schematic netlist with the fet models of the combined library at each process corner. It is run by ``make study`` (study/sizing/sizing.tcl and its four decks), which writes build/study/sizing.txt. The figures below are from one such run on the committed schematic, which took 81 s of wall time and 8.1 CPU-minutes on 8 cores (109 ngspice processes, 90 of them mismatch samples).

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
     - 121
     - 384
     - 3.16
   * - tt_025C_1v80
     - 1.5
     - 1.3
     - 187
     - 434
     - 2.32
   * - ss_100C_1v60
     - 0.01
     - 1.3
     - 242
     - 639
     - 2.65
   * - ss_100C_1v60
     - 1.5
     - 1.4
     - 320
     - 677
     - 2.11
   * - ss_n40C_1v60
     - 0.01
     - 1.4
     - 226
     - 529
     - 2.34
   * - ss_n40C_1v60
     - 1.5
     - 1.5
     - 285
     - 548
     - 1.92
   * - fs_100C_1v60
     - 0.01
     - 1.3
     - 217
     - 560
     - 2.58
   * - fs_100C_1v60
     - 1.5
     - 1.6
     - 354
     - 634
     - 1.79
   * - fs_n40C_1v60
     - 0.01
     - 1.5
     - 191
     - 415
     - 2.17
   * - fs_n40C_1v60
     - 1.5
     - 1.8
     - 315
     - 495
     - 1.57

A slow clock edge raises CMP slowly, so N3 is only partly on while Z already falls, and the narrowest capturing pulse grows by up to 65%. With a 2.5 um delay nfet the margin at fs_n40C_1v60 and 1.5 ns was 1.31, below the specification's 1.5, so the length was set to 3.0 um. The worst case is now 1.57, at fs_n40C_1v60 with the slowest clock. These are nominal figures on the schematic. The pulse bench will judge the extracted layout under mismatch.

A closed-form estimate checks the width at tt_025C_1v80 with the fast clock. Z is discharged from VDD to VDD/2 by the delay nfet alone, whose mean current over that swing is 18.3 uA (the last table of ``make study``, a DC sweep of the single device). Z carries the gates of N4 (1.3 by 0.15 um) and of the keeper (0.42 by 1.0 um), 5.1 fF at the 8.3 fF/um2 of the 4.15 nm gate oxide, plus about 1 fF of gate overlap (taken as 0.3 fF per um of width on each side) and 0.3 fF of drain junction, 6.4 fF in all. The estimate 6.4 fF times 0.9 V over 18.3 uA gives 315 ps against 384 ps simulated. The estimate leaves out the time CMP takes from VDD/2 to full swing, during which the stacked pfets still fight the nfet, so it is expected to fall short, and the two agree well enough to rule out a factor of 2 or an edge taken from the wrong crossing.

The write stack was widened during the study. With N3 and N4 at 0.65 um the shortest capturing length at fs_n40C_1v60 was 2.2 um (a 265 ps pulse). At 1.3 um in two fingers it is 1.5 um (191 ps), which keeps the delay nfet short enough to fit the cell.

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
     - 936
     - 890
     - 932
   * - fs_n40C_1v60
     - 817
     - 792
     - 848
   * - ss_100C_1v60
     - 1350
     - 1294
     - 1418

A shorter keeper fights the compare path harder and a longer one loads Z, so 1.0 um is the fastest of the three. In every case CMP reaches 0 V. A keeper of 0.5 um could not be simulated at ss, because the kit's hvt pfet model at W = 0.42 um and L = 0.5 um fails BSIM4's parameter check there.

With the clock stopped high for 100 us and D equal to Q, the keeper holds CMP within 0.01 V of VDD at fs_100C_1v60, ss_100C_1v60 and tt_025C_1v80, and Q stays at 0.

Rising clock edge
~~~~~~~~~~~~~~~~~

With D different from Q, CLK_N rises with slews of 0.01, 0.5 and 1.5 ns. QI must not move before the falling edge. At nominal it stays within 0.01 V of VDD at ff_n40C_1v95, sf_100C_1v60, sf_n40C_1v60, fs_100C_1v60 and tt_025C_1v80, and Q stays below 1 mV. The same runs with device mismatch, 30 samples at each of ff_n40C_1v95, sf_100C_1v60 and sf_n40C_1v60 (seeds 1 to 30, one ngspice process each), give a lowest QI of 1.942 V, 1.592 V and 1.591 V and a highest Q of 1 mV. These runs use the schematic netlist. The same check on the extracted layout is still open.

Extracted layout
~~~~~~~~~~~~~~~~

The same capture runs at the design length on the netlist that ``signoff extract`` writes (RC parasitics) capture both data edges at all five corners and both clock slews. The pulse is about 1.5 times wider than on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Width, 0.01 ns clock (ps)
     - Width, 1.5 ns clock (ps)
   * - tt_025C_1v80
     - 593
     - 632
   * - ss_100C_1v60
     - 963
     - 997
   * - ss_n40C_1v60
     - 786
     - 802
   * - fs_100C_1v60
     - 871
     - 927
   * - fs_n40C_1v60
     - 651
     - 708

Note that the xschem netlist used for LVS carries no source and drain areas, so the schematic runs leave out every junction capacitance. The extraction adds those and about 20 fF of wiring, 2.0 fF of it on Z and 2.7 fF on CMP. The narrowest capturing pulse on the extracted layout is not measured yet. It needs the pulse bench with its sink on Z, and the delay nfet may be shortened once that bench has run, because the hold time follows the pulse.

Known costs
-----------

- Arming takes 0.8 ns at fs and 1.3 ns at ss_100C_1v60 on the schematic, because CMP discharges through three series nfets into the large gate of the delay nfet and Z rises through two series hvt pfets. D must differ from Q this long before the falling edge, and the clock high phase must be at least as long. On the extracted layout the setup time is 1.2 ns at tt_025C_1v80 and over 1.5 ns at ss_100C_1v60 (design review D1 and the setup row of signoff/pending).
- With the clock parked high, D equal to Q and CMP left low, CMP drifts to mid-rail and the delay inverter draws 45 to 182 nA (the clock parked high table of ``make study``), against under 0.4 nA in the normal state. A weak nfet from X to VGND gated by Z fixes it on the schematic and also arms about 30% sooner. It takes the place of the stacked pfet, and it needs a layout change that is still open (design review D1).
- The hold time of a pulse flop follows its pulse, which is 0.6 to 1.0 ns on the extracted layout. Blocks need hold buffers on short paths into these flops.

Layout
------

The layout is generated by cells/cgdfxtn/deflux_hd__cgdfxtn_1.tcl on the shared procedures of layout/hd_template.tcl, run by ``make layout``. Devices are placed in chains with shared diffusion, nfets in the lower row and pfets in the upper, and wired by explicit coordinates.

.. list-table::
   :header-rows: 1

   * - Figure
     - deflux_hd__cgdfxtn_1
     - sky130_fd_sc_hd__dfxtp_1
   * - Width
     - 28 sites (12.88 um)
     - 16 sites (7.36 um)
   * - Area
     - 35.03 um2
     - 20.02 um2

The width is set by the n row. It holds 15 nfets in 17 gate fingers, one of them the 3.0 um delay gate, while the p row holds only nine pfets. The cell is therefore wider than the 16 sites of dfxtp_1.

Internal wiring is on li1 and poly, except four met1 lines that carry QI, DI, DB and QIB across the n-to-p joins of CMP and Z, which li1 cannot cross. They are obstructions in the LEF and block four of the six horizontal met1 tracks over most of the cell, about 33 um of met1 in all, against two obstructions of about 4 um each in dfxtp_1 (y 1.53 and 1.87). This is the main weakness of the present layout for routing in a dense block, and it is the first thing to improve.

.. list-table::
   :header-rows: 1

   * - Net
     - met1 track (y, um)
     - x extent (um)
   * - QI
     - 0.51
     - 2.66 to 11.77
   * - DI
     - 0.85, with a jog to 1.335
     - 3.015 to 8.18
   * - DB
     - 1.87
     - 0.555 to 10.455
   * - QIB
     - 2.21
     - 2.165 to 10.925

The pins are li1 shapes labelled in the top cell. The met1 tracks that each pin reaches were read from the LEF with a script outside the repository. The project's own pin-access check comes with the block.

.. list-table::
   :header-rows: 1

   * - Pin
     - Horizontal met1 tracks reached (y, um)
     - li1 track (x, um)
   * - D
     - 1.19, 1.53
     - 0.23
   * - CLK_N
     - 1.19, 1.53 (the landing must be horizontal, because the DI met1 lies 0.155 um below it)
     - 3.91
   * - Q
     - all six
     - 12.65

CMP, Z, QI, QIB, DB, DI, WS, P and X are labelled on their li1 in the top cell, so benches can probe them on the extracted netlist.

Sign-off
--------

``make test`` builds the cell from source and runs ``signoff run signoff/deflux_hd.toml`` whole. The checks lock, drc, abutment, lvs (24 devices and 7 ports), pex, lef, original, logic (all four corners) and rebuilt pass. liberty, arcs, routed and every specification row are open in signoff/pending, together with the cells and faults not built yet.

The first whole sign-off run, inside ``make test`` at commit 5e0485b on this machine (8 cores), took 9.3 s of wall time and 40 CPU-seconds. The whole of ``.ci/run`` on a clean clone of that commit, with the system packages already installed, took 21 s of wall time and 49 CPU-seconds. Both are far inside the specification's 60 minutes. The spec rows run no bench yet, so these figures will grow with the benches and the characteriser.

# deflux_hd

deflux_hd is a library of low-power flip-flops for the SkyWater SKY130 process that drop into sky130_fd_sc_hd rows. A block keeps its hd cells and swaps some of its registers for ours. Every cell follows the hd template: 2.72 um tall, a whole number of 0.46 um unithd sites wide, 0.48 um met1 rails, pins on li1, pfet_01v8_hvt pull-ups and no taps inside. Rows are tapped with the kit's sky130_fd_sc_hd__tapvpwrvgnd_1.

The cells save clock power in blocks whose registers mostly hold their value. The clock-gated pulse flops follow "Clock Gating Flip-Flop using Embedded XoR Circuitry" (section 2): an embedded D-xor-Q compare network lets the clock through only when D differs from Q. The single-phase flops follow "Design of Power Gated True Single-Phase-Clocked Flip-Flop".

## Cells

| Cell | Function | Clock | State |
|---|---|---|---|
| deflux_hd__cgdfxtn_1 | clock-gated pulse-triggered D flop | falling CLK_N | 29 sites, DRC and LVS clean, Liberty at four corners, routed in the block; benches open |

The other cells of the specification are listed in signoff/pending until they are built.

## Using the library in a block

Add the committed views to the flow beside the kit's own:

| View | File |
|---|---|
| LEF | views/lef/CELL.lef |
| Liberty | views/lib/deflux_hd__CORNER.lib for tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 and fs_100C_1v60 |
| Verilog, with specify delays from the typical Liberty | views/verilog/deflux_hd.v |
| GDS | build/gds/CELL.gds, made by `make` |

In OpenROAD-flow-scripts these go into ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS. The first three corners carry the names of the hd Liberty files, so each of our libraries is read beside the kit's of the same corner. The kit ships no fs library. Instantiate our flops by name and put deflux_hd__* into DONT_USE_CELLS, because Yosys would otherwise map inferred flops onto them.

The pulse flops hold D for about as long as their pulse lasts, about 0.42 ns at tt_025C_1v80 for deflux_hd__cgdfxtn_1, which is longer than the clock to Q of sky130_fd_sc_hd__dfxtp_1. Paths from a dfxtp_1 straight into one of our D pins need hold buffers when both flops take the same clock edge. In the project's block, where the gated flops take the falling edge of the dfxtp_1 clock, the tightest hold is a gated flop's own feedback through one mux, met by 0.05 ns at tt_025C_1v80.

Every signal pin of our cells reaches at least two horizontal met1 tracks with a legal via, both by layout rules and at OpenROAD's own pin access, as `tclsh layout/pin_access.tcl --router views/lef` counts them, and the block in block/ routes at 87% utilisation with no pin-access or router violation (doc/block.rst).

## Building and testing

| Command | What it does |
|---|---|
| `make` | netlists the xschem schematics, runs the Magic layout scripts (GDS and LEF), extracts every cell with `signoff extract`, characterises it at the four corners (build/lib), writes the Verilog, characterises sky130_fd_sc_hd__dfxtp_1 for the reference check (build/kit) and routes the block (build/block). Use `make -j` |
| `make test` | builds everything (the block after the characterisation), prints the CPU time of each characterised cell and corner (`char/cost.tcl`) and of each step, and runs the unit tests (`tests/run.tcl`), `signoff run signoff/deflux_hd.toml` and `signoff run signoff/kit_reference.toml` |
| `make block` | places and routes the register bank of block/ with OpenROAD-flow-scripts into build/block (part of `make`) |
| `make study` | the sizing study of deflux_hd__cgdfxtn_1 and its comparison with sky130_fd_sc_hd__dfxtp_1 (doc/cgdfxtn_1.rst), run on demand and never by `make test`; signoff's compare bench runs the comparison once in every sign-off |
| `make views` | copies the built LEF, Liberty and Verilog into views/ after a change |

The build needs xschem, Magic, Netgen, ngspice, KLayout, OpenROAD and Yosys, OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow) and the sky130A PDK under PDK_ROOT (default /opt/pdk). It also needs `signoff`, the sign-off command installed on the project's machines. It judges DRC, abutment, LVS, extraction, LEF, originality, the logic and Liberty checks and the specification's rows, and the library is signed off only when the last line of `signoff run` is SIGNOFF PASS. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. `.ci/run` installs the system packages, runs `make test` with an empty HOME and prints the open items and the run's time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/FAMILY/ | xschem schematic and symbol, and the Magic Tcl layout script of each cell |
| layout/ | shared Magic procedures for the hd template, and the pin-access check |
| block/ | RTL, constraints, flow configuration and bench of the routed block (doc/block.rst) |
| views/ | committed LEF, Liberty and Verilog, equal to rebuilt ones |
| char/ | the characteriser, its deck templates, the Verilog writer and the cost table (doc/characterisation.rst) |
| common/ | helpers that several folders source: the ngspice runner and output parser, the fet-model subset and netlist readers, the Liberty reader |
| signoff/ | the sign-off configurations (the library, and dfxtp_1 against the kit), the locked limits and the pending list |
| study/ | simulation studies that size the circuits |
| doc/ | design notes and the design review |
| tests/ | unit tests of our scripts, with their inputs in tests/cases/ |

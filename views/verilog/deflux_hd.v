// Functional models of the deflux_hd flip-flops, written by char/verilog.tcl from deflux_hd__tt_025C_1v80.lib.
`timescale 1ns / 1ps

`celldefine
module deflux_hd__cgdfxtn_1 (
    input  CLK_N,
    input  D,
    output reg Q
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);

    always @(negedge CLK_N)
        Q <= D;

    specify
        (negedge CLK_N => (Q +: D)) = (0.426, 0.537);
        $setuphold(negedge CLK_N, posedge D, 0.940, 0.594);
        $setuphold(negedge CLK_N, negedge D, 1.076, 0.528);
        $width(posedge CLK_N, 0.834);
        $width(negedge CLK_N, 0.834);
    endspecify

endmodule
`endcelldefine

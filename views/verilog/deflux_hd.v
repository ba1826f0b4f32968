// Functional models of the deflux_hd flip-flops.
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

endmodule
`endcelldefine

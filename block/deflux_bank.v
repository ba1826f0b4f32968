// Register bank that holds one 32-bit word in each flop type of the library beside sky130_fd_sc_hd__dfxtp_1.
module deflux_bank (
    input         clk,
    input  [1:0]  sel_gated,      // word in deflux_hd__cgdfxtn_1
    input  [1:0]  sel_kit,        // word in sky130_fd_sc_hd__dfxtp_1
    input  [31:0] din,
    output [31:0] dout,
    output        match,
    output        parity
);

    wire [31:0] gated_q, gated_d;
    wire [31:0] kit_q, kit_d;

    // NEXT VALUES
    // 0 holds, 1 loads din, 2 takes the other word, 3 takes it xor a rotation of the own word
    assign gated_d = sel_gated == 2'd0 ? gated_q :
                     sel_gated == 2'd1 ? din :
                     sel_gated == 2'd2 ? kit_q :
                                         kit_q ^ {gated_q[30:0], gated_q[31]};
    assign kit_d   = sel_kit == 2'd0 ? kit_q :
                     sel_kit == 2'd1 ? din :
                     sel_kit == 2'd2 ? gated_q :
                                       gated_q ^ {kit_q[0], kit_q[31:1]};

    // REGISTERS
    // The gated flops take the falling edge of the same clock.
    genvar i;
    generate
        for (i = 0; i < 32; i = i + 1) begin : bit_slice
            deflux_hd__cgdfxtn_1 gated_reg (.CLK_N(clk), .D(gated_d[i]), .Q(gated_q[i]));
            sky130_fd_sc_hd__dfxtp_1 kit_reg (.CLK(clk), .D(kit_d[i]), .Q(kit_q[i]));
        end
    endgenerate

    // COMPARE
    assign dout   = gated_q ^ kit_q;
    assign match  = ~|dout;
    assign parity = ^dout;

endmodule

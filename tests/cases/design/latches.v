// Small latch-and-clock-gate design for S4.3 (tests/s43_gating.tcl, run
// by tests/s43.test).
// Four level latches, each D straight from an input port: l0 and l1
// transparent while clk is high, l2 and l3 while it is low (yosys 0.69
// makes $_DLATCH_P_ and $_DLATCH_N_ of them, which dfflibmap maps onto
// latch cells).  A bank of four flops that load on the rising edge of
// clk only while en is high, each D from an input port: yosys's
// `clockgate -liberty` puts one clock gate in front of the bank and
// takes the enable off the flops.  Gates sit after the latches and the
// flops.  The test reads the latches and the bank from the always
// blocks below.
module latches (
    input  clk,
    input  d0, d1, d2, d3,
    input  en,
    input  d4, d5, d6, d7,
    output y0, y1, y2
);
    reg l0, l1, l2, l3;
    reg r0, r1, r2, r3;
    always @* if (clk) l0 = d0;
    always @* if (clk) l1 = d1;
    always @* if (!clk) l2 = d2;
    always @* if (!clk) l3 = d3;
    always @(posedge clk) if (en) begin
        r0 <= d4;
        r1 <= d5;
        r2 <= d6;
        r3 <= d7;
    end
    assign y0 = l0 & l2;
    assign y1 = l1 | l3;
    assign y2 = (r0 ^ r1) & (r2 | r3);
endmodule

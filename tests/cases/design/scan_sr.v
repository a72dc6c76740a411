// Small scan and set/reset flop design for S4.3 (tests/s43_scan.tcl,
// run by tests/s43.test).
// s0 and s1: the scan flops, instantiated by name (yosys's dfflibmap
// maps no scan flop: every input pin of a cell it picks must be clock,
// data, clear or preset).  s0 takes D on the rising edge of clk, s1 on
// its falling edge; each takes SI instead while SE is high.
// q2: a flop with an asynchronous active-low set (sn) and reset (rn),
// set first when both are low, as the kit's DFFASRHQNx1 holds (QN low,
// Q high, with SETN and RESETN both low).  q3: a flop with an
// asynchronous active-low reset (rn) alone.  Each D straight from an
// input port; each output straight from a flop.  The test reads the
// instances, the always blocks and the assigns below.
module scan_sr (
    input  clk,
    input  se,
    input  d0, si0, d1, si1,
    input  d2, rn, sn,
    input  d3,
    output y0, y1, y2, y3
);
    wire qn0, qn1;
    SDFHx1_ASAP7_75t_R s0 (.CLK(clk), .D(d0), .SE(se), .SI(si0), .QN(qn0));
    SDFLx1_ASAP7_75t_R s1 (.CLK(clk), .D(d1), .SE(se), .SI(si1), .QN(qn1));
    reg q2, q3;
    always @(posedge clk or negedge rn or negedge sn)
        if (!sn) q2 <= 1'b1;
        else if (!rn) q2 <= 1'b0;
        else q2 <= d2;
    always @(posedge clk or negedge rn)
        if (!rn) q3 <= 1'b0;
        else q3 <= d3;
    assign y0 = ~qn0;
    assign y1 = ~qn1;
    assign y2 = q2;
    assign y3 = q3;
endmodule

// Small flop-and-gate design for S4.3 and (later) S4.5.
// Each flop's D comes straight from an input port, so that its state
// probability is the port's duty; gates sit after the flops.  Four
// flops take D on the rising edge of clk (q0-q3), two on its falling
// edge (q4, q5).  tests/s43.test reads the edge of each flop from the
// always blocks below.
module flops (
    input  clk,
    input  d0, d1, d2, d3, d4, d5,
    output y0, y1, y2, y3
);
    reg q0, q1, q2, q3, q4, q5;
    always @(posedge clk) begin
        q0 <= d0;
        q1 <= d1;
        q2 <= d2;
        q3 <= d3;
    end
    always @(negedge clk) begin
        q4 <= d4;
        q5 <= d5;
    end
    assign y0 = q0 & q1;
    assign y1 = q2 | q3;
    assign y2 = ~(q0 ^ q3);
    assign y3 = ~(q4 & q5) | q2;
endmodule

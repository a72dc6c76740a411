// Small flop-and-gate design for S4.3 and (later) S4.5.
// Each flop's D comes straight from an input port, so that its state
// probability is the port's duty; gates sit after the flops.
module flops (
    input  clk,
    input  d0, d1, d2, d3,
    output y0, y1, y2
);
    reg q0, q1, q2, q3;
    always @(posedge clk) begin
        q0 <= d0;
        q1 <= d1;
        q2 <= d2;
        q3 <= d3;
    end
    assign y0 = q0 & q1;
    assign y1 = q2 | q3;
    assign y2 = ~(q0 ^ q3);
endmodule

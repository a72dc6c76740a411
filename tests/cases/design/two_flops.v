// two_flops.v -- two rising-edge flops and a gate, for tests/corners.test:
// Yosys maps it with the R Liberty that write_lib wrote at ss and at ff;
// each flop must land on a cell of that Liberty clocked on the rising edge.
module two_flops (input clk, input a, input b, output q0, output q1);
    reg r0, r1;
    always @(posedge clk) begin
        r0 <= a & b;
        r1 <= r0;
    end
    assign q0 = r0;
    assign q1 = r1;
endmodule

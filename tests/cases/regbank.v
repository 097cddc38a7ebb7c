// A small register bank for the Yosys mapping check (omen_strike/liberty/check.py):
// four 4-bit registers in a chain, plain rising-edge D flip-flops only
// (no reset, no enable), so dfflibmap alone maps it: 16 flip-flops.
module regbank (
    input  wire       clk,
    input  wire [3:0] d,
    output wire [3:0] q
);
    reg [3:0] r0, r1, r2, r3;
    always @(posedge clk) begin
        r0 <= d;
        r1 <= r0;
        r2 <= r1;
        r3 <= r2;
    end
    assign q = r3;
endmodule

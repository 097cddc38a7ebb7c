// A bank of four registers sharing a clock and an enable, and one register without an
// enable, for the Yosys mapping check of the written Liberty with its clock gate
// (tests/test_yosys_map.py). Written for the tests.
//   q[3:0]   rising clock edge, data enable en  -> one clock gate (sky130_fd_sc_hd__dlclkp_1)
//                                                  and four sky130_fd_sc_hd__dfxtp_1 on its GCLK
//                                                  (with Yosys clockgate), or four
//                                                  sky130_fd_sc_hd__edfxtp_1 (without it)
//   q_plain  rising clock edge                  -> sky130_fd_sc_hd__dfxtp_1
module gated_regs (
    input  wire       clk,
    input  wire       en,
    input  wire [3:0] d,
    input  wire       d_plain,
    output reg  [3:0] q,
    output reg        q_plain
);
    always @(posedge clk)
        if (en)
            q <= d;

    always @(posedge clk)
        q_plain <= d_plain;
endmodule

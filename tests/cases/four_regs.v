// The registers of five_regs.v without the falling-edge set/reset one (q_sr): the design
// that the written Liberty of a run must map when sky130_fd_sc_hd__dfbbn_1 is left out of it
// (tests/test_flops_e2e.py). Written for the tests; same kinds and names as five_regs.v.
//   q_plain  rising clock edge                                -> sky130_fd_sc_hd__dfxtp_1
//   q_rst    rising clock edge, asynchronous reset active low -> sky130_fd_sc_hd__dfrtp_4
//   q_scan   rising clock edge, D or SCD selected by SCE      -> (a scan flip-flop)
//   q_en     rising clock edge, data enable                   -> sky130_fd_sc_hd__edfxtp_1
module four_regs (
    input  wire clk,
    input  wire rst_n,
    input  wire sce,
    input  wire de,
    input  wire d_plain,
    input  wire d_rst,
    input  wire d_scan,
    input  wire scd,
    input  wire d_en,
    output reg  q_plain,
    output reg  q_rst,
    output reg  q_scan,
    output reg  q_en
);
    always @(posedge clk)
        q_plain <= d_plain;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            q_rst <= 1'b0;
        else
            q_rst <= d_rst;

    always @(posedge clk)
        q_scan <= sce ? scd : d_scan;

    always @(posedge clk)
        if (de)
            q_en <= d_en;
endmodule

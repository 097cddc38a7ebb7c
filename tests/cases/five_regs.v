// Five one-bit registers for the Yosys mapping check of the written five-cell Liberty
// (omen_strike/liberty/check.py check_yosys, tests/test_yosys_map.py), one per kind of
// flip-flop the library holds:
//   q_plain  rising clock edge                                -> sky130_fd_sc_hd__dfxtp_1
//   q_rst    rising clock edge, asynchronous reset active low -> sky130_fd_sc_hd__dfrtp_4
//   q_sr     falling clock edge, asynchronous set and reset,
//            both active low                                  -> sky130_fd_sc_hd__dfbbn_1
//   q_scan   rising clock edge, D or SCD selected by SCE      -> (a scan flip-flop)
//   q_en     rising clock edge, data enable                   -> sky130_fd_sc_hd__edfxtp_1
//
// q_sr is an instance of Yosys's own gate-level flip-flop $_DFFSR_NNN_ (falling clock,
// set and reset active low; reset wins when both are low) rather than an always block:
// Yosys 0.69 prints "Warning: Complex async reset" for any process with an asynchronous
// set and an asynchronous reset, and the mapping check fails on any warning.
// tests/test_yosys_map.py runs the always-block form as well and pins that warning.
module five_regs (
    input  wire clk,
    input  wire rst_n,
    input  wire set_n,
    input  wire sce,
    input  wire de,
    input  wire d_plain,
    input  wire d_rst,
    input  wire d_sr,
    input  wire d_scan,
    input  wire scd,
    input  wire d_en,
    output reg  q_plain,
    output reg  q_rst,
    output wire q_sr,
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

    \$_DFFSR_NNN_ sr (.C(clk), .S(set_n), .R(rst_n), .D(d_sr), .Q(q_sr));

    always @(posedge clk)
        q_scan <= sce ? scd : d_scan;

    always @(posedge clk)
        if (de)
            q_en <= d_en;
endmodule

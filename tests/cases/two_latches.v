// Two latches, for the Yosys mapping check of the written Liberty (tests/test_yosys_map.py).
// Written for the tests. The latches are Yosys's own gate-level cells (read with
// read_verilog -icells): the same latches written as always blocks make Yosys 0.69 print
// "Latch inferred", and the mapping check fails on any warning.
//   q_lat    transparent while en is high                         -> sky130_fd_sc_hd__dlxtp_1
//   q_lat_r  transparent while en is high, reset to 0 while rst_n is low
//                                                                  -> sky130_fd_sc_hd__dlrtp_2
module two_latches (
    input  wire en,
    input  wire rst_n,
    input  wire d_lat,
    input  wire d_lat_r,
    output wire q_lat,
    output wire q_lat_r
);
    \$_DLATCH_P_ lat (.E(en), .D(d_lat), .Q(q_lat));
    \$_DLATCH_PN0_ lat_r (.E(en), .R(rst_n), .D(d_lat_r), .Q(q_lat_r));
endmodule

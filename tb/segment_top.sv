// Self-test as the co-simulation's top level, with the time base that ngspice steps in
`timescale 1ns / 1ps

module segment_top (
  input  logic        clk, rst_n, start, segment, boost_off,
  output logic        mem_ce, mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_data,
  output logic        mem_boost_off,
  input  logic [15:0] mem_q,
  output logic        done, fail,
  output logic [3:0]  fail_addr
);

  self_test bist (.*);

endmodule

// Reset test of the self-test: output bits that are X or Z after an asynchronous reset
`timescale 1ns / 1ps

module reset_tb;

  localparam int OUTPUT_BITS = 29;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        segment = 1'b0;
  logic        boost_off = 1'b0;
  logic        mem_ce;
  logic        mem_we;
  logic [3:0]  mem_addr;
  logic [15:0] mem_data;
  logic        mem_boost_off;
  logic        done;
  logic        fail;
  logic [3:0]  fail_addr;

  // the macro's Q is unknown at power-up
  logic [15:0] mem_q = 'x;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  self_test dut (
    .clk, .rst_n, .start, .segment, .boost_off,
    .mem_ce, .mem_we, .mem_addr, .mem_data, .mem_boost_off, .mem_q,
    .done, .fail, .fail_addr
  );

  assign outputs = {mem_ce, mem_we, mem_addr, mem_data, mem_boost_off, done, fail, fail_addr};

  task automatic sample(string when);
    for (int b = 0; b < OUTPUT_BITS; b++) begin
      if ($isunknown(outputs[b]) && !unknown[b]) begin
        $display("output bit %0d is %b %s", b, outputs[b], when);
        unknown[b] = 1'b1;
      end
    end
  endtask

  initial begin
    // reset with the clock stopped
    #5 rst_n = 1'b0;
    #5 sample("in reset before any clock edge");

    // clock in reset
    repeat (2) begin
      #4 clk = 1'b1;
      #6 clk = 1'b0;
    end
    #5 sample("in reset with the clock running");

    // released, no start
    #5 rst_n = 1'b1;
    repeat (4) begin
      #4 clk = 1'b1;
      #6 clk = 1'b0;
      #5 sample("after reset, idle");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

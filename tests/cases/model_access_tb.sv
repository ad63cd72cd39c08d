// Access sequences on the model for tests/test_model.py, picked by +scenario

`timescale 1ns/1ps

module model_access_tb;

  localparam logic [15:0] WORD = 16'hc35a;

  logic        clk = 1'b0, ce = 1'b0, we = 1'b0, boost_off = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;
  real         vcc = 1.35, vboost = 1.5;

  subdra_model dut (.clk(clk), .ce(ce), .we(we), .boost_off(boost_off), .rail_off(1'b0), .a(a), .d(d),
                  .q(q), .vcc(vcc), .vboost(vboost));

  // Inputs are set in the low phase, and the cycle ends 0.5 ns after the falling edge
  // so that Q is looked at once the output latch has closed.
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                     input logic [15:0] data, input real high_ns, input real period_ns);
    ce = enable;
    we = write;
    a = address;
    d = data;
    #(period_ns - high_ns - 0.5);
    clk = 1'b1;
    #(high_ns);
    clk = 1'b0;
    #0.5;
  endtask

  task automatic show(input string label);
    $display("%s = %h", label, q);
  endtask

  real high_ns;

  // Icarus 13 does not take a string case, so each scenario is a plusarg of its own.
  initial begin
    if (!$value$plusargs("high_ns=%f", high_ns)) high_ns = 10.0;

    // 50 MHz: row 3 holds the word and row 4 its complement
    cycle(1'b1, 1'b1, 4'd3, WORD, 10.0, 20.0);
    cycle(1'b1, 1'b1, 4'd4, ~WORD, 10.0, 20.0);

    if ($test$plusargs("duty")) begin
      cycle(1'b1, 1'b0, 4'd4, '0, high_ns, 20.0);
      show("complement");
      cycle(1'b1, 1'b0, 4'd3, '0, high_ns, 20.0);
      show("word");
    end else if ($test$plusargs("stuck")) begin
      force dut.cells[3 * 16 + 1] = 1'b0;
      cycle(1'b1, 1'b1, 4'd3, 16'hffff, 10.0, 20.0);
      cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
      show("word");
      release dut.cells[3 * 16 + 1];
    end else if ($test$plusargs("hold")) begin
      cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
      show("read");
      cycle(1'b1, 1'b1, 4'd5, 16'h1234, 10.0, 20.0);
      show("after_write");
      cycle(1'b0, 1'b0, 4'd4, '0, 10.0, 20.0);
      show("after_idle");
    end else if ($test$plusargs("short_write")) begin
      cycle(1'b1, 1'b1, 4'd3, 16'h0f0f, high_ns, 20.0);
      cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
      show("word");
    end else if ($test$plusargs("low_boost")) begin
      vboost = 1.40;
      cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
      show("boost_short");
      boost_off = 1'b1;
      cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
      show("boost_off");
    end else if ($test$plusargs("timing")) begin
      cycle(1'b1, 1'b0, 4'd4, '0, 10.0, 20.0);
      fork
        cycle(1'b1, 1'b0, 4'd3, '0, 10.0, 20.0);
        begin
          #(9.5 + 7.9);
          show("before");
          #0.2;
          show("after");
        end
      join
    end else begin
      $display("no scenario given");
      $finish;
    end
    $display("done = 1");
    $finish;
  end

endmodule

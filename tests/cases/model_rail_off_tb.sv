// Boost rail off sequences on the model for tests/test_model.py, picked by plusarg

`timescale 1ns/1ps

module model_rail_off_tb;

  localparam logic [15:0] WORD = 16'hc35a;
  localparam real VBOOST_V = 1.5;

  logic        clk = 1'b0, ce = 1'b0, we = 1'b0, boost_off = 1'b0, rail_off = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;
  real         vcc = 1.35, vboost = VBOOST_V;

  subdra_model dut (.clk(clk), .ce(ce), .we(we), .boost_off(boost_off), .rail_off(rail_off), .a(a),
                    .d(d), .q(q), .vcc(vcc), .vboost(vboost));

  // 20 ns cycles with a 10 ns high phase, the rising edge 9.5 ns after the inputs are
  // set. CE falls again 0.5 ns after the falling edge, where Q is looked at.
  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    ce = enable;
    we = write;
    a = address;
    d = data;
    #9.5;
    clk = 1'b1;
    #10;
    clk = 1'b0;
    #0.5;
    ce = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, input string label);
    cycle(1'b1, 1'b0, address, '0);
    $display("%s = %h", label, q);
  endtask

  task automatic idle(input integer cycles);
    repeat (cycles) cycle(1'b0, 1'b0, '0, '0);
  endtask

  // CE low first, then RAIL_OFF high, then VBOOST may go
  task automatic enter;
    idle(1);
    rail_off = 1'b1;
    #50;
  endtask

  // VBOOST back first, then RAIL_OFF low and the whole wake-up time
  task automatic leave;
    vboost = VBOOST_V;
    #50;
    rail_off = 1'b0;
    #(dut.WAKE_UP_NS + 20.0);
  endtask

  real fell_ns;

  initial begin
    // row 3 holds the word and row 4 its complement
    cycle(1'b1, 1'b1, 4'd3, WORD);
    cycle(1'b1, 1'b1, 4'd4, ~WORD);

    if ($test$plusargs("kept")) begin
      enter();
      vboost = 0.0;
      idle(100);
      leave();
      read(4'd3, "word");
      read(4'd4, "complement");
    end else if ($test$plusargs("in_mode")) begin
      read(4'd3, "before");
      enter();
      read(4'd3, "boosted");
      boost_off = 1'b1;
      read(4'd4, "boost_off");
      boost_off = 1'b0;
      cycle(1'b1, 1'b1, 4'd5, 16'h1234);
      leave();
      read(4'd5, "written");
      read(4'd3, "word");
    end else if ($test$plusargs("wake_up")) begin
      read(4'd4, "before");
      enter();
      rail_off = 1'b0;
      fell_ns = $realtime;

      // rising edges 980 ns and 1020 ns after RAIL_OFF fell
      #(980.0 - 9.5);
      read(4'd3, "early");
      #(1020.0 - 9.5 - ($realtime - fell_ns));
      read(4'd3, "late");
    end else if ($test$plusargs("vboost_lost")) begin
      // with BOOST_OFF high, since a boosted access already fails on a short VBOOST
      boost_off = 1'b1;
      vboost = 0.0;
      idle(25);
      read(4'd3, "absent");
      vboost = 1.10;
      read(4'd4, "below");
      vboost = 1.20;
      read(4'd3, "above");
      boost_off = 1'b0;
      vboost = VBOOST_V;
      read(4'd4, "complement");
      read(4'd3, "word");
    end else if ($test$plusargs("ce_high")) begin
      ce = 1'b1;
      #5;
      rail_off = 1'b1;
      #5;
      rail_off = 1'b0;
      #5;
      ce = 1'b0;
      #(dut.WAKE_UP_NS + 20.0);
      read(4'd3, "word");
    end else begin
      $display("no scenario given");
      $finish;
    end
    $display("violations = %0d", dut.rail_off_violations);
    $display("reads = %0d", dut.reads);
    $display("writes = %0d", dut.writes);
    $display("done = 1");
    $finish;
  end

endmodule

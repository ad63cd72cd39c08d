// Self-checking bench of the March C- self-test on the real-number model of the macro
`timescale 1ns / 1ps

module bist_tb;

  localparam int WORDS         = 16;
  localparam int SEGMENT_WORDS = 4;
  localparam int MAX_OPS       = 10 * WORDS;
  localparam int START_CYCLES  = 4;
  localparam int DONE_CYCLES   = 4;
  localparam int SHOWN         = 5;

  // the cell held stuck in the second run
  localparam int  STUCK_WORD  = 9;
  localparam int  STUCK_BIT   = 6;
  localparam logic STUCK_VALUE = 1'b1;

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
  logic [15:0] mem_q;
  logic        done;
  logic        fail;
  logic [3:0]  fail_addr;
  real         vcc = 1.35;
  real         vboost = 1.5;

  int failures = 0;
  int shown = 0;

  self_test dut (
    .clk, .rst_n, .start, .segment, .boost_off,
    .mem_ce, .mem_we, .mem_addr, .mem_data, .mem_boost_off, .mem_q,
    .done, .fail, .fail_addr
  );

  subdra_model macro_model (
    .clk, .ce(mem_ce), .we(mem_we), .boost_off(mem_boost_off), .rail_off(1'b0),
    .a(mem_addr), .d(mem_data), .q(mem_q), .vcc, .vboost
  );

  // 50 MHz, 6 ns high phase
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #6;
      clk = 1'b0;
      #14;
    end
  end

  // March C- as written in the literature, one string per element
  string march [6] = '{"+w0", "+r0w1", "+r1w0", "-r0w1", "-r1w0", "+r0"};

  logic        expect_we   [MAX_OPS];
  logic [3:0]  expect_addr [MAX_OPS];
  logic [15:0] expect_data [MAX_OPS];
  int          expect_count;

  // background 0 has a one wherever bit and word index add up to an even number
  function automatic logic [15:0] background(int word, logic value);
    logic [15:0] pattern;
    for (int b = 0; b < 16; b++) pattern[b] = (((b + word) % 2) == 0) ^ value;
    return pattern;
  endfunction

  task automatic build_march(int words);
    expect_count = 0;
    for (int e = 0; e < 6; e++) begin
      string element;
      element = march[e];
      for (int step = 0; step < words; step++) begin
        int word;
        word = (element[0] == "-") ? words - 1 - step : step;
        for (int i = 1; i < element.len(); i += 2) begin
          expect_we[expect_count]   = element[i] == "w";
          expect_addr[expect_count] = 4'(word);
          expect_data[expect_count] = background(word, element[i + 1] == "1");
          expect_count++;
        end
      end
    end
  endtask

  task automatic count(string run, string what);
    failures++;
    if (shown < SHOWN) $display("%s: %s", run, what);
    else if (shown == SHOWN) $display("further failures not shown");
    shown++;
  endtask

  // one march from a start pulse to done, checked cycle by cycle at each rising edge
  task automatic run_march(string run, logic use_segment, logic use_boost_off,
                           logic expect_fail, logic [3:0] expect_fail_addr);
    int waited;
    logic ended_early;

    build_march(use_segment ? SEGMENT_WORDS : WORDS);
    @(posedge clk);
    segment   <= use_segment;
    boost_off <= use_boost_off;
    start     <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    #1;

    waited = 0;
    while (mem_ce !== 1'b1 && waited < START_CYCLES) begin
      @(posedge clk);
      #1;
      waited++;
    end
    if (mem_ce !== 1'b1) begin
      count(run, "no operation reached the macro");
      return;
    end

    ended_early = 1'b0;
    for (int op = 0; op < expect_count; op++) begin
      if (op > 0) begin
        @(posedge clk);
        #1;
      end
      if (mem_ce !== 1'b1 || mem_we !== expect_we[op] || mem_addr !== expect_addr[op]
          || mem_data !== expect_data[op])
        count(run, $sformatf("operation %0d is ce %b we %b a %0d d %h, expected we %b a %0d d %h",
                             op, mem_ce, mem_we, mem_addr, mem_data,
                             expect_we[op], expect_addr[op], expect_data[op]));
      if (macro_model.boost_off !== use_boost_off)
        count(run, $sformatf("operation %0d reaches the model with boost_off %b", op,
                             macro_model.boost_off));
      if (done !== 1'b0 && !ended_early) begin
        count(run, $sformatf("done is %b at operation %0d", done, op));
        ended_early = 1'b1;
      end
    end

    waited = 0;
    while (done !== 1'b1 && waited < DONE_CYCLES) begin
      @(posedge clk);
      #1;
      waited++;
      if (mem_ce !== 1'b0) count(run, $sformatf("ce is %b after the last operation", mem_ce));
    end

    if (done !== 1'b1) count(run, "the march did not finish");
    else if (expect_fail) begin
      if (fail !== 1'b1) count(run, "the stuck cell was not found");
      else if (fail_addr !== expect_fail_addr)
        count(run, $sformatf("first failing address %0d, expected %0d", fail_addr, expect_fail_addr));
    end else if (fail !== 1'b0)
      count(run, $sformatf("fail is %b, first failing address %0d", fail, fail_addr));

    repeat (2) begin
      @(posedge clk);
      #1;
      if (mem_ce !== 1'b0) count(run, "ce is high with no march running");
    end
  endtask

  initial begin
    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;

    run_march("full march", 1'b0, 1'b0, 1'b0, 4'd0);

    force macro_model.cells[STUCK_WORD * 16 + STUCK_BIT] = STUCK_VALUE;
    run_march("stuck cell", 1'b0, 1'b0, 1'b1, 4'(STUCK_WORD));
    release macro_model.cells[STUCK_WORD * 16 + STUCK_BIT];

    run_march("segment march", 1'b1, 1'b0, 1'b0, 4'd0);
    run_march("boost off", 1'b0, 1'b1, 1'b0, 4'd0);

    $display("failures = %0d", failures);
    $finish;
  end

  // every run is bounded by cycle counts, so reaching this is a hang
  initial begin
    #(100us);
    $fatal(1, "bench did not end");
  end

endmodule

// March C- self-test of the Subdra macro, one operation per clock cycle over the 16
// words, or over words 0 to 3 when segment is high. The background is a checkerboard
// (0x5555 at even addresses, 0xAAAA at odd ones) and its complement. The macro's inputs
// are launched on the falling edge, and each read is compared on the rising edge that
// ends its cycle, while the macro's output latch still holds Q.
module self_test (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        segment,
  input  logic        boost_off,
  output logic        mem_ce,
  output logic        mem_we,
  output logic [3:0]  mem_addr,
  output logic [15:0] mem_data,
  output logic        mem_boost_off,
  input  logic [15:0] mem_q,
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr
);

  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // march state, falling edge
  logic       running;
  logic       start_sample;
  logic       start_seen;
  logic       begin_march;
  logic [2:0] element;
  logic       second;
  logic [3:0] addr;
  logic [3:0] top;

  // the operation on the macro's pins, kept for its compare
  logic        issued_last;
  logic        check_read;
  logic        check_last;
  logic [3:0]  check_addr;
  logic [15:0] check_data;

  // decode of the current operation
  logic       two_ops;
  logic       down;
  logic       write_op;
  logic       value;
  logic       element_end;
  logic       march_end;
  logic [3:0] next_addr;
  logic       mismatch;

  always_comb begin
    two_ops     = element != 3'd0 && element != LAST_ELEMENT;
    down        = element == 3'd3 || element == 3'd4;
    write_op    = element == 3'd0 || second;
    // elements 1 and 3 read 0 and write 1, elements 2 and 4 read 1 and write 0
    value       = (element == 3'd2 || element == 3'd4) ^ second;
    element_end = (two_ops ? second : 1'b1) && (down ? addr == 4'd0 : addr == top);
    march_end   = element_end && element == LAST_ELEMENT;
    next_addr   = down ? addr - 4'd1 : addr + 4'd1;
    mismatch    = check_read && mem_q != check_data;
  end

  // sequencer
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      start_sample <= 1'b0;
      start_seen   <= 1'b0;
      begin_march  <= 1'b0;
      element      <= 3'd0;
      second       <= 1'b0;
      addr         <= 4'd0;
      top          <= 4'd15;
    end else begin
      // start reaches a single flop, which keeps its input path short
      start_sample <= start;
      start_seen   <= start_sample;
      begin_march  <= 1'b0;
      if (!running) begin
        if (start_sample && !start_seen) begin
          running      <= 1'b1;
          begin_march  <= 1'b1;
          element      <= 3'd0;
          second       <= 1'b0;
          addr         <= 4'd0;
          top          <= segment ? 4'd3 : 4'd15;
        end
      end else if (march_end) begin
        running <= 1'b0;
      end else if (two_ops && !second) begin
        second <= 1'b1;
      end else begin
        second <= 1'b0;
        if (element_end) begin
          element <= element + 3'd1;
          // the next element runs down after elements 2 and 3
          addr    <= (element == 3'd2 || element == 3'd3) ? top : 4'd0;
        end else begin
          addr <= next_addr;
        end
      end
    end
  end

  // macro inputs, falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mem_ce        <= 1'b0;
      mem_we        <= 1'b0;
      mem_addr      <= 4'd0;
      mem_data      <= 16'h0000;
      mem_boost_off <= 1'b0;
      issued_last   <= 1'b0;
    end else begin
      mem_boost_off <= boost_off;
      mem_ce        <= running;
      mem_we        <= running && write_op;
      issued_last   <= running && march_end;
      if (running) begin
        mem_addr <= addr;
        mem_data <= (value ^ addr[0]) ? 16'hAAAA : 16'h5555;
      end
    end
  end

  // operation under compare, falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_read <= 1'b0;
      check_last <= 1'b0;
      check_addr <= 4'd0;
      check_data <= 16'h0000;
    end else begin
      check_read <= mem_ce && !mem_we;
      check_last <= issued_last;
      check_addr <= mem_addr;
      check_data <= mem_data;
    end
  end

  // compare, rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
    end else if (begin_march) begin
      done      <= 1'b0;
      fail      <= 1'b0;
      fail_addr <= 4'd0;
    end else begin
      // An unknown Q in simulation makes fail unknown rather than passing it.
      fail <= fail | mismatch;
      if (mismatch && !fail) begin
        fail_addr <= check_addr;
      end
      if (check_last) begin
        done <= 1'b1;
      end
    end
  end

endmodule

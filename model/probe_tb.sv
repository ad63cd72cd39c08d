// Probe of the model's read delay, VMINs, shmoo, energy and write settle

`timescale 1ns/1ps

module probe_tb;

  localparam logic [15:0] WORD = 16'h5a3c;
  localparam real SAFE_VCC_V = 1.8;
  localparam real PERIOD_NS = 20.0;

  logic        clk = 1'b0, ce = 1'b0, we = 1'b0, boost_off = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;
  real         vcc = SAFE_VCC_V, vboost = 1.95;

  subdra_model dut (.clk(clk), .ce(ce), .we(we), .boost_off(boost_off), .a(a), .d(d), .q(q),
                    .vcc(vcc), .vboost(vboost));

  // Q change times, to time a read from its rising edge
  real q_changed_ns;
  always @(q) q_changed_ns = $realtime;

  function automatic real boost_rail(input real v);
    boost_rail = v + dut.BOOST_V > dut.VBOOST_LIMIT_V ? dut.VBOOST_LIMIT_V : v + dut.BOOST_V;
  endfunction

  task automatic supply(input real v);
    vcc = v;
    vboost = boost_rail(v);
  endtask

  // One clock cycle; inputs change in the low phase, more than 4 ns before the edge.
  task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data,
                       input logic off, input real high_ns, output real edge_ns);
    ce = 1'b1;
    we = write;
    a = address;
    d = data;
    boost_off = off;
    #(PERIOD_NS - high_ns);
    clk = 1'b1;
    edge_ns = $realtime;
    #(high_ns);
    clk = 1'b0;
    #0.5;
    ce = 1'b0;
  endtask

  // Rows 0 and 1 are written at a safe supply, then read at v: the complement first,
  // then the word, so that every bit of Q toggles in the timed read.
  task automatic read_probe(input real v, input logic off, input real high_ns,
                            output logic ok, output real delay_ns);
    real edge_ns;
    logic complement_ok;
    supply(SAFE_VCC_V);
    cycle(1'b1, 4'd0, WORD, 1'b0, 10.0, edge_ns);
    cycle(1'b1, 4'd1, ~WORD, 1'b0, 10.0, edge_ns);
    supply(v);
    cycle(1'b0, 4'd1, '0, off, high_ns, edge_ns);
    complement_ok = q === ~WORD;
    cycle(1'b0, 4'd0, '0, off, high_ns, edge_ns);
    ok = complement_ok && q === WORD;
    delay_ns = q_changed_ns - edge_ns;
  endtask

  function automatic integer millivolts(input real v);
    millivolts = $rtoi(v * 1000.0 + 0.5);
  endfunction

  // A read the model refuses (below its VMIN, say) has no Q edge to time. Where asked,
  // the model's own sum of stages is printed then, as long as some point of the mode read.
  task automatic report_delay(input string name, input real v, input logic off, input logic sum_if_refused);
    logic ok;
    real delay_ns;
    integer point, any_read;
    read_probe(v, off, 10.0, ok, delay_ns);
    any_read = 0;
    for (point = 0; point < 3; point = point + 1)
      any_read = any_read + dut.reads_at(!off, point);
    if (ok)
      $display("%s = %0.4f", name, delay_ns);
    else if (sum_if_refused && any_read > 0)
      $display("%s = %0.4f", name, dut.read_delay(!off, v));
    else
      $display("%s = no_read", name);
  endtask

  // lowest VCC, in 10 mV steps from the top, above which every read passes
  task automatic report_vmin(input string name, input logic off);
    logic ok;
    real delay_ns;
    integer mv, lowest;
    lowest = 0;
    for (mv = 1800; mv >= 600; mv = mv - 10) begin
      read_probe(mv / 1000.0, off, 6.0, ok, delay_ns);
      if (!ok) break;
      lowest = mv;
    end
    if (lowest == 0)
      $display("%s = no_read", name);
    else
      $display("%s = %0.3f", name, lowest / 1000.0);
  endtask

  real corner_vdd;
  real edge_ns, before_vcc, before_vboost, delay_ns;
  logic ok;
  integer point, mv, mode;
  string mode_name;

  initial begin
    if (!$value$plusargs("corner_vdd=%f", corner_vdd)) begin
      $display("probe: no +corner_vdd given");
      $finish;
    end

    // read delay at the corner's supply and at 1.35 V
    report_delay("read_delay_ns", corner_vdd, 1'b0, 1'b1);
    report_delay("read_delay_1v35_ns", 1.35, 1'b0, 1'b1);

    // each characterised point in both modes
    for (point = 0; point < 3; point = point + 1)
      for (mode = 0; mode < 2; mode = mode + 1) begin
        mode_name = mode == 0 ? "boost" : "off";
        report_delay($sformatf("delay_%s_%0dmv_ns", mode_name, millivolts(dut.point_vcc(point))),
                     dut.point_vcc(point), mode[0], 1'b0);
      end

    report_vmin("model_vmin_boost_v", 1'b0);
    report_vmin("model_vmin_off_v", 1'b1);

    // shmoo at a 6 ns high phase
    for (mode = 0; mode < 2; mode = mode + 1)
      for (mv = 1200; mv <= 1800; mv = mv + 50) begin
        read_probe(mv / 1000.0, mode[0], 6.0, ok, delay_ns);
        mode_name = mode == 0 ? "boost" : "off";
        $display("shmoo_%s_%0dmv = %0d", mode_name, mv, ok);
      end

    // energy of one read and one write at the corner's supply, boosted
    supply(corner_vdd);
    before_vcc = dut.read_energy_vcc_pj;
    before_vboost = dut.read_energy_vboost_pj;
    cycle(1'b0, 4'd0, '0, 1'b0, 10.0, edge_ns);
    $display("read_energy_vcc_pj = %0.4f", dut.read_energy_vcc_pj - before_vcc);
    $display("read_energy_vboost_pj = %0.4f", dut.read_energy_vboost_pj - before_vboost);
    before_vcc = dut.write_energy_vcc_pj;
    before_vboost = dut.write_energy_vboost_pj;
    cycle(1'b1, 4'd2, WORD, 1'b0, 10.0, edge_ns);
    $display("write_energy_vcc_pj = %0.4f", dut.write_energy_vcc_pj - before_vcc);
    $display("write_energy_vboost_pj = %0.4f", dut.write_energy_vboost_pj - before_vboost);
    $display("write_settle_ns = %0.4f", dut.write_settle_ns);

    $display("probe_done = 1");
    $finish;
  end

endmodule

// Probe of the model's read delay, VMINs, shmoo, energy and write settle

`timescale 1ns/1ps

module probe_tb;

  localparam logic [15:0] WORD = 16'h5a3c;
  localparam real SAFE_VCC_V = 1.8;
  localparam real PERIOD_NS = 20.0;
  localparam real ACCESS_NS = 6.0;
  localparam integer VMIN_TOP_MV = 1800;
  localparam integer VMIN_BOTTOM_MV = 600;
  localparam integer VMIN_STEP_MV = 10;

  logic        clk = 1'b0, ce = 1'b0, we = 1'b0, boost_off = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q;
  real         vcc = SAFE_VCC_V, vboost = 1.95;

  subdra_model dut (.clk(clk), .ce(ce), .we(we), .boost_off(boost_off), .rail_off(1'b0), .a(a), .d(d),
                    .q(q), .vcc(vcc), .vboost(vboost));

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

  // A read that the model refuses has no Q edge to time, so it prints no_read.
  task automatic report_delay(input string name, input real v, input logic off);
    logic ok;
    real delay_ns;
    read_probe(v, off, 10.0, ok, delay_ns);
    if (ok)
      $display("%s = %0.4f", name, delay_ns);
    else
      $display("%s = no_read", name);
  endtask

  // The VMIN search follows the transistor bisection's rule on the model's own timing:
  // 10 mV steps from 1.8 V down, a read counting when its delay fits a 6 ns high phase.
  // The bisected VMINs in the header are left out, so that the model's timing alone is
  // compared with them. A pass at the bottom of the range means no VMIN was found.
  task automatic report_vmin(input string name, input logic off);
    integer mv, lowest;
    lowest = 0;
    for (mv = VMIN_TOP_MV; mv >= VMIN_BOTTOM_MV; mv = mv - VMIN_STEP_MV) begin
      if (!dut.timing_reads(!off, mv / 1000.0, ACCESS_NS)) break;
      lowest = mv;
    end
    if (lowest == 0)
      $display("%s = no_read", name);
    else if (lowest == VMIN_BOTTOM_MV)
      $display("%s = no_fail_in_range", name);
    else
      $display("%s = %0.3f", name, lowest / 1000.0);
  endtask

  real corner_vdd;
  real edge_ns, delay_ns;
  logic ok;
  integer point, mv, mode;
  string mode_name;

`ifdef SUBDRA_ENERGY
  localparam integer MAX_CYCLES = 64;
  localparam real FIRST_EDGE_NS = 20.0;
  localparam real HIGH_NS = 10.0;
  localparam real SAMPLE_EARLY_NS = 0.01;

  // one cycle a line: ce, we, address and data as {ce, we, a[3:0], d[15:0]}
  logic [21:0] replay_cycles [0:MAX_CYCLES - 1];
  logic [15:0] replay_presets [0:15];

  // The energy bench's cycles as it drives them, from its presets: rising edges every
  // 20 ns from 20 ns, a 10 ns high phase, and each cycle's inputs moving on the falling
  // edge before it. The model's energy so far is printed just before every 10 ns
  // boundary, from which any window of the bench can be taken.
  task automatic replay_energy;
    string cycles_file, presets_file;
    integer count, sample, k, row;
    real start_ns;
    if (!$value$plusargs("energy_cycles=%s", cycles_file) || !$value$plusargs("energy_presets=%s", presets_file)
        || !$value$plusargs("energy_count=%d", count))
      $fatal(1, "probe: the energy replay needs +energy_cycles, +energy_presets and +energy_count");
    if (count < 1 || count > MAX_CYCLES)
      $fatal(1, "probe: %0d energy cycles", count);
    replay_cycles[count - 1] = 'x;
    $readmemh(cycles_file, replay_cycles, 0, count - 1);
    $readmemh(presets_file, replay_presets);
    if (^replay_cycles[count - 1] === 1'bx || ^replay_presets[15] === 1'bx)
      $fatal(1, "probe: the energy replay files are short");

    supply(corner_vdd);
    {ce, we, a, d} = replay_cycles[0];
    boost_off = 1'b0;
    #(PERIOD_NS);
    for (row = 0; row < 16; row = row + 1)
      dut.cells[row * 16 +: 16] = replay_presets[row];
    start_ns = $realtime;
    fork
      for (sample = 0; sample <= 2 * count + 2; sample = sample + 1) begin
        if (sample > 0) #(start_ns + sample * HIGH_NS - SAMPLE_EARLY_NS - $realtime);
        $display("energy_%0dns_pj = %0.5f", sample * 10, dut.energy_vcc_pj + dut.energy_vboost_pj);
      end
      for (k = 0; k < count; k = k + 1) begin
        #(start_ns + FIRST_EDGE_NS + k * PERIOD_NS - $realtime);
        clk = 1'b1;
        #(HIGH_NS);
        clk = 1'b0;
        if (k + 1 < count) {ce, we, a, d} = replay_cycles[k + 1];
      end
    join
  endtask
`endif

  initial begin
    if (!$value$plusargs("corner_vdd=%f", corner_vdd)) begin
      $display("probe: no +corner_vdd given");
      $finish;
    end

    // read delay at the corner's supply and at 1.35 V
    report_delay("read_delay_ns", corner_vdd, 1'b0);
    report_delay("read_delay_1v35_ns", 1.35, 1'b0);

    // each characterised point in both modes
    for (point = 0; point < 3; point = point + 1)
      for (mode = 0; mode < 2; mode = mode + 1) begin
        mode_name = mode == 0 ? "boost" : "off";
        report_delay($sformatf("delay_%s_%0dmv_ns", mode_name, millivolts(dut.point_vcc(point))),
                     dut.point_vcc(point), mode[0]);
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

    // write settle at the corner's supply, boosted
    supply(corner_vdd);
    cycle(1'b1, 4'd2, WORD, 1'b0, 10.0, edge_ns);
    $display("write_settle_ns = %0.4f", dut.write_settle_ns);

`ifdef SUBDRA_ENERGY
    replay_energy();
`endif

    $display("probe_done = 1");
    $finish;
  end

endmodule

// Real-number model of the Subdra 16 x 16 SRAM macro.
//
// Every access is captured on the rising clock edge. A read puts the stored word on Q
// after clock to wordline + wordline to sense output + sense output to Q, each
// interpolated in VCC from the characterised points of its boost mode, and a write
// lands after clock to write wordline + write wordline to the last settled cell node.
// An access that misses the high phase, runs below the VMIN of its mode or finds
// VBOOST short of its characterised level fails deterministically. With RAIL_OFF high,
// VBOOST absent or the wake-up time not yet over, the cells keep their data and every
// access is refused and counted. With energy parameters in its header, it books each
// boosted access's energy when the macro draws it (model/README.rst).

`timescale 1ns/1ps

module subdra_model #(
  parameter real WAKE_UP_NS = 1000.0
) (
  input  logic        clk, ce, we, boost_off, rail_off,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [15:0] q,
  input  real         vcc, vboost
);

  `include "subdra_params.svh"

  // A read or write whose timing misses the high phase by less than this still passes,
  // so that an access that ends exactly on the falling edge does not depend on the
  // order of two events in the same time step.
  localparam real TIE_NS = 0.0005;

  // delay of a stage whose extrapolated speed is not positive
  localparam real NEVER_NS = 1.0e6;

  // VBOOST may sit this far below its characterised level before boost-mode accesses fail
  localparam real VBOOST_TOLERANCE_V = 0.010;

  // VBOOST more than this below VCC counts as absent, and the macro's own detector then
  // puts it in the rail off mode.
  localparam real VBOOST_ABSENT_V = 0.2;

  // storage, word k in bits 16k+15 down to 16k
  logic [255:0] cells;

  integer reads, writes;

  // rail off mode
  integer rail_off_violations;
  real awake_from_ns;
  logic rail_off_before;
  logic rail_refused;

`ifdef SUBDRA_ENERGY
  // energy booked on each rail so far, pJ
  real energy_vcc_pj, energy_vboost_pj;
  integer unbooked, discharging;
  logic [15:0] stored_word;
  logic [3:0] address_before, address_toggled;
  logic [15:0] data_before, data_toggled;
  logic supplies_boosted;

  // the mode latches open on the delayed clock, about 1 ns after the falling edge
  localparam real LATCH_OPEN_NS = 1.0;
`endif

  // figures of the last access
  real read_delay_ns, write_settle_ns;

  // captured access
  logic        reading, writing, boosted;
  logic [3:0]  address;
  logic [15:0] data;
  real         edge_ns;
  logic        access_ok;

  // read delivery
  integer      read_token, arrived_token;
  logic [15:0] read_word;
  logic        read_done;

  logic boost_warned;

  initial begin
    cells = '0;
    q = '0;
`ifdef SUBDRA_ENERGY
    energy_vcc_pj = 0.0;
    energy_vboost_pj = 0.0;
    unbooked = 0;
    discharging = 0;
    supplies_boosted = 1'b0;
    address_before = '0;
    data_before = '0;
`endif
    reads = 0;
    writes = 0;
    rail_off_violations = 0;
    awake_from_ns = 0.0;
    read_delay_ns = 0.0;
    write_settle_ns = 0.0;
    reading = 1'b0;
    writing = 1'b0;
    boosted = 1'b0;
    read_token = 0;
    arrived_token = 0;
    read_done = 1'b1;
    boost_warned = 1'b0;
  end

  // characterised points

  function automatic real point_vcc(input integer point);
    case (point)
      0: point_vcc = VCC_0_V;
      1: point_vcc = VCC_1_V;
      default: point_vcc = VCC_2_V;
    endcase
  endfunction

  // Piecewise-linear in VCC over the points that resolved, extrapolated from the end
  // segments; a single resolved point gives a constant.
  function automatic real interpolate(input real v, input integer ok0, ok1, ok2,
                                      input real y0, y1, y2);
    real xs[0:2];
    real ys[0:2];
    integer count, k, segment;
    count = 0;
    if (ok0 != 0) begin xs[count] = VCC_0_V; ys[count] = y0; count = count + 1; end
    if (ok1 != 0) begin xs[count] = VCC_1_V; ys[count] = y1; count = count + 1; end
    if (ok2 != 0) begin xs[count] = VCC_2_V; ys[count] = y2; count = count + 1; end
    if (count == 0)
      interpolate = 0.0;
    else if (count == 1)
      interpolate = ys[0];
    else begin
      segment = 0;
      for (k = 1; k < count - 1; k = k + 1)
        if (v > xs[k]) segment = k;
      interpolate = ys[segment] + (ys[segment + 1] - ys[segment]) * (v - xs[segment])
                    / (xs[segment + 1] - xs[segment]);
    end
  endfunction

  // Delays are interpolated as their inverse, the speed, which is close to linear in VCC
  // for every stage. Linear delays overshot the convex delay curve by 60 ps near the
  // unboosted VMIN at ss_cold and put the model's VMIN 10 mV above the transistors'.
  // A speed extrapolated to zero or below never arrives.
  function automatic real interpolate_delay(input real v, input integer ok0, ok1, ok2,
                                            input real y0, y1, y2);
    real speed;
    speed = interpolate(v, ok0, ok1, ok2, y0 > 0.0 ? 1.0 / y0 : 0.0, y1 > 0.0 ? 1.0 / y1 : 0.0,
                        y2 > 0.0 ? 1.0 / y2 : 0.0);
    interpolate_delay = speed > 0.0 ? 1.0 / speed : NEVER_NS;
  endfunction

  function automatic integer reads_at(input logic boost, input integer point);
    case (point)
      0: reads_at = boost ? READS_BOOST_0 : READS_OFF_0;
      1: reads_at = boost ? READS_BOOST_1 : READS_OFF_1;
      default: reads_at = boost ? READS_BOOST_2 : READS_OFF_2;
    endcase
  endfunction

  function automatic integer writes_at(input logic boost, input integer point);
    case (point)
      0: writes_at = boost ? WRITES_BOOST_0 : WRITES_OFF_0;
      1: writes_at = boost ? WRITES_BOOST_1 : WRITES_OFF_1;
      default: writes_at = boost ? WRITES_BOOST_2 : WRITES_OFF_2;
    endcase
  endfunction

  // The highest point of a mode at which an access did not resolve; a VCC at or below
  // it fails even above the bisected VMIN.
  function automatic real dead_below(input logic boost, input logic for_write);
    integer point, ok;
    dead_below = 0.0;
    for (point = 0; point < 3; point = point + 1) begin
      ok = for_write ? writes_at(boost, point) : reads_at(boost, point);
      if (ok == 0 && point_vcc(point) > dead_below) dead_below = point_vcc(point);
    end
  endfunction

  // A read counts when VCC is above every characterised point that gave no read and its
  // own delay fits the high phase.
  function automatic logic timing_reads(input logic boost, input real v, input real high_ns);
    timing_reads = v > dead_below(boost, 1'b0) && read_delay(boost, v) <= high_ns + TIE_NS;
  endfunction

  // read delay and its three stages

  function automatic real clock_to_wordline_ns(input logic boost, input real v);
    if (boost)
      clock_to_wordline_ns = interpolate_delay(v, READS_BOOST_0, READS_BOOST_1, READS_BOOST_2,
        CLOCK_TO_RWL_BOOST_0_NS, CLOCK_TO_RWL_BOOST_1_NS, CLOCK_TO_RWL_BOOST_2_NS);
    else
      clock_to_wordline_ns = interpolate_delay(v, READS_OFF_0, READS_OFF_1, READS_OFF_2,
        CLOCK_TO_RWL_OFF_0_NS, CLOCK_TO_RWL_OFF_1_NS, CLOCK_TO_RWL_OFF_2_NS);
  endfunction

  function automatic real wordline_to_sense_ns(input logic boost, input real v);
    if (boost)
      wordline_to_sense_ns = interpolate_delay(v, READS_BOOST_0, READS_BOOST_1, READS_BOOST_2,
        RWL_TO_SO_BOOST_0_NS, RWL_TO_SO_BOOST_1_NS, RWL_TO_SO_BOOST_2_NS);
    else
      wordline_to_sense_ns = interpolate_delay(v, READS_OFF_0, READS_OFF_1, READS_OFF_2,
        RWL_TO_SO_OFF_0_NS, RWL_TO_SO_OFF_1_NS, RWL_TO_SO_OFF_2_NS);
  endfunction

  function automatic real sense_to_q_ns(input logic boost, input real v);
    if (boost)
      sense_to_q_ns = interpolate_delay(v, READS_BOOST_0, READS_BOOST_1, READS_BOOST_2,
        SO_TO_Q_BOOST_0_NS, SO_TO_Q_BOOST_1_NS, SO_TO_Q_BOOST_2_NS);
    else
      sense_to_q_ns = interpolate_delay(v, READS_OFF_0, READS_OFF_1, READS_OFF_2,
        SO_TO_Q_OFF_0_NS, SO_TO_Q_OFF_1_NS, SO_TO_Q_OFF_2_NS);
  endfunction

  function automatic real read_delay(input logic boost, input real v);
    read_delay = clock_to_wordline_ns(boost, v) + wordline_to_sense_ns(boost, v)
                 + sense_to_q_ns(boost, v);
  endfunction

  // write settle

  function automatic real clock_to_write_wordline_ns(input logic boost, input real v);
    if (boost)
      clock_to_write_wordline_ns = interpolate_delay(v, WRITES_BOOST_0, WRITES_BOOST_1, WRITES_BOOST_2,
        CLOCK_TO_WWL_BOOST_0_NS, CLOCK_TO_WWL_BOOST_1_NS, CLOCK_TO_WWL_BOOST_2_NS);
    else
      clock_to_write_wordline_ns = interpolate_delay(v, WRITES_OFF_0, WRITES_OFF_1, WRITES_OFF_2,
        CLOCK_TO_WWL_OFF_0_NS, CLOCK_TO_WWL_OFF_1_NS, CLOCK_TO_WWL_OFF_2_NS);
  endfunction

  function automatic real write_wordline_to_settled_ns(input logic boost, input real v);
    if (boost)
      write_wordline_to_settled_ns = interpolate_delay(v, WRITES_BOOST_0, WRITES_BOOST_1, WRITES_BOOST_2,
        WWL_TO_SETTLED_BOOST_0_NS, WWL_TO_SETTLED_BOOST_1_NS, WWL_TO_SETTLED_BOOST_2_NS);
    else
      write_wordline_to_settled_ns = interpolate_delay(v, WRITES_OFF_0, WRITES_OFF_1, WRITES_OFF_2,
        WWL_TO_SETTLED_OFF_0_NS, WWL_TO_SETTLED_OFF_1_NS, WWL_TO_SETTLED_OFF_2_NS);
  endfunction

  function automatic real write_settle(input logic boost, input real v);
    write_settle = clock_to_write_wordline_ns(boost, v) + write_wordline_to_settled_ns(boost, v);
  endfunction

`ifdef SUBDRA_ENERGY
  // Energy is characterised at one supply and scaled with the square of each rail.
  task automatic book(input real vcc_pj, input real vboost_pj);
    energy_vcc_pj = energy_vcc_pj + vcc_pj * vcc * vcc / (ENERGY_VCC_V * ENERGY_VCC_V);
    energy_vboost_pj = energy_vboost_pj + vboost_pj * vboost * vboost / (ENERGY_VBOOST_V * ENERGY_VBOOST_V);
  endtask

  // The cell supplies follow the mode latches, which are open while the clock is low:
  // VBOOST for a coming boosted read, VCC otherwise. Each step moves every stored 1.
  task automatic settle_supplies;
    logic read_coming;
    integer ones;
    read_coming = ce === 1'b1 && we === 1'b0 && boost_off === 1'b0;
    if (read_coming != supplies_boosted) begin
      ones = $countones(cells);
      if (read_coming)
        book(LIFT_VCC_PJ + ones * LIFT_ONE_VCC_PJ, LIFT_VBOOST_PJ + ones * LIFT_ONE_VBOOST_PJ);
      else
        book(DROP_VCC_PJ + ones * DROP_ONE_VCC_PJ, DROP_VBOOST_PJ + ones * DROP_ONE_VBOOST_PJ);
      supplies_boosted = read_coming;
    end
  endtask
`endif

  // supply checks

  function automatic logic boost_rail_ok(input logic boost, input real v, input real vb);
    real wanted;
    wanted = v + BOOST_V;
    if (wanted > VBOOST_LIMIT_V) wanted = VBOOST_LIMIT_V;
    boost_rail_ok = !boost || vb >= wanted - VBOOST_TOLERANCE_V;
  endfunction

  function automatic real vmin(input logic boost);
    vmin = boost ? VMIN_BOOST_V : VMIN_OFF_V;
  endfunction

  function automatic logic vboost_absent(input real v, input real vb);
    vboost_absent = vb < v - VBOOST_ABSENT_V;
  endfunction

  // rail off mode

  // RAIL_OFF is static and may move only while CE is low. Accesses wait WAKE_UP_NS
  // after it falls.
  always @(rail_off) begin
    if (ce === 1'b1) begin
      $display("subdra_model: RAIL_OFF moved to %b with CE high at %0.3f ns", rail_off, $realtime);
      rail_off_violations = rail_off_violations + 1;
    end
    if (rail_off_before === 1'b1 && rail_off === 1'b0)
      awake_from_ns = $realtime + WAKE_UP_NS;
    rail_off_before = rail_off;
  end

  // access start

  always @(posedge clk) begin
    edge_ns = $realtime;
    boosted = !boost_off;
    address = a;
    data = d;
    reading = 1'b0;
    writing = 1'b0;
    rail_refused = 1'b0;

    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction is used.
    if (ce === 1'b1 && ^{we, boost_off, a} === 1'bx) begin
      $display("subdra_model: unknown control or address at %0.3f ns", edge_ns);
      if (we !== 1'b0) cells = 'x;
      if (we !== 1'b1) q = 'x;
    end else if (ce === 1'b1) begin
      if (rail_off !== 1'b0) begin
        $display("subdra_model: access refused at %0.3f ns, RAIL_OFF is %b", edge_ns, rail_off);
        rail_refused = 1'b1;
      end else if (vboost_absent(vcc, vboost)) begin
        $display("subdra_model: access refused at %0.3f ns, VBOOST %0.3f V is absent at VCC %0.3f V",
                 edge_ns, vboost, vcc);
        rail_refused = 1'b1;
      end else if (edge_ns < awake_from_ns) begin
        $display("subdra_model: access refused at %0.3f ns, %0.3f ns after RAIL_OFF fell",
                 edge_ns, edge_ns - (awake_from_ns - WAKE_UP_NS));
        rail_refused = 1'b1;
      end
      if (rail_refused) rail_off_violations = rail_off_violations + 1;

      if (!rail_refused && !boost_rail_ok(boosted, vcc, vboost) && !boost_warned) begin
        $display("subdra_model: VBOOST %0.3f V is short of its characterised level at VCC %0.3f V, boost-mode accesses fail",
                 vboost, vcc);
        boost_warned = 1'b1;
      end

      if (we === 1'b1) begin
        writing = 1'b1;
        write_settle_ns = write_settle(boosted, vcc);
        access_ok = !rail_refused && boost_rail_ok(boosted, vcc, vboost) && vcc > dead_below(boosted, 1'b1);
        writes = writes + 1;
`ifdef SUBDRA_ENERGY
        if (boosted) book(WRITE_VCC_PJ, WRITE_VBOOST_PJ);
        else unbooked = unbooked + 1;
`endif
      end else begin
        reading = 1'b1;
        read_delay_ns = read_delay(boosted, vcc);
        access_ok = !rail_refused && boost_rail_ok(boosted, vcc, vboost) && vcc >= vmin(boosted)
                    && vcc > dead_below(boosted, 1'b0);
        read_word = access_ok ? cells[address * 16 +: 16] : ~cells[address * 16 +: 16];
        read_done = 1'b0;
        read_token = read_token + 1;
        arrived_token <= #(read_delay_ns) read_token;
        reads = reads + 1;
`ifdef SUBDRA_ENERGY
        // Icarus 13 miscounts $countones of an expression, so each count takes a variable.
        stored_word = cells[address * 16 +: 16];
        discharging = $countones(stored_word);
        if (boosted)
          book(READ_VCC_PJ + discharging * DISCHARGE_BIT_VCC_PJ,
               READ_VBOOST_PJ + discharging * DISCHARGE_BIT_VBOOST_PJ);
        else unbooked = unbooked + 1;
`endif
      end
    end else if (ce !== 1'b0) begin
      $display("subdra_model: unknown chip enable at %0.3f ns", edge_ns);
      q = 'x;
    end
  end

  // read data reaching Q inside the high phase
  always @(arrived_token)
    if (arrived_token == read_token && !read_done) begin
      q = read_word;
      read_done = 1'b1;
    end

  // The output latch closes and the write wordline falls on the falling edge: a read
  // that has not arrived leaves the complement of its word on Q, and a write that has
  // not settled is lost.
  always @(negedge clk) begin
    if (reading && !read_done) begin
      if ($realtime - edge_ns + TIE_NS >= read_delay_ns)
        q = read_word;
      else
        q = ~cells[address * 16 +: 16];
      read_done = 1'b1;
    end
    if (writing && access_ok && $realtime - edge_ns + TIE_NS >= write_settle_ns)
      cells[address * 16 +: 16] = data;
`ifdef SUBDRA_ENERGY
    if (reading && boosted)
      book(RECHARGE_VCC_PJ + discharging * RECHARGE_BIT_VCC_PJ,
           RECHARGE_VBOOST_PJ + discharging * RECHARGE_BIT_VBOOST_PJ);
    if (writing && boosted)
      book(WRITE_LOW_VCC_PJ, WRITE_LOW_VBOOST_PJ);
`endif
    reading = 1'b0;
    writing = 1'b0;
  end

`ifdef SUBDRA_ENERGY
  // Every address pin that changes moves its latch and the predecoders. The data latches
  // are shut in the low phase ahead of a read, so a data pin books its part only when an
  // open latch takes a new value.
  always @(a) begin
    address_toggled = a ^ address_before;
    book($countones(address_toggled) * ADDRESS_BIT_VCC_PJ, $countones(address_toggled) * ADDRESS_BIT_VBOOST_PJ);
    address_before = a;
  end

  always @(d or ce or we or clk)
    if (clk !== 1'b1 && !(ce === 1'b1 && we === 1'b0)) begin
      data_toggled = d ^ data_before;
      book($countones(data_toggled) * DATA_BIT_VCC_PJ, $countones(data_toggled) * DATA_BIT_VBOOST_PJ);
      data_before = d;
    end

  // Supplies settle after the written word has landed, so that the step moves its ones.
  always @(negedge clk or ce or we or boost_off)
    if (clk !== 1'b1) begin
      #(LATCH_OPEN_NS);
      if (clk !== 1'b1) settle_supplies;
    end
`endif

endmodule

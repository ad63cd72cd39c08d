* Critical read path: one column with its row path, control, sense and output latch
* Needs column_loads.cir beside it for the other 15 columns.
* Needs .param vread, boost_off and boost. Row 0 holds 1, row 1 holds 0 and the other rows
* hold 1. The bench reads row 1 (the complement) on the edge at 10 ns and row 0 on the edge
* at 30 ns.

.param vbr={min(vread+boost, 1.95)}
.param tr=0.2n

* rails through their source resistance, already up at the operating point so that the
* stored word holds
Vvcc vcc_src 0 {vread}
Rvcc vcc_src vcc 1
Vvboost vboost_src 0 {vbr}
Rvboost vboost_src vboost 1

* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(vnw)={vbr} v(roff)=0 v(roff_n)={vbr}

* clock, 10 ns high; inputs move on the falling edge
Vclk clk_src 0 pwl(0 0 10n 0 '10n+tr' {vread} 20n {vread} '20n+tr' 0 30n 0 '30n+tr' {vread} 40n {vread} '40n+tr' 0)
Rclk clk_src clk 100
Vce ce_src 0 {vread}
Rce ce_src ce 100
Va0 a0_src 0 pwl(0 {vread} 20.5n {vread} '20.5n+tr' 0)
Ra0 a0_src a0 100
Vboff boff_src 0 {boost_off*vread}
Rboff boff_src boost_off 100
Rrail_off rail_off 0 100
Rwe we 0 100
Ra1 a1 0 100
Ra2 a2 0 100
Ra3 a3 0 100
Rd d 0 100

.include critical_column.cir

* Stored word: row 0 holds 1 and row 1 holds 0. Rows 2 to 15 hold 1, which turns their
* read drivers on and reads slower than holding 0 (design notes). Every cell is preset
* through the node that holds 0, by the extracted column's flat names. The output latch
* starts holding 1, so the complement read must pull Q down and shows how long Q holds.
.ic v(xout.x)=0 v(xcolumn.xcell0_qb)=0 v(xcolumn.xcell1_q)=0 v(xcolumn.xcell2_qb)=0 v(xcolumn.xcell3_qb)=0
+ v(xcolumn.xcell4_qb)=0 v(xcolumn.xcell5_qb)=0 v(xcolumn.xcell6_qb)=0 v(xcolumn.xcell7_qb)=0
+ v(xcolumn.xcell8_qb)=0 v(xcolumn.xcell9_qb)=0 v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell11_qb)=0
+ v(xcolumn.xcell12_qb)=0 v(xcolumn.xcell13_qb)=0 v(xcolumn.xcell14_qb)=0 v(xcolumn.xcell15_qb)=0

.tran 0.1n 50n

.control
set num_threads=1
save clk rwl0 so q ren vcc vwl
run

* levels just before the measured read
meas tran vcc_read find v(vcc) at=28n
meas tran vwl_read find v(vwl) at=28n
let vcc_half = vcc_read / 2
let vwl_half = vwl_read / 2

meas tran t_clock find time when v(clk)=vcc_half rise=1 from=29n

* The complement is judged where the output latch closes, as REN falls. A failed measure
* keeps its old value, so a latch that never closes leaves the complement unread.
let t_latch_close = 0
meas tran t_latch_close find time when v(ren)=vcc_half fall=1 from=19n to=29n
let q_complement = vcc_read
if t_latch_close > 0
  meas tran q_complement find v(q) at=$&t_latch_close
end
meas tran q_final find v(q) at=49n
let t_clock_ns = t_clock * 1e9
let q_complement_ok = q_complement lt vcc_half
let q_final_ok = q_final gt vcc_half
echo "t_clock_ns = $&t_clock_ns"
echo "q_complement_ok = $&q_complement_ok"
echo "q_final_ok = $&q_final_ok"

* Q holds the word before only until the latch opens on the next read
let t_q_released = 0
meas tran t_clock_first find time when v(clk)=vcc_half rise=1 from=9n
meas tran t_q_released find time when v(q)=vcc_half fall=1 from=9n to=20n
if t_q_released > 0
  let output_hold_ns = (t_q_released - t_clock_first) * 1e9
  echo "output_hold_ns = $&output_hold_ns"
end

* stage times, each may find nothing
meas tran t_wordline find time when v(rwl0)=vwl_half rise=1 from=29n
let t_wordline_ns = t_wordline * 1e9
echo "t_wordline_ns = $&t_wordline_ns"
meas tran t_sense find time when v(so)=vcc_half rise=1 from=29n
let t_sense_ns = t_sense * 1e9
echo "t_sense_ns = $&t_sense_ns"
meas tran t_output find time when v(q)=vcc_half rise=1 from=29n
let t_output_ns = t_output * 1e9
echo "t_output_ns = $&t_output_ns"
meas tran vwl_low min v(vwl) from=29n to=36n
meas tran rwl_at_trip find v(rwl0) when v(so)=vcc_half rise=1 from=29n
let delay_ns = t_output_ns - t_clock_ns
let periphery_ns = t_wordline_ns - t_clock_ns + t_output_ns - t_sense_ns
let discharge_ns = t_sense_ns - t_wordline_ns
let vwl_min_v = vwl_low
let rwl_at_trip_v = rwl_at_trip
echo "delay_ns = $&delay_ns"
echo "periphery_ns = $&periphery_ns"
echo "discharge_ns = $&discharge_ns"
echo "vwl_min_v = $&vwl_min_v"
echo "rwl_at_trip_v = $&rwl_at_trip_v"
echo "deck_done = 1"
.endc

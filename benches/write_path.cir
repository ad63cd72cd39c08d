* Critical write path: one column with its row path, written with a 6 ns high phase
* Needs column_loads.cir beside it for the other 15 columns, and .param vwrite,
* boost_off and boost. Row 0 holds 0 and is written with 1 on the edge at 10 ns, row 1
* holds 1 and is written with 0 on the edge at 30 ns.

.param vbw={min(vwrite+boost, 1.95)}
.param tr=0.2n

* rails through their source resistance, already up at the operating point so that the
* stored word holds
Vvcc vcc_src 0 {vwrite}
Rvcc vcc_src vcc 1
Vvboost vboost_src 0 {vbw}
Rvboost vboost_src vboost 1

* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(vnw)={vbw} v(roff)=0 v(roff_n)={vbw}

* clock, 6 ns high; inputs move on the falling edge
Vclk clk_src 0 pwl(0 0 10n 0 '10n+tr' {vwrite} 16n {vwrite} '16n+tr' 0 30n 0 '30n+tr' {vwrite} 36n {vwrite} '36n+tr' 0)
Rclk clk_src clk 100
Vce ce_src 0 {vwrite}
Rce ce_src ce 100
Vwe we_src 0 {vwrite}
Rwe we_src we 100
Va0 a0_src 0 pwl(0 0 16.5n 0 '16.5n+tr' {vwrite})
Ra0 a0_src a0 100
Vd d_src 0 pwl(0 {vwrite} 16.5n {vwrite} '16.5n+tr' 0)
Rd d_src d 100
Vboff boff_src 0 {boost_off*vwrite}
Rboff boff_src boost_off 100
Rrail_off rail_off 0 100
Ra1 a1 0 100
Ra2 a2 0 100
Ra3 a3 0 100

.include critical_column.cir

* Stored word: row 0 holds 0, row 1 and rows 2 to 15 hold 1. Every cell is preset through
* the node that holds 0, by the extracted column's flat names.
.ic v(xcolumn.xcell0_q)=0 v(xcolumn.xcell1_qb)=0 v(xcolumn.xcell2_qb)=0 v(xcolumn.xcell3_qb)=0
+ v(xcolumn.xcell4_qb)=0 v(xcolumn.xcell5_qb)=0 v(xcolumn.xcell6_qb)=0 v(xcolumn.xcell7_qb)=0
+ v(xcolumn.xcell8_qb)=0 v(xcolumn.xcell9_qb)=0 v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell11_qb)=0
+ v(xcolumn.xcell12_qb)=0 v(xcolumn.xcell13_qb)=0 v(xcolumn.xcell14_qb)=0 v(xcolumn.xcell15_qb)=0

.tran 0.1n 50n

.control
set num_threads=1
save clk vcc wwl0 wwl1 xcolumn.xcell0_q xcolumn.xcell0_qb xcolumn.xcell1_q xcolumn.xcell1_qb
run

meas tran vcc_write find v(vcc) at=8n
let vcc_half = vcc_write / 2
let high_mark = 0.9 * vcc_write
let low_mark = 0.1 * vcc_write

meas tran t_clock_one find time when v(clk)=vcc_half rise=1 from=9n
meas tran t_clock_zero find time when v(clk)=vcc_half rise=1 from=29n
let t_clock_one_ns = t_clock_one * 1e9
let t_clock_zero_ns = t_clock_zero * 1e9
echo "t_clock_one_ns = $&t_clock_one_ns"
echo "t_clock_zero_ns = $&t_clock_zero_ns"

* data kept once the wordline has fallen
meas tran q_one find v(xcolumn.xcell0_q) at=28n
meas tran q_zero find v(xcolumn.xcell1_q) at=49n
let kept_one_ok = q_one gt vcc_half
let kept_zero_ok = q_zero lt vcc_half
echo "kept_one_ok = $&kept_one_ok"
echo "kept_zero_ok = $&kept_zero_ok"

* node crossings, each may find nothing
meas tran t_one_up find time when v(xcolumn.xcell0_q)=high_mark rise=1 from=9n to=28n
let t_one_up_ns = t_one_up * 1e9
echo "t_one_up_ns = $&t_one_up_ns"
meas tran t_one_down find time when v(xcolumn.xcell0_qb)=low_mark fall=1 from=9n to=28n
let t_one_down_ns = t_one_down * 1e9
echo "t_one_down_ns = $&t_one_down_ns"
meas tran t_zero_down find time when v(xcolumn.xcell1_q)=low_mark fall=1 from=29n to=49n
let t_zero_down_ns = t_zero_down * 1e9
echo "t_zero_down_ns = $&t_zero_down_ns"
meas tran t_zero_up find time when v(xcolumn.xcell1_qb)=high_mark rise=1 from=29n to=49n
let t_zero_up_ns = t_zero_up * 1e9
echo "t_zero_up_ns = $&t_zero_up_ns"

* Storage nodes where the write wordline falls through half its own level, Q less QB
* for the 1 and QB less Q for the 0. Neither margin is printed when the wordline never
* rose above VCC/2 or never fell again, so such a write fails.
let wwl_one_top = 0
let t_wwl_one_fall = 0
meas tran wwl_one_top max v(wwl0) from=9n to=28n
let wwl_one_half = wwl_one_top / 2
if wwl_one_top gt vcc_half
  meas tran t_wwl_one_fall find time when v(wwl0)=wwl_one_half fall=1 from=9n to=28n
end
if t_wwl_one_fall gt 0
  meas tran q_wwl_one find v(xcolumn.xcell0_q) at=$&t_wwl_one_fall
  meas tran qb_wwl_one find v(xcolumn.xcell0_qb) at=$&t_wwl_one_fall
  let flip_one_v = q_wwl_one - qb_wwl_one
  let t_wwl_one_ns = t_wwl_one_fall * 1e9
  echo "flip_one_v = $&flip_one_v"
  echo "t_wwl_one_ns = $&t_wwl_one_ns"
end

let wwl_zero_top = 0
let t_wwl_zero_fall = 0
meas tran wwl_zero_top max v(wwl1) from=29n to=49n
let wwl_zero_half = wwl_zero_top / 2
if wwl_zero_top gt vcc_half
  meas tran t_wwl_zero_fall find time when v(wwl1)=wwl_zero_half fall=1 from=29n to=49n
end
if t_wwl_zero_fall gt 0
  meas tran q_wwl_zero find v(xcolumn.xcell1_q) at=$&t_wwl_zero_fall
  meas tran qb_wwl_zero find v(xcolumn.xcell1_qb) at=$&t_wwl_zero_fall
  let flip_zero_v = qb_wwl_zero - q_wwl_zero
  let t_wwl_zero_ns = t_wwl_zero_fall * 1e9
  echo "flip_zero_v = $&flip_zero_v"
  echo "t_wwl_zero_ns = $&t_wwl_zero_ns"
end
echo "deck_done = 1"
.endc

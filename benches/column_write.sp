Subdra column write of a 1 and a 0 into row 0

.include $ROOT/spice/column.spice

.param vbst = {min(vdd + boost, 1.95)}

* rails
vvcc vcc_source 0 {vdd}
rvcc vcc_source VCC 0.5
vvbst vbst_source 0 {vbst}
rvbst vbst_source VBOOST 1
* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(VNW)={vbst} v(ROFF)=0 v(ROFF_N)={vbst}

* column under test
xcol RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ WWL0 WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ PRE_N D WEN GCC GBST SO VCC VBOOST VNW 0 column
xso SO 0 0 VCC VCC SO_NEXT sky130_fd_sc_hd__inv_1

* cycles start at 8 and 28 ns with a 10 ns high phase: write 1, then write 0
.ic v(xcol.xcell0.Q)=0 v(xcol.xcell0.QB)={vdd}
.ic v(xcol.xcell1.Q)={vdd} v(xcol.xcell1.QB)=0
.ic v(xcol.xcell2.Q)={vdd} v(xcol.xcell2.QB)=0
.ic v(xcol.xcell3.Q)={vdd} v(xcol.xcell3.QB)=0
.ic v(xcol.xcell4.Q)={vdd} v(xcol.xcell4.QB)=0
.ic v(xcol.xcell5.Q)={vdd} v(xcol.xcell5.QB)=0
.ic v(xcol.xcell6.Q)={vdd} v(xcol.xcell6.QB)=0
.ic v(xcol.xcell7.Q)={vdd} v(xcol.xcell7.QB)=0
.ic v(xcol.xcell8.Q)={vdd} v(xcol.xcell8.QB)=0
.ic v(xcol.xcell9.Q)={vdd} v(xcol.xcell9.QB)=0
.ic v(xcol.xcell10.Q)={vdd} v(xcol.xcell10.QB)=0
.ic v(xcol.xcell11.Q)={vdd} v(xcol.xcell11.QB)=0
.ic v(xcol.xcell12.Q)={vdd} v(xcol.xcell12.QB)=0
.ic v(xcol.xcell13.Q)={vdd} v(xcol.xcell13.QB)=0
.ic v(xcol.xcell14.Q)={vdd} v(xcol.xcell14.QB)=0
.ic v(xcol.xcell15.Q)={vdd} v(xcol.xcell15.QB)=0

* write wordline 0 and its 80 um line
vwwl wwl_source 0 pwl(0 {vbst} 8.4n {vbst} 8.5n 0 18n 0 18.1n {vbst} 28.4n {vbst} 28.5n 0 38n 0 38.1n {vbst})
rwwl wwl_source wwl_in 100
xwwl wwl_in 0 0 VBOOST VBOOST WWL0 sky130_fd_sc_hd__inv_4
* 80 um of 0.14 um met1 at 0.104 fF/um
cwwl WWL0 0 8.3f
* pass gates of the 15 other cells on the row
xwl1 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl2 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl3 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl4 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl5 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl6 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl7 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl8 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl9 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl10 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl11 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl12 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl13 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl14 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl15 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl16 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl17 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl18 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl19 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl20 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl21 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl22 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl23 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl24 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl25 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl26 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl27 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl28 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl29 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xwl30 0 WWL0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* idle wordlines
xwwlo VBOOST 0 0 VBOOST VBOOST WWL_OFF sky130_fd_sc_hd__inv_4
xrwlo VBOOST 0 0 VBOOST VBOOST RWL_OFF sky130_fd_sc_hd__inv_4

* precharge, released in every high phase
vpre pre_source 0 pwl(0 0 8n 0 8.1n {vdd} 18.5n {vdd} 18.6n 0 28n 0 28.1n {vdd} 38.5n {vdd} 38.6n 0)
rpre pre_source pre_in 100
xpre pre_in 0 0 VCC VCC PRE_N sky130_fd_sc_hd__buf_2

* write data and enable
vd d_source 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
rd d_source D 1k
vwen wen_source 0 pwl(0 0 8.2n 0 8.3n {vdd} 18n {vdd} 18.1n 0 28.2n 0 28.3n {vdd} 38n {vdd} 38.1n 0)
rwen wen_source wen_in 100
xwen wen_in 0 0 VCC VCC WEN sky130_fd_sc_hd__buf_2

* cell supply goes up to VBOOST and back to VCC before the first write
vin in_source 0 pwl(0 0 0.5n 0 0.6n {vdd} 4n {vdd} 4.1n 0)
rin in_source IN 1k
rrail_off RAIL_OFF 0 100
xwell RAIL_OFF ROFF ROFF_N VCC VBOOST VNW 0 well_selector
xshift IN ROFF ROFF_N GCC GBST VCC VBOOST VNW 0 split_shifter

.control
set num_threads=1
save WEN IN VCC VBOOST xcol.VCS xcol.xcell0.Q xcol.xcell0.QB
tran 10p 40n

meas tran vcc_level find v(VCC) at=7n
let vcc_half = vcc_level / 2
let vcc_high = vcc_level * 0.9
let vcc_low = vcc_level * 0.1

* write 1
meas tran t_wen1 when v(WEN)=vcc_half rise=1 from=8n to=18n
meas tran t_flip1 when v(xcol.xcell0.Q)=v(xcol.xcell0.QB) from=8n to=18n
meas tran t_rise1 when v(xcol.xcell0.Q)=vcc_high rise=1 from=8n to=28n
meas tran t_fall1 when v(xcol.xcell0.QB)=vcc_low fall=1 from=8n to=28n

* write 0
meas tran t_wen0 when v(WEN)=vcc_half rise=1 from=28n to=38n
meas tran t_flip0 when v(xcol.xcell0.Q)=v(xcol.xcell0.QB) from=28n to=38n
meas tran t_rise0 when v(xcol.xcell0.QB)=vcc_high rise=1 from=28n to=40n
meas tran t_fall0 when v(xcol.xcell0.Q)=vcc_low fall=1 from=28n to=40n

let settle1 = (t_rise1 + t_fall1 + abs(t_rise1 - t_fall1)) / 2 - t_wen1
let settle0 = (t_rise0 + t_fall0 + abs(t_rise0 - t_fall0)) / 2 - t_wen0
let settle_ns = (settle1 + settle0 + abs(settle1 - settle0)) / 2 * 1e9
let flip1 = t_flip1 - t_wen1
let flip0 = t_flip0 - t_wen0
let flip_ns = (flip1 + flip0 + abs(flip1 - flip0)) / 2 * 1e9
echo "settle_ns = $&settle_ns"
echo "flip_ns = $&flip_ns"

* cell supply settling both ways, and its droop while the cell flips
meas tran vbst_level find v(VBOOST) at=3.9n
meas tran t_in_rise when v(IN)=vcc_half rise=1
meas tran t_vcs_rise when v(xcol.VCS)=vbst_level-0.01 rise=1 from=0.5n to=4n
meas tran t_in_fall when v(IN)=vcc_half fall=1
meas tran t_vcs_fall when v(xcol.VCS)=vcc_level+0.01 fall=1 from=4n to=8n
let vcs_up = t_vcs_rise - t_in_rise
let vcs_down = t_vcs_fall - t_in_fall
let vcs_settle_ns = (vcs_up + vcs_down + abs(vcs_up - vcs_down)) / 2 * 1e9
meas tran vcs_min min v(xcol.VCS) from=8n to=40n
let vcs_droop_mv = (vcc_level - vcs_min) * 1000
echo "vcs_settle_ns = $&vcs_settle_ns"
echo "vcs_droop_mv = $&vcs_droop_mv"
.endc

.end

Subdra column read of a 1 and a 0 from row 0, boosted and unboosted

.include $ROOT/spice/column.spice

* boosted = 1 raises RWL and VCS to VBOOST, 0 holds them at VCC as BOOST_OFF does
.param boosted = 1
.param vbst = {min(vdd + boost, 1.95)}
.param vwl = {boosted > 0.5 ? vbst : vdd}
.param sel = {boosted > 0.5 ? vdd : 0}

* rails
vvcc vcc_source 0 {vdd}
rvcc vcc_source VCC 0.5
vvbst vbst_source 0 {vbst}
rvbst vbst_source VBOOST 1
* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(VNW)={vbst} v(ROFF)=0 v(ROFF_N)={vbst}
vvwl vwl_source 0 {vwl}
rvwl vwl_source VWL 1

* column under test
xcol RWL0 RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ WWL0 WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ PRE_N D WEN GCC GBST SO VCC VBOOST VNW 0 column

* sense load
xso SO 0 0 VCC VCC SO_NEXT sky130_fd_sc_hd__inv_1

* cycles start at 2, 22, 42 and 62 ns with a 10 ns high phase:
* write 1 into row 0, read it, write 0 into row 0, read it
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

* read wordline 0 and its 80 um line
vrwl rwl_source 0 pwl(0 {vwl} 22.4n {vwl} 22.5n 0 32n 0 32.1n {vwl} 62.4n {vwl} 62.5n 0 72n 0 72.1n {vwl})
rrwl rwl_source rwl_in 100
xrwl rwl_in 0 0 VWL VWL RWL0 sky130_fd_sc_hd__inv_4
* 80 um of 0.14 um met1 at 0.104 fF/um
crwl RWL0 0 8.3f
* read stack gates of the 15 other cells on the row
xrl1 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl2 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl3 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl4 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl5 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl6 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl7 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl8 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl9 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl10 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl11 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl12 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl13 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl14 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl15 0 RWL0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

* write wordline 0, high in both write cycles
vwwl wwl_source 0 pwl(0 {vbst} 2.4n {vbst} 2.5n 0 12n 0 12.1n {vbst} 42.4n {vbst} 42.5n 0 52n 0 52.1n {vbst})
rwwl wwl_source wwl_in 100
xwwl wwl_in 0 0 VBOOST VBOOST WWL0 sky130_fd_sc_hd__inv_4
* 80 um of 0.14 um met1 at 0.104 fF/um
cwwl WWL0 0 8.3f

* the other rows hold 1 so that their stacks leak onto RBL while a 0 is read
xwwlo VBOOST 0 0 VBOOST VBOOST WWL_OFF sky130_fd_sc_hd__inv_4
xrwlo VWL 0 0 VWL VWL RWL_OFF sky130_fd_sc_hd__inv_4

* precharge, released in every high phase
vpre pre_source 0 pwl(0 0 2n 0 2.1n {vdd} 12.6n {vdd} 12.7n 0 22n 0 22.1n {vdd} 32.5n {vdd} 32.6n 0 42n 0 42.1n {vdd} 52.5n {vdd} 52.6n 0 62n 0 62.1n {vdd} 72.5n {vdd} 72.6n 0)
rpre pre_source pre_in 100
xpre pre_in 0 0 VCC VCC PRE_N sky130_fd_sc_hd__buf_2

* write data and enable
vd d_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
rd d_source D 1k
vwen wen_source 0 pwl(0 0 2.2n 0 2.3n {vdd} 12n {vdd} 12.1n 0 42.2n 0 42.3n {vdd} 52n {vdd} 52.1n 0)
rwen wen_source wen_in 100
xwen wen_in 0 0 VCC VCC WEN sky130_fd_sc_hd__buf_2

* cell supply select, switched in the low phase before each cycle
vin in_source 0 pwl(0 0 13n 0 13.1n {sel} 32.5n {sel} 32.6n 0 53n 0 53.1n {sel})
rin in_source IN 1k
rrail_off RAIL_OFF 0 100
xwell RAIL_OFF ROFF ROFF_N VCC VBOOST VNW 0 well_selector
xshift IN ROFF ROFF_N GCC GBST VCC VBOOST VNW 0 split_shifter

.control
set num_threads=1
save RWL0 SO IN VCC VWL VBOOST xcol.RBL xcol.VCS
tran 10p 74n

meas tran vcc_level find v(VCC) at=20n
meas tran vwl_level find v(VWL) at=20n
let vcc_half = vcc_level / 2
let vwl_half = vwl_level / 2

meas tran t_rwl when v(RWL0)=vwl_half rise=1 from=22n to=32n
meas tran t_so when v(SO)=vcc_half rise=1 from=22n to=32n
let discharge_ns = (t_so - t_rwl) * 1e9
echo "discharge_ns = $&discharge_ns"

meas tran so_hold max v(SO) from=62n to=72n
meas tran rbl_hold min v(xcol.RBL) from=62n to=72n
let hold_ok = so_hold lt vcc_half
let rbl_hold_mv = rbl_hold * 1000
echo "hold_ok = $&hold_ok"
echo "rbl_hold_mv = $&rbl_hold_mv"
.endc

.end

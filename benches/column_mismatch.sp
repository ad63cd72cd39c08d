Subdra column alone: boosted read of a stored 1, RWL0 rising to SO crossing VCC/2

.param vbst = {min(vdd + boost, 1.95)}

* rails through their source resistance; VWL is the wordline rail at VBOOST
vvcc vcc_source 0 {vdd}
rvcc vcc_source VCC 0.5
vvbst vbst_source 0 {vbst}
rvbst vbst_source VBOOST 1
* the well selector is not part of this deck, so VNW sits on the VBOOST source
rvnw vbst_source VNW 1
vvwl vwl_source 0 {vbst}
rvwl vwl_source VWL 1
rvss VSS 0 0.5

* column under test
xcol RWL0 RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF RWL_OFF
+ WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF WWL_OFF
+ PRE_N D WEN GCC GBST SO VCC VBOOST VNW VSS column

* Row 0 holds 1 and so do the other rows, whose read drivers are then on. The two
* patterns differ by under 1 ps at ss_cold, this one being the slower.
.ic v(xcol.xcell0_q)={vbst} v(xcol.xcell0_qb)=0
.ic v(xcol.xcell1_q)={vbst} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)={vbst} v(xcol.xcell2_qb)=0
.ic v(xcol.xcell3_q)={vbst} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)={vbst} v(xcol.xcell4_qb)=0
.ic v(xcol.xcell5_q)={vbst} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)={vbst} v(xcol.xcell6_qb)=0
.ic v(xcol.xcell7_q)={vbst} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)={vbst} v(xcol.xcell8_qb)=0
.ic v(xcol.xcell9_q)={vbst} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)={vbst} v(xcol.xcell10_qb)=0
.ic v(xcol.xcell11_q)={vbst} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)={vbst} v(xcol.xcell12_qb)=0
.ic v(xcol.xcell13_q)={vbst} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)={vbst} v(xcol.xcell14_qb)=0
.ic v(xcol.xcell15_q)={vbst} v(xcol.xcell15_qb)=0

* cell supply already switched to VBOOST, as in the low phase before a read
xgcc 0 VSS VSS VBOOST VBOOST GCC sky130_fd_sc_hd__inv_2
xgbst VBOOST VSS VSS VBOOST VBOOST GBST sky130_fd_sc_hd__inv_2

* precharge released at 4 ns
vpre pre_source 0 pwl(0 0 4n 0 4.1n {vdd})
rpre pre_source pre_in 100
xpre pre_in VSS VSS VCC VCC PRE_N sky130_fd_sc_hd__buf_2

* Read wordline 0 rises at 5 ns. The wordline driver's 10 um pull-up is nearer an
* inv_12 than an inv_4, since the kit cells' PMOS are high-threshold.
vrwl rwl_source 0 pwl(0 {vbst} 5n {vbst} 5.1n 0)
rrwl rwl_source rwl_in 100
xrwl rwl_in VSS VSS VWL VWL RWL0 sky130_fd_sc_hd__inv_12

* RWL0 also crosses the other 15 columns: their read access gates, and 15 times
* the 1.5 fF that this column's extracted RWL0 carries
xrl1 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl2 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl3 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl4 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl5 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl6 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl7 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl8 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl9 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl10 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl11 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl12 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl13 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl14 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
xrl15 VSS RWL0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
crwl_wire RWL0 VSS 22f

* the other rows' wordlines held low by their drivers
xrwlo VWL VSS VSS VWL VWL RWL_OFF sky130_fd_sc_hd__inv_4
xwwlo VBOOST VSS VSS VBOOST VBOOST WWL_OFF sky130_fd_sc_hd__inv_4

* write driver idle
rwen WEN VSS 1k
rd D VSS 1k

* SO into its output latch, transparent from 4.5 ns, and Q into a gate. The latch
* comes from its netlist here: listed in the configuration without a layout, it
* would make the row a schematic result.
vren ren_source 0 pwl(0 0 4.5n 0 4.6n {vdd})
rren ren_source ren_in 100
xren ren_in VSS VSS VCC VCC REN sky130_fd_sc_hd__buf_2
.include $ROOT/build/netlist/output_latch.spice
xout SO REN Q VCC VSS output_latch
xqload Q VSS VSS VCC VCC Q_LOAD sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save RWL0 SO Q VCC VWL VBOOST
tran 10p 16n

meas tran vcc_level find v(VCC) at=4.9n
meas tran vwl_level find v(VWL) at=4.9n
let vcc_half = vcc_level / 2
let vwl_half = vwl_level / 2

meas tran t_rwl when v(RWL0)=vwl_half rise=1 from=5n
meas tran t_so when v(SO)=vcc_half rise=1 from=5n
let rwl_to_so_ns = (t_so - t_rwl) * 1e9
echo "rwl_to_so_ns = $&rwl_to_so_ns"

meas tran q_final find v(Q) at=16n
let q_read_ok = q_final gt vcc_half
echo "q_read_ok = $&q_read_ok"
.endc

.end

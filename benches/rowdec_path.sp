Subdra row decoder alone: address to read wordline, and the unselected wordlines

.include $ROOT/build/netlist/rail_switch.spice

.param vbst = {min(vdd+boost, 1.95)}

* supplies
VCCS vcc_src 0 {vdd}
RCC vcc_src VCC 1
VBST vbst_src 0 {vbst}
RBST vbst_src VBOOST 1
VSSS VSS 0 0

* VWL on VBOOST through the rail switch, its selects from kit inverters on VBOOST
VSELB selb_src 0 pwl(0 0 0.5n 0 0.7n {vbst})
RSELB selb_src selb 100
XIGB selb VSS VSS VBOOST VBOOST GBST sky130_fd_sc_hd__inv_1
XIGC VSS VSS VSS VBOOST VBOOST GCC sky130_fd_sc_hd__inv_1
XRS GCC GBST VWL VCC VBOOST VBOOST VSS rail_switch

* REN rises at 4 ns with row 0 addressed, LA0 then selects row 1 at 10 ns and row 0
* again at 15 ns. WEN and the other addresses stay low.
VREN ren_src 0 pwl(0 0 4n 0 4.15n {vdd})
VA0 a0_src 0 pwl(0 0 10n 0 10.15n {vdd} 15n {vdd} 15.15n 0)
RREN ren_src ren_in 100
RA0 a0_src a0_in 100
XBREN ren_in VSS VSS VCC VCC REN sky130_fd_sc_hd__buf_4
XBWEN VSS VSS VSS VCC VCC WEN sky130_fd_sc_hd__buf_4
XBA0 a0_in VSS VSS VCC VCC LA0 sky130_fd_sc_hd__buf_2
XBA1 VSS VSS VSS VCC VCC LA1 sky130_fd_sc_hd__buf_2
XBA2 VSS VSS VSS VCC VCC LA2 sky130_fd_sc_hd__buf_2
XBA3 VSS VSS VSS VCC VCC LA3 sky130_fd_sc_hd__buf_2

XDEC LA0 LA1 LA2 LA3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VCC VWL VSS rowdec

* Wordlines across 16 columns: 80 um of met1 at 0.89 ohm/um, then the read stack
* gates (16 of 0.42/1) or pass gates (32 of 0.5/0.15), and on RWL the 16 times 1.5 fF
* of wiring that the extracted column carries.
RRF0 RWL0 RWLF0 71
RRF1 RWL1 RWLF1 71
RRF2 RWL2 RWLF2 71
RRF3 RWL3 RWLF3 71
RRF4 RWL4 RWLF4 71
RRF5 RWL5 RWLF5 71
RRF6 RWL6 RWLF6 71
RRF7 RWL7 RWLF7 71
RRF8 RWL8 RWLF8 71
RRF9 RWL9 RWLF9 71
RRF10 RWL10 RWLF10 71
RRF11 RWL11 RWLF11 71
RRF12 RWL12 RWLF12 71
RRF13 RWL13 RWLF13 71
RRF14 RWL14 RWLF14 71
RRF15 RWL15 RWLF15 71
RWF0 WWL0 WWLF0 71
RWF1 WWL1 WWLF1 71
RWF2 WWL2 WWLF2 71
RWF3 WWL3 WWLF3 71
RWF4 WWL4 WWLF4 71
RWF5 WWL5 WWLF5 71
RWF6 WWL6 WWLF6 71
RWF7 WWL7 WWLF7 71
RWF8 WWL8 WWLF8 71
RWF9 WWL9 WWLF9 71
RWF10 WWL10 WWLF10 71
RWF11 WWL11 WWLF11 71
RWF12 WWL12 WWLF12 71
RWF13 WWL13 WWLF13 71
RWF14 WWL14 WWLF14 71
RWF15 WWL15 WWLF15 71
XLR0 VSS RWLF0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR0 RWLF0 VSS 24f
XLR1 VSS RWLF1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR1 RWLF1 VSS 24f
XLR2 VSS RWLF2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR2 RWLF2 VSS 24f
XLR3 VSS RWLF3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR3 RWLF3 VSS 24f
XLR4 VSS RWLF4 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR4 RWLF4 VSS 24f
XLR5 VSS RWLF5 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR5 RWLF5 VSS 24f
XLR6 VSS RWLF6 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR6 RWLF6 VSS 24f
XLR7 VSS RWLF7 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR7 RWLF7 VSS 24f
XLR8 VSS RWLF8 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR8 RWLF8 VSS 24f
XLR9 VSS RWLF9 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR9 RWLF9 VSS 24f
XLR10 VSS RWLF10 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR10 RWLF10 VSS 24f
XLR11 VSS RWLF11 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR11 RWLF11 VSS 24f
XLR12 VSS RWLF12 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR12 RWLF12 VSS 24f
XLR13 VSS RWLF13 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR13 RWLF13 VSS 24f
XLR14 VSS RWLF14 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR14 RWLF14 VSS 24f
XLR15 VSS RWLF15 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
CLR15 RWLF15 VSS 24f
XLW0 VSS WWLF0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW1 VSS WWLF1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW2 VSS WWLF2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW3 VSS WWLF3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW4 VSS WWLF4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW5 VSS WWLF5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW6 VSS WWLF6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW7 VSS WWLF7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW8 VSS WWLF8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW9 VSS WWLF9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW10 VSS WWLF10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW11 VSS WWLF11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW12 VSS WWLF12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW13 VSS WWLF13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW14 VSS WWLF14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLW15 VSS WWLF15 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=32 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'

.control
set num_threads=1
save v(VCC) v(VWL) v(LA0) v(RWLF0) v(RWLF1) v(RWLF2) v(RWLF3) v(RWLF4) v(RWLF5) v(RWLF6) v(RWLF7) v(RWLF8) v(RWLF9) v(RWLF10) v(RWLF11) v(RWLF12) v(RWLF13) v(RWLF14) v(RWLF15) v(WWLF0) v(WWLF1) v(WWLF2) v(WWLF3) v(WWLF4) v(WWLF5) v(WWLF6) v(WWLF7) v(WWLF8) v(WWLF9) v(WWLF10) v(WWLF11) v(WWLF12) v(WWLF13) v(WWLF14) v(WWLF15)
tran 10p 20n

meas tran vcc_level find v(VCC) at=9n
meas tran vwl_level find v(VWL) at=9.9n
let half = vcc_level/2
let high = 0.9*vwl_level

* the address rising selects row 1, falling selects row 0 again
meas tran t_addr_rise when v(LA0)=$&half rise=1 from=9n
meas tran t_rwl_rise when v(RWLF1)=$&high rise=1 from=9n
meas tran t_addr_fall when v(LA0)=$&half fall=1 from=14n
meas tran t_rwl_fall when v(RWLF0)=$&high rise=1 from=14n
let rise_ns = (t_rwl_rise - t_addr_rise)*1e9
let fall_ns = (t_rwl_fall - t_addr_fall)*1e9
let la_to_rwl_ns = max(rise_ns, fall_ns)

* every wordline that is never selected, from just before the first address edge
let window = time gt 9n
let unselected_max_v = 0
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF2) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF3) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF4) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF5) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF6) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF7) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF8) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF9) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF10) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF11) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF12) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF13) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF14) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(RWLF15) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF0) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF1) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF2) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF3) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF4) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF5) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF6) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF7) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF8) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF9) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF10) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF11) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF12) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF13) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF14) * window))
let unselected_max_v = max(unselected_max_v, vecmax(v(WWLF15) * window))

echo "la0_rise_to_rwl1_ns = $&rise_ns"
echo "la0_fall_to_rwl0_ns = $&fall_ns"
echo "la_to_rwl_ns = $&la_to_rwl_ns"
echo "unselected_max_v = $&unselected_max_v"
.endc

.end

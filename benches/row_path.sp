Subdra row path: row decoder, wordline drivers and rail switch

.include $ROOT/spice/rowdec.spice

.param vbst = {min(vdd+boost, 1.95)}
* boost_off = 1 moves VWL from VBOOST to VCC
.param boost_off = 0

* supplies
VCCS vcc_src 0 {vdd}
RCC vcc_src VCC 1
VBST vbst_src 0 {vbst}
RBST vbst_src VBOOST 1
VSSS VSS 0 0

* rail switch selects, inverted by kit cells on VBOOST
* Both switches start off and one turns on at 0.5 ns, as after power-up. The first
* cycle is left idle so that the rail has settled before the first access.
VSELB selb_src 0 pwl(0 0 0.5n 0 0.7n {vbst*(1-boost_off)})
VSELC selc_src 0 pwl(0 0 0.5n 0 0.7n {vbst*boost_off})
RSELB selb_src selb 100
RSELC selc_src selc 100
XIGB selb VSS VSS VBOOST VBOOST GBST sky130_fd_sc_hd__inv_1
XIGC selc VSS VSS VBOOST VBOOST GCC sky130_fd_sc_hd__inv_1
* the rail switch's well on VBOOST, where the well selector holds it in operation
XRS GCC GBST VWL VCC VBOOST VBOOST VSS rail_switch

* address and phase enables through kit buffers on VCC, addresses move in the low phase
VA0 a0_src 0 pwl(0n {vdd} 56n {vdd} 56.15n 0 96n 0 96.15n {vdd})
VA1 a1_src 0 pwl(0n 0 56n 0 56.15n {vdd} 76n {vdd} 76.15n 0 96n 0 96.15n {vdd})
VA2 a2_src 0 pwl(0n {vdd} 56n {vdd} 56.15n 0 96n 0 96.15n {vdd})
VA3 a3_src 0 pwl(0n 0 56n 0 56.15n {vdd} 76n {vdd} 76.15n 0 96n 0 96.15n {vdd})
VREN ren_src 0 pwl(0n 0 25n 0 25.15n {vdd} 33n {vdd} 33.15n 0 65n 0 65.15n {vdd} 73n {vdd} 73.15n 0 105n 0 105.15n {vdd} 113n {vdd} 113.15n 0)
VWEN wen_src 0 pwl(0n 0 45n 0 45.15n {vdd} 53n {vdd} 53.15n 0 85n 0 85.15n {vdd} 93n {vdd} 93.15n 0 125n 0 125.15n {vdd} 133n {vdd} 133.15n 0)
RA0 a0_src a0_in 100
RA1 a1_src a1_in 100
RA2 a2_src a2_in 100
RA3 a3_src a3_in 100
RREN ren_src ren_in 100
RWEN wen_src wen_in 100
XBA0 a0_in VSS VSS VCC VCC LA0 sky130_fd_sc_hd__buf_2
XBA1 a1_in VSS VSS VCC VCC LA1 sky130_fd_sc_hd__buf_2
XBA2 a2_in VSS VSS VCC VCC LA2 sky130_fd_sc_hd__buf_2
XBA3 a3_in VSS VSS VCC VCC LA3 sky130_fd_sc_hd__buf_2
XBREN ren_in VSS VSS VCC VCC REN sky130_fd_sc_hd__buf_4
XBWEN wen_in VSS VSS VCC VCC WEN sky130_fd_sc_hd__buf_4

XDEC LA0 LA1 LA2 LA3 REN WEN
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ VCC VWL VSS rowdec

* wordline far ends, 80 um of met1 0.14 um wide at 0.89 ohm/um (125 mohm/sq)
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

* cell loads, 16 read-stack gates (0.42/1) per RWL and 32 pass gates (0.5/0.15) per WWL
XLR0 VSS RWLF0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR1 VSS RWLF1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR2 VSS RWLF2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR3 VSS RWLF3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR4 VSS RWLF4 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR5 VSS RWLF5 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR6 VSS RWLF6 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR7 VSS RWLF7 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR8 VSS RWLF8 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR9 VSS RWLF9 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR10 VSS RWLF10 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR11 VSS RWLF11 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR12 VSS RWLF12 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR13 VSS RWLF13 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR14 VSS RWLF14 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
XLR15 VSS RWLF15 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)' nrd='0.29/W' nrs='0.29/W'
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
save v(VCC) v(REN) v(WEN) v(VWL) v(RWLF0) v(RWLF1) v(RWLF2) v(RWLF3) v(RWLF4) v(RWLF5) v(RWLF6) v(RWLF7) v(RWLF8) v(RWLF9) v(RWLF10) v(RWLF11) v(RWLF12) v(RWLF13) v(RWLF14) v(RWLF15) v(WWLF0) v(WWLF1) v(WWLF2) v(WWLF3) v(WWLF4) v(WWLF5) v(WWLF6) v(WWLF7) v(WWLF8) v(WWLF9) v(WWLF10) v(WWLF11) v(WWLF12) v(WWLF13) v(WWLF14) v(WWLF15)
* A 20 ps step stalls on the enable edges at some corners, so the step is 10 ps.
tran 10p 140n

meas tran vcc_level find v(VCC) at=4n
let half = vcc_level/2
let rwl_worst = 0
let wwl_worst = 0
let fall_worst = 0
let droop_worst = 0
let vwl_low = 10

* read row 5
meas tran vwl_pre1 find v(VWL) at=24.9n
let high = 0.9*vwl_pre1
let low = 0.1*vwl_pre1
meas tran en_rise1 when v(REN)=$&half rise=1 from=24n
meas tran wl_rise1 when v(RWLF5)=$&high rise=1 from=24n
meas tran en_fall1 when v(REN)=$&half fall=1 from=32n
meas tran wl_fall1 when v(RWLF5)=$&low fall=1 from=32n
meas tran vwl_min1 min v(VWL) from=24.9n to=28n
let delay = wl_rise1 - en_rise1
let fall = wl_fall1 - en_fall1
let rwl_worst = max(rwl_worst, delay)
let fall_worst = max(fall_worst, fall)
let droop_worst = max(droop_worst, vwl_pre1 - vwl_min1)
let vwl_low = min(vwl_low, vwl_min1)

* write row 5
meas tran vwl_pre2 find v(VWL) at=44.9n
let high = 0.9*vwl_pre2
let low = 0.1*vwl_pre2
meas tran en_rise2 when v(WEN)=$&half rise=1 from=44n
meas tran wl_rise2 when v(WWLF5)=$&high rise=1 from=44n
meas tran en_fall2 when v(WEN)=$&half fall=1 from=52n
meas tran wl_fall2 when v(WWLF5)=$&low fall=1 from=52n
meas tran vwl_min2 min v(VWL) from=44.9n to=48n
let delay = wl_rise2 - en_rise2
let fall = wl_fall2 - en_fall2
let wwl_worst = max(wwl_worst, delay)
let fall_worst = max(fall_worst, fall)

* read row 10
meas tran vwl_pre3 find v(VWL) at=64.9n
let high = 0.9*vwl_pre3
let low = 0.1*vwl_pre3
meas tran en_rise3 when v(REN)=$&half rise=1 from=64n
meas tran wl_rise3 when v(RWLF10)=$&high rise=1 from=64n
meas tran en_fall3 when v(REN)=$&half fall=1 from=72n
meas tran wl_fall3 when v(RWLF10)=$&low fall=1 from=72n
meas tran vwl_min3 min v(VWL) from=64.9n to=68n
let delay = wl_rise3 - en_rise3
let fall = wl_fall3 - en_fall3
let rwl_worst = max(rwl_worst, delay)
let fall_worst = max(fall_worst, fall)
let droop_worst = max(droop_worst, vwl_pre3 - vwl_min3)
let vwl_low = min(vwl_low, vwl_min3)

* write row 0
meas tran vwl_pre4 find v(VWL) at=84.9n
let high = 0.9*vwl_pre4
let low = 0.1*vwl_pre4
meas tran en_rise4 when v(WEN)=$&half rise=1 from=84n
meas tran wl_rise4 when v(WWLF0)=$&high rise=1 from=84n
meas tran en_fall4 when v(WEN)=$&half fall=1 from=92n
meas tran wl_fall4 when v(WWLF0)=$&low fall=1 from=92n
meas tran vwl_min4 min v(VWL) from=84.9n to=88n
let delay = wl_rise4 - en_rise4
let fall = wl_fall4 - en_fall4
let wwl_worst = max(wwl_worst, delay)
let fall_worst = max(fall_worst, fall)

* read row 15
meas tran vwl_pre5 find v(VWL) at=104.9n
let high = 0.9*vwl_pre5
let low = 0.1*vwl_pre5
meas tran en_rise5 when v(REN)=$&half rise=1 from=104n
meas tran wl_rise5 when v(RWLF15)=$&high rise=1 from=104n
meas tran en_fall5 when v(REN)=$&half fall=1 from=112n
meas tran wl_fall5 when v(RWLF15)=$&low fall=1 from=112n
meas tran vwl_min5 min v(VWL) from=104.9n to=108n
let delay = wl_rise5 - en_rise5
let fall = wl_fall5 - en_fall5
let rwl_worst = max(rwl_worst, delay)
let fall_worst = max(fall_worst, fall)
let droop_worst = max(droop_worst, vwl_pre5 - vwl_min5)
let vwl_low = min(vwl_low, vwl_min5)

* write row 15
meas tran vwl_pre6 find v(VWL) at=124.9n
let high = 0.9*vwl_pre6
let low = 0.1*vwl_pre6
meas tran en_rise6 when v(WEN)=$&half rise=1 from=124n
meas tran wl_rise6 when v(WWLF15)=$&high rise=1 from=124n
meas tran en_fall6 when v(WEN)=$&half fall=1 from=132n
meas tran wl_fall6 when v(WWLF15)=$&low fall=1 from=132n
meas tran vwl_min6 min v(VWL) from=124.9n to=128n
let delay = wl_rise6 - en_rise6
let fall = wl_fall6 - en_fall6
let wwl_worst = max(wwl_worst, delay)
let fall_worst = max(fall_worst, fall)

* wordlines above VWL/2 at once, after the idle cycle
let window = time gt 15n
let active = (v(RWLF0) gt v(VWL)/2) + (v(RWLF1) gt v(VWL)/2) + (v(RWLF2) gt v(VWL)/2) + (v(RWLF3) gt v(VWL)/2)
let active = active + (v(RWLF4) gt v(VWL)/2) + (v(RWLF5) gt v(VWL)/2) + (v(RWLF6) gt v(VWL)/2) + (v(RWLF7) gt v(VWL)/2)
let active = active + (v(RWLF8) gt v(VWL)/2) + (v(RWLF9) gt v(VWL)/2) + (v(RWLF10) gt v(VWL)/2) + (v(RWLF11) gt v(VWL)/2)
let active = active + (v(RWLF12) gt v(VWL)/2) + (v(RWLF13) gt v(VWL)/2) + (v(RWLF14) gt v(VWL)/2) + (v(RWLF15) gt v(VWL)/2)
let active = active + (v(WWLF0) gt v(VWL)/2) + (v(WWLF1) gt v(VWL)/2) + (v(WWLF2) gt v(VWL)/2) + (v(WWLF3) gt v(VWL)/2)
let active = active + (v(WWLF4) gt v(VWL)/2) + (v(WWLF5) gt v(VWL)/2) + (v(WWLF6) gt v(VWL)/2) + (v(WWLF7) gt v(VWL)/2)
let active = active + (v(WWLF8) gt v(VWL)/2) + (v(WWLF9) gt v(VWL)/2) + (v(WWLF10) gt v(VWL)/2) + (v(WWLF11) gt v(VWL)/2)
let active = active + (v(WWLF12) gt v(VWL)/2) + (v(WWLF13) gt v(VWL)/2) + (v(WWLF14) gt v(VWL)/2) + (v(WWLF15) gt v(VWL)/2)
let active_max = vecmax(active * window)

* highest level on a wordline that is never selected
let idle_max = 0
let idle_max = max(idle_max, vecmax(v(RWLF0) * window))
let idle_max = max(idle_max, vecmax(v(RWLF1) * window))
let idle_max = max(idle_max, vecmax(v(RWLF2) * window))
let idle_max = max(idle_max, vecmax(v(RWLF3) * window))
let idle_max = max(idle_max, vecmax(v(RWLF4) * window))
let idle_max = max(idle_max, vecmax(v(RWLF6) * window))
let idle_max = max(idle_max, vecmax(v(RWLF7) * window))
let idle_max = max(idle_max, vecmax(v(RWLF8) * window))
let idle_max = max(idle_max, vecmax(v(RWLF9) * window))
let idle_max = max(idle_max, vecmax(v(RWLF11) * window))
let idle_max = max(idle_max, vecmax(v(RWLF12) * window))
let idle_max = max(idle_max, vecmax(v(RWLF13) * window))
let idle_max = max(idle_max, vecmax(v(RWLF14) * window))
let idle_max = max(idle_max, vecmax(v(WWLF1) * window))
let idle_max = max(idle_max, vecmax(v(WWLF2) * window))
let idle_max = max(idle_max, vecmax(v(WWLF3) * window))
let idle_max = max(idle_max, vecmax(v(WWLF4) * window))
let idle_max = max(idle_max, vecmax(v(WWLF6) * window))
let idle_max = max(idle_max, vecmax(v(WWLF7) * window))
let idle_max = max(idle_max, vecmax(v(WWLF8) * window))
let idle_max = max(idle_max, vecmax(v(WWLF9) * window))
let idle_max = max(idle_max, vecmax(v(WWLF10) * window))
let idle_max = max(idle_max, vecmax(v(WWLF11) * window))
let idle_max = max(idle_max, vecmax(v(WWLF12) * window))
let idle_max = max(idle_max, vecmax(v(WWLF13) * window))
let idle_max = max(idle_max, vecmax(v(WWLF14) * window))

let wl_delay_ns = rwl_worst*1e9
let wwl_delay_ns = wwl_worst*1e9
let wl_fall_ns = fall_worst*1e9
let vwl_droop_mv = droop_worst*1e3
let wl_idle_mv = idle_max*1e3
echo "wl_delay_ns = $&wl_delay_ns"
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "wl_fall_ns = $&wl_fall_ns"
echo "vwl_min_v = $&vwl_low"
echo "vwl_droop_mv = $&vwl_droop_mv"
echo "wordlines_high_max = $&active_max"
echo "wl_idle_mv = $&wl_idle_mv"
.endc

.end

Subdra control: read, write and retention cycles with the real loads

.include $ROOT/spice/control.spice

* supplies, with the control and the two latch groups on their own meters
VCCS VCC 0 {vdd}
VSSS VSS 0 0
VMCTL VCC VCC_CTL 0
VMOUT VCC VCC_OUT 0
VMDATA VCC VCC_DATA 0

* clock and inputs, 150 ps edges behind 100 ohm
VCLK clk_src 0 pwl(0n 0 9.925n 0 10.075n {vdd} 19.925n {vdd} 20.075n 0 29.925n 0 30.075n {vdd} 39.925n {vdd} 40.075n 0 49.925n 0 50.075n {vdd} 59.925n {vdd} 60.075n 0 69.925n 0 70.075n {vdd} 75.925n {vdd} 76.075n 0 89.925n 0 90.075n {vdd} 95.925n {vdd} 96.075n 0 109.925n 0 110.075n {vdd} 115.925n {vdd} 116.075n 0 129.925n 0 130.075n {vdd} 135.925n {vdd} 136.075n 0 149.925n 0 150.075n {vdd} 155.925n {vdd} 156.075n 0)
RCLK clk_src CLK 100
VCE ce_src 0 pwl(0n 0 5.85n 0 6n {vdd} 11n {vdd} 11.15n 0 25.85n 0 26n {vdd} 31n {vdd} 31.15n 0 51n 0 51.15n {vdd} 71n {vdd} 71.15n 0 85.85n 0 86n {vdd} 91n {vdd} 91.15n 0 111n 0 111.15n {vdd} 131n {vdd} 131.15n 0 145.85n 0 146n {vdd} 151n {vdd} 151.15n 0)
RCE ce_src CE 100
VWE we_src 0 pwl(0n {vdd} 5.85n {vdd} 6n 0 11n 0 11.15n {vdd} 31n {vdd} 31.15n 0 51n 0 51.15n {vdd} 65.85n {vdd} 66n 0 71n 0 71.15n {vdd} 91n {vdd} 91.15n 0 105.85n 0 106n {vdd} 111n {vdd} 111.15n 0 131n 0 131.15n {vdd} 145.85n {vdd} 146n 0)
RWE we_src WE 100
VBOOST_OFF boost_off_src 0 pwl(0n {vdd} 5.85n {vdd} 6n 0 11n 0 11.15n {vdd} 25.85n {vdd} 26n 0 31n 0 31.15n {vdd} 45.85n {vdd} 46n 0 51n 0 51.15n {vdd} 65.85n {vdd} 66n 0 71n 0 71.15n {vdd} 85.85n {vdd} 86n 0 91n 0 91.15n {vdd} 105.85n {vdd} 106n 0 111n 0 111.15n {vdd} 131n {vdd} 131.15n 0 151n 0 151.15n {vdd})
RBOOST_OFF boost_off_src BOOST_OFF 100
VA0 a0_src 0 pwl(0n 0 5.85n 0 6n {vdd} 11n {vdd} 11.15n 0 31n 0 31.15n {vdd} 45.85n {vdd} 46n 0 51n 0 51.15n {vdd} 71n {vdd} 71.15n 0 91n 0 91.15n {vdd} 111n {vdd} 111.15n 0 125.85n 0 126n {vdd} 131n {vdd} 131.15n 0)
RA0 a0_src A0 100
VA1 a1_src 0 pwl(0n {vdd} 5.85n {vdd} 6n 0 11n 0 11.15n {vdd} 31n {vdd} 31.15n 0 45.85n 0 46n {vdd} 51n {vdd} 51.15n 0 65.85n 0 66n {vdd} 71n {vdd} 71.15n 0 91n 0 91.15n {vdd} 105.85n {vdd} 106n 0 111n 0 111.15n {vdd} 131n {vdd} 131.15n 0)
RA1 a1_src A1 100
VA2 a2_src 0 pwl(0n 0 5.85n 0 6n {vdd} 11n {vdd} 11.15n 0 31n 0 31.15n {vdd} 51n {vdd} 51.15n 0 71n 0 71.15n {vdd} 91n {vdd} 91.15n 0 111n 0 111.15n {vdd} 131n {vdd} 131.15n 0)
RA2 a2_src A2 100
VA3 a3_src 0 pwl(0n {vdd} 5.85n {vdd} 6n 0 11n 0 11.15n {vdd} 31n {vdd} 31.15n 0 51n 0 51.15n {vdd} 65.85n {vdd} 66n 0 71n 0 71.15n {vdd} 91n {vdd} 91.15n 0 105.85n 0 106n {vdd} 111n {vdd} 111.15n 0 125.85n 0 126n {vdd} 131n {vdd} 131.15n 0)
RA3 a3_src A3 100

XCTL CLK CE WE BOOST_OFF A0 A1 A2 A3 LA0 LA1 LA2 LA3 REN WEN PRE_N LOPEN
+ VCS_BOOST VWL_BOOST VCC_CTL VSS control

* Wires are met1 0.14 um wide at 0.17 fF/um (25.78 aF/um2 area, 40.57 aF/um fringe per
* edge, 44 aF/um to each neighbour) and 0.89 ohm/um (125 mohm/sq), from the kit's
* extraction rules, split into equal RC sections with the loads spread along them.

* REN, 150 um in four sections of 37.5 um (33.4 ohm, 6.4 fF)
* 16 row_nand C inputs and 16 output latch enables
RREN1 REN ren_1 33.4
CREN1 ren_1 VSS 6.4f
RREN2 ren_1 ren_2 33.4
CREN2 ren_2 VSS 6.4f
RREN3 ren_2 ren_3 33.4
CREN3 ren_3 VSS 6.4f
RREN4 ren_3 ren_far 33.4
CREN4 ren_far VSS 6.4f
XRNAND0 VSS VCC ren_1 rsel0 VCC VSS row_nand
XRNAND1 VSS VCC ren_1 rsel1 VCC VSS row_nand
XRNAND2 VSS VCC ren_1 rsel2 VCC VSS row_nand
XRNAND3 VSS VCC ren_1 rsel3 VCC VSS row_nand
XRNAND4 VSS VCC ren_2 rsel4 VCC VSS row_nand
XRNAND5 VSS VCC ren_2 rsel5 VCC VSS row_nand
XRNAND6 VSS VCC ren_2 rsel6 VCC VSS row_nand
XRNAND7 VSS VCC ren_2 rsel7 VCC VSS row_nand
XRNAND8 VSS VCC ren_3 rsel8 VCC VSS row_nand
XRNAND9 VSS VCC ren_3 rsel9 VCC VSS row_nand
XRNAND10 VSS VCC ren_3 rsel10 VCC VSS row_nand
XRNAND11 VSS VCC ren_3 rsel11 VCC VSS row_nand
XRNAND12 VSS VCC ren_far rsel12 VCC VSS row_nand
XRNAND13 VSS VCC ren_far rsel13 VCC VSS row_nand
XRNAND14 VSS VCC ren_far rsel14 VCC VSS row_nand
XRNAND15 VCC VCC ren_far rsel_far VCC VSS row_nand
XOUT0 VSS ren_1 q0 VCC_OUT VSS output_latch
XOUT1 VSS ren_1 q1 VCC_OUT VSS output_latch
XOUT2 VSS ren_1 q2 VCC_OUT VSS output_latch
XOUT3 VSS ren_1 q3 VCC_OUT VSS output_latch
XOUT4 VSS ren_2 q4 VCC_OUT VSS output_latch
XOUT5 VSS ren_2 q5 VCC_OUT VSS output_latch
XOUT6 VSS ren_2 q6 VCC_OUT VSS output_latch
XOUT7 VSS ren_2 q7 VCC_OUT VSS output_latch
XOUT8 VSS ren_3 q8 VCC_OUT VSS output_latch
XOUT9 VSS ren_3 q9 VCC_OUT VSS output_latch
XOUT10 VSS ren_3 q10 VCC_OUT VSS output_latch
XOUT11 VSS ren_3 q11 VCC_OUT VSS output_latch
XOUT12 VSS ren_far q12 VCC_OUT VSS output_latch
XOUT13 VSS ren_far q13 VCC_OUT VSS output_latch
XOUT14 VSS ren_far q14 VCC_OUT VSS output_latch

* measured output latch at the far end, fed by a sense stage and loaded by its pin
VRBL rbl_src 0 pwl(0n {vdd} 11n {vdd} 12n 0 13n 0 14n {vdd} 15n {vdd} 16n 0 20.5n 0 21.5n {vdd} 91n {vdd} 92n 0 96.5n 0 97.5n {vdd} 111n {vdd} 112n 0 116.5n 0 117.5n {vdd} 131n {vdd} 132n 0 136.5n 0 137.5n {vdd})
RRBL rbl_src RBL 2k
* RBL, 48 um at 0.17 fF/um
CRBL RBL VSS 8.2f
XSENSE pre_far RBL SO VCC VSS read_sense
XOUT15 SO ren_far Q VCC_OUT VSS output_latch
XPIN Q VSS VSS VCC VCC QB sky130_fd_sc_hd__inv_1
* Q pin wire
CQ Q VSS 10f

* WEN, 150 um in four sections of 37.5 um (33.4 ohm, 6.4 fF)
* 16 row_nand C inputs and 32 write pass gates of 2 um
RWEN1 WEN wen_1 33.4
CWEN1 wen_1 VSS 6.4f
RWEN2 wen_1 wen_2 33.4
CWEN2 wen_2 VSS 6.4f
RWEN3 wen_2 wen_3 33.4
CWEN3 wen_3 VSS 6.4f
RWEN4 wen_3 wen_far 33.4
CWEN4 wen_far VSS 6.4f
XWNAND0 VSS VCC wen_1 wsel0 VCC VSS row_nand
XWNAND1 VSS VCC wen_1 wsel1 VCC VSS row_nand
XWNAND2 VSS VCC wen_1 wsel2 VCC VSS row_nand
XWNAND3 VSS VCC wen_1 wsel3 VCC VSS row_nand
XWNAND4 VSS VCC wen_2 wsel4 VCC VSS row_nand
XWNAND5 VSS VCC wen_2 wsel5 VCC VSS row_nand
XWNAND6 VSS VCC wen_2 wsel6 VCC VSS row_nand
XWNAND7 VSS VCC wen_2 wsel7 VCC VSS row_nand
XWNAND8 VSS VCC wen_3 wsel8 VCC VSS row_nand
XWNAND9 VSS VCC wen_3 wsel9 VCC VSS row_nand
XWNAND10 VSS VCC wen_3 wsel10 VCC VSS row_nand
XWNAND11 VSS VCC wen_3 wsel11 VCC VSS row_nand
XWNAND12 VSS VCC wen_far wsel12 VCC VSS row_nand
XWNAND13 VSS VCC wen_far wsel13 VCC VSS row_nand
XWNAND14 VSS VCC wen_far wsel14 VCC VSS row_nand
XWNAND15 VCC VCC wen_far wsel_far VCC VSS row_nand
XMPASS0 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS1 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS2 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS3 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS4 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS5 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS6 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS7 VSS wen_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS8 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS9 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS10 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS11 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS12 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS13 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS14 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS15 VSS wen_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS16 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS17 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS18 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS19 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS20 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS21 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS22 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS23 VSS wen_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS24 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS25 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS26 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS27 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS28 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS29 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS30 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMPASS31 VSS wen_far VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* PRE_N, 100 um in two sections of 50 um (44.5 ohm, 8.5 fF), 16 precharge gates of 1 um
RPRE1 PRE_N pre_1 44.5
CPRE1 pre_1 VSS 8.5f
RPRE2 pre_1 pre_far 44.5
CPRE2 pre_far VSS 8.5f
XMPRE0 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE1 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE2 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE3 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE4 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE5 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE6 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE7 VCC pre_1 VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE8 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE9 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE10 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE11 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE12 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE13 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPRE14 VCC pre_far VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* LOPEN, 100 um in two sections of 50 um (44.5 ohm, 8.5 fF), 16 data latches
RLOPEN1 LOPEN lopen_1 44.5
CLOPEN1 lopen_1 VSS 8.5f
RLOPEN2 lopen_1 lopen_far 44.5
CLOPEN2 lopen_far VSS 8.5f
XDATA0 VSS lopen_1 d0 VCC_DATA VSS input_latch
XDATA1 VSS lopen_1 d1 VCC_DATA VSS input_latch
XDATA2 VSS lopen_1 d2 VCC_DATA VSS input_latch
XDATA3 VSS lopen_1 d3 VCC_DATA VSS input_latch
XDATA4 VSS lopen_1 d4 VCC_DATA VSS input_latch
XDATA5 VSS lopen_1 d5 VCC_DATA VSS input_latch
XDATA6 VSS lopen_1 d6 VCC_DATA VSS input_latch
XDATA7 VSS lopen_1 d7 VCC_DATA VSS input_latch
XDATA8 VSS lopen_far d8 VCC_DATA VSS input_latch
XDATA9 VSS lopen_far d9 VCC_DATA VSS input_latch
XDATA10 VSS lopen_far d10 VCC_DATA VSS input_latch
XDATA11 VSS lopen_far d11 VCC_DATA VSS input_latch
XDATA12 VSS lopen_far d12 VCC_DATA VSS input_latch
XDATA13 VSS lopen_far d13 VCC_DATA VSS input_latch
XDATA14 VSS lopen_far d14 VCC_DATA VSS input_latch
XDATA15 VSS lopen_far d15 VCC_DATA VSS input_latch

* VCS_BOOST, 100 um lumped at 17 fF, 16 split shifter inputs (0.84 um PMOS, 1.42 um NMOS)
CVCS VCS_BOOST VSS 17f
XMVCSP0 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN0 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP1 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN1 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP2 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN2 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP3 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN3 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP4 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN4 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP5 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN5 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP6 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN6 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP7 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN7 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP8 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN8 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP9 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN9 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP10 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN10 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP11 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN11 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP12 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN12 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP13 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN13 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP14 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN14 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSP15 VCC VCS_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVCSN15 VSS VCS_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1

* VWL_BOOST, 20 um at 3.4 fF, one split shifter input
CVWL VWL_BOOST VSS 3.4f
XMVWLP VCC VWL_BOOST VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMVWLN VSS VWL_BOOST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.42 nf=1 ad=0.4118 as=0.4118 pd=3.42 ps=3.42 nrd=0.204 nrs=0.204 sa=0 sb=0 sd=0 mult=1 m=1

* latched addresses, 30 um each at 5.1 fF, into the two predecoders
CLA0 LA0 VSS 5.1f
CLA1 LA1 VSS 5.1f
CLA2 LA2 VSS 5.1f
CLA3 LA3 VSS 5.1f
XPRELO LA0 LA1 lo0 lo1 lo2 lo3 VCC VSS predecoder
XPREHI LA2 LA3 hi0 hi1 hi2 hi3 VCC VSS predecoder

.control
set num_threads=1
save VCC CLK REN ren_far WEN wen_far PRE_N pre_far LOPEN lopen_far VCS_BOOST VWL_BOOST
+ LA0 LA1 LA2 LA3 SO Q xctl.clkd i(VMCTL) i(VMOUT) i(VMDATA)
tran 10p 200n 0 50p

meas tran vcc_level find v(VCC) at=1n
let half = vcc_level / 2
let high = 0.9 * vcc_level
let low = 0.1 * vcc_level

* clock edges at the pin
meas tran clk_rise0 when v(CLK)=half rise=1 from=9n to=11n
meas tran clk_fall0 when v(CLK)=half fall=1 from=19n to=21n
meas tran clk_rise1 when v(CLK)=half rise=1 from=29n to=31n
meas tran clk_fall1 when v(CLK)=half fall=1 from=39n to=41n
meas tran clk_rise2 when v(CLK)=half rise=1 from=49n to=51n
meas tran clk_fall2 when v(CLK)=half fall=1 from=59n to=61n
meas tran clk_rise3 when v(CLK)=half rise=1 from=69n to=71n
meas tran clk_fall3 when v(CLK)=half fall=1 from=75n to=77n
meas tran clk_rise4 when v(CLK)=half rise=1 from=89n to=91n
meas tran clk_fall4 when v(CLK)=half fall=1 from=95n to=97n
meas tran clk_rise5 when v(CLK)=half rise=1 from=109n to=111n
meas tran clk_fall5 when v(CLK)=half fall=1 from=115n to=117n
meas tran clk_rise6 when v(CLK)=half rise=1 from=129n to=131n
meas tran clk_fall6 when v(CLK)=half fall=1 from=135n to=137n
meas tran clk_rise7 when v(CLK)=half rise=1 from=149n to=151n
meas tran clk_fall7 when v(CLK)=half fall=1 from=155n to=157n

* REN at 90 % at the far row_nand, and its fall to 10 %
let ren_delay = 0
let ren_fall = 0
meas tran ren_up0 when v(ren_far)=high rise=1 from=9.5n to=14n
meas tran ren_down0 when v(ren_far)=low fall=1 from=19.5n to=24n
let ren_delay = max(ren_delay, ren_up0 - clk_rise0)
let ren_fall = max(ren_fall, ren_down0 - clk_fall0)
meas tran ren_up3 when v(ren_far)=high rise=1 from=69.5n to=74n
meas tran ren_down3 when v(ren_far)=low fall=1 from=75.5n to=80n
let ren_delay = max(ren_delay, ren_up3 - clk_rise3)
let ren_fall = max(ren_fall, ren_down3 - clk_fall3)
meas tran ren_up6 when v(ren_far)=high rise=1 from=129.5n to=134n
meas tran ren_down6 when v(ren_far)=low fall=1 from=135.5n to=140n
let ren_delay = max(ren_delay, ren_up6 - clk_rise6)
let ren_fall = max(ren_fall, ren_down6 - clk_fall6)
meas tran ren_up7 when v(ren_far)=high rise=1 from=149.5n to=154n
meas tran ren_down7 when v(ren_far)=low fall=1 from=155.5n to=160n
let ren_delay = max(ren_delay, ren_up7 - clk_rise7)
let ren_fall = max(ren_fall, ren_down7 - clk_fall7)
let ren_delay_ns = ren_delay * 1e9
let ren_fall_ns = ren_fall * 1e9

* WEN at 90 % at the far row_nand
let wen_delay = 0
let wen_fall = 0
meas tran wen_up1 when v(wen_far)=high rise=1 from=29.5n to=34n
meas tran wen_down1 when v(wen_far)=low fall=1 from=39.5n to=44n
let wen_delay = max(wen_delay, wen_up1 - clk_rise1)
let wen_fall = max(wen_fall, wen_down1 - clk_fall1)
meas tran wen_up4 when v(wen_far)=high rise=1 from=89.5n to=94n
meas tran wen_down4 when v(wen_far)=low fall=1 from=95.5n to=100n
let wen_delay = max(wen_delay, wen_up4 - clk_rise4)
let wen_fall = max(wen_fall, wen_down4 - clk_fall4)
let wen_delay_ns = wen_delay * 1e9
let wen_fall_ns = wen_fall * 1e9

* delayed clock, precharge re-arm and latch closing
let clkd_min = 1
let clkd_max = 0
let rearm = 0
let close = 0
meas tran clkd_down0 when v(xctl.clkd)=half fall=1 from=19.5n to=25n
meas tran pre_down0 when v(pre_far)=half fall=1 from=19.5n to=25n
meas tran lopen_down0 when v(lopen_far)=half fall=1 from=9.5n to=13n
let clkd_min = min(clkd_min, clkd_down0 - clk_fall0)
let clkd_max = max(clkd_max, clkd_down0 - clk_fall0)
let rearm = max(rearm, pre_down0 - clk_fall0)
let close = max(close, lopen_down0 - clk_rise0)
meas tran clkd_down1 when v(xctl.clkd)=half fall=1 from=39.5n to=45n
meas tran pre_down1 when v(pre_far)=half fall=1 from=39.5n to=45n
meas tran lopen_down1 when v(lopen_far)=half fall=1 from=29.5n to=33n
let clkd_min = min(clkd_min, clkd_down1 - clk_fall1)
let clkd_max = max(clkd_max, clkd_down1 - clk_fall1)
let rearm = max(rearm, pre_down1 - clk_fall1)
let close = max(close, lopen_down1 - clk_rise1)
meas tran clkd_down2 when v(xctl.clkd)=half fall=1 from=59.5n to=65n
meas tran pre_down2 when v(pre_far)=half fall=1 from=59.5n to=65n
meas tran lopen_down2 when v(lopen_far)=half fall=1 from=49.5n to=53n
let clkd_min = min(clkd_min, clkd_down2 - clk_fall2)
let clkd_max = max(clkd_max, clkd_down2 - clk_fall2)
let rearm = max(rearm, pre_down2 - clk_fall2)
let close = max(close, lopen_down2 - clk_rise2)
meas tran clkd_down3 when v(xctl.clkd)=half fall=1 from=75.5n to=81n
meas tran pre_down3 when v(pre_far)=half fall=1 from=75.5n to=81n
meas tran lopen_down3 when v(lopen_far)=half fall=1 from=69.5n to=73n
let clkd_min = min(clkd_min, clkd_down3 - clk_fall3)
let clkd_max = max(clkd_max, clkd_down3 - clk_fall3)
let rearm = max(rearm, pre_down3 - clk_fall3)
let close = max(close, lopen_down3 - clk_rise3)
meas tran clkd_down4 when v(xctl.clkd)=half fall=1 from=95.5n to=101n
meas tran pre_down4 when v(pre_far)=half fall=1 from=95.5n to=101n
meas tran lopen_down4 when v(lopen_far)=half fall=1 from=89.5n to=93n
let clkd_min = min(clkd_min, clkd_down4 - clk_fall4)
let clkd_max = max(clkd_max, clkd_down4 - clk_fall4)
let rearm = max(rearm, pre_down4 - clk_fall4)
let close = max(close, lopen_down4 - clk_rise4)
meas tran clkd_down5 when v(xctl.clkd)=half fall=1 from=115.5n to=121n
meas tran pre_down5 when v(pre_far)=half fall=1 from=115.5n to=121n
meas tran lopen_down5 when v(lopen_far)=half fall=1 from=109.5n to=113n
let clkd_min = min(clkd_min, clkd_down5 - clk_fall5)
let clkd_max = max(clkd_max, clkd_down5 - clk_fall5)
let rearm = max(rearm, pre_down5 - clk_fall5)
let close = max(close, lopen_down5 - clk_rise5)
meas tran clkd_down6 when v(xctl.clkd)=half fall=1 from=135.5n to=141n
meas tran pre_down6 when v(pre_far)=half fall=1 from=135.5n to=141n
meas tran lopen_down6 when v(lopen_far)=half fall=1 from=129.5n to=133n
let clkd_min = min(clkd_min, clkd_down6 - clk_fall6)
let clkd_max = max(clkd_max, clkd_down6 - clk_fall6)
let rearm = max(rearm, pre_down6 - clk_fall6)
let close = max(close, lopen_down6 - clk_rise6)
meas tran clkd_down7 when v(xctl.clkd)=half fall=1 from=155.5n to=161n
meas tran pre_down7 when v(pre_far)=half fall=1 from=155.5n to=161n
meas tran lopen_down7 when v(lopen_far)=half fall=1 from=149.5n to=153n
let clkd_min = min(clkd_min, clkd_down7 - clk_fall7)
let clkd_max = max(clkd_max, clkd_down7 - clk_fall7)
let rearm = max(rearm, pre_down7 - clk_fall7)
let close = max(close, lopen_down7 - clk_rise7)
let clkd_delay_ns = clkd_min * 1e9
let clkd_max_ns = clkd_max * 1e9
let rearm_ns = rearm * 1e9
let lopen_close_ns = close * 1e9

* VCS_BOOST at 90 %, from the mode inputs at the start of their window
let vcs_delay = 0
meas tran vcs_up0 when v(VCS_BOOST)=high rise=1 from=5.5n to=11n
let vcs_delay = max(vcs_delay, vcs_up0 - 5.925e-9)
meas tran vcs_up3 when v(VCS_BOOST)=high rise=1 from=65.5n to=71n
let vcs_delay = max(vcs_delay, vcs_up3 - 65.925e-9)
meas tran vcs_up7 when v(VCS_BOOST)=high rise=1 from=145.5n to=151n
let vcs_delay = max(vcs_delay, vcs_up7 - 145.925e-9)
let vcs_boost_delay_ns = vcs_delay * 1e9

* output latch, sense output to Q while open, the rising edge is the read edge
meas tran so_up when v(SO)=half rise=1 from=11n to=13n
meas tran q_up when v(Q)=half rise=1 from=11n to=13n
meas tran so_down when v(SO)=half fall=1 from=13n to=15.4n
meas tran q_down when v(Q)=half fall=1 from=13n to=15.4n
let latch_rise_ns = (q_up - so_up) * 1e9
let latch_fall_ns = (q_down - so_down) * 1e9
let latch_delay_ns = latch_rise_ns

* output latch opening on a read of 0 after a read of 1
meas tran open_en when v(ren_far)=half rise=1 from=69.5n to=72n
meas tran open_q when v(Q)=half fall=1 from=69.5n to=73n
let latch_open_ns = (open_q - open_en) * 1e9

* logic checks, each one adds to errors when it fails
let errors = 0

* cycle 0, read
meas tran chk0 find v(ren_far) at=19.7n
if chk0 < high
  let errors = errors + 1
  echo "failed: ren high in cycle 0"
end
meas tran chk1 max v(ren_far) from=21n to=29.95n
if chk1 > low
  let errors = errors + 1
  echo "failed: ren low after cycle 0"
end
meas tran chk2 max v(wen_far) from=9n to=29.95n
if chk2 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 0"
end
meas tran chk3 find v(VCS_BOOST) at=9.8n
if chk3 < high
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 0"
end
meas tran chk4 find v(VCS_BOOST) at=19.7n
if chk4 < high
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 0"
end
meas tran chk5 find v(VWL_BOOST) at=19.7n
if chk5 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 0"
end
meas tran chk6 find v(LA0) at=9.8n
if chk6 < high
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 0"
end
meas tran chk7 find v(LA0) at=19.7n
if chk7 < high
  let errors = errors + 1
  echo "failed: la0 held in cycle 0"
end
meas tran chk8 find v(LA1) at=9.8n
if chk8 > low
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 0"
end
meas tran chk9 find v(LA1) at=19.7n
if chk9 > low
  let errors = errors + 1
  echo "failed: la1 held in cycle 0"
end
meas tran chk10 find v(LA2) at=9.8n
if chk10 < high
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 0"
end
meas tran chk11 find v(LA2) at=19.7n
if chk11 < high
  let errors = errors + 1
  echo "failed: la2 held in cycle 0"
end
meas tran chk12 find v(LA3) at=9.8n
if chk12 > low
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 0"
end
meas tran chk13 find v(LA3) at=19.7n
if chk13 > low
  let errors = errors + 1
  echo "failed: la3 held in cycle 0"
end
meas tran chk14 find v(PRE_N) at=19.7n
if chk14 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 0"
end
meas tran chk15 find v(PRE_N) at=9.8n
if chk15 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 0"
end
meas tran chk16 find v(LOPEN) at=19.7n
if chk16 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 0"
end
meas tran chk17 find v(LOPEN) at=9.8n
if chk17 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 0"
end
meas tran chk18 find v(Q) at=29.7n
if chk18 < high
  let errors = errors + 1
  echo "failed: q after cycle 0"
end

* cycle 1, write
meas tran chk19 max v(ren_far) from=29n to=49.95n
if chk19 > low
  let errors = errors + 1
  echo "failed: ren low in cycle 1"
end
meas tran chk20 find v(wen_far) at=39.7n
if chk20 < high
  let errors = errors + 1
  echo "failed: wen high in cycle 1"
end
meas tran chk21 max v(wen_far) from=41n to=49.95n
if chk21 > low
  let errors = errors + 1
  echo "failed: wen low after cycle 1"
end
meas tran chk22 find v(VCS_BOOST) at=29.8n
if chk22 > low
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 1"
end
meas tran chk23 find v(VCS_BOOST) at=39.7n
if chk23 > low
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 1"
end
meas tran chk24 find v(VWL_BOOST) at=39.7n
if chk24 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 1"
end
meas tran chk25 find v(LA0) at=29.8n
if chk25 > low
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 1"
end
meas tran chk26 find v(LA0) at=39.7n
if chk26 > low
  let errors = errors + 1
  echo "failed: la0 held in cycle 1"
end
meas tran chk27 find v(LA1) at=29.8n
if chk27 < high
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 1"
end
meas tran chk28 find v(LA1) at=39.7n
if chk28 < high
  let errors = errors + 1
  echo "failed: la1 held in cycle 1"
end
meas tran chk29 find v(LA2) at=29.8n
if chk29 > low
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 1"
end
meas tran chk30 find v(LA2) at=39.7n
if chk30 > low
  let errors = errors + 1
  echo "failed: la2 held in cycle 1"
end
meas tran chk31 find v(LA3) at=29.8n
if chk31 < high
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 1"
end
meas tran chk32 find v(LA3) at=39.7n
if chk32 < high
  let errors = errors + 1
  echo "failed: la3 held in cycle 1"
end
meas tran chk33 find v(PRE_N) at=39.7n
if chk33 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 1"
end
meas tran chk34 find v(PRE_N) at=29.8n
if chk34 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 1"
end
meas tran chk35 find v(LOPEN) at=39.7n
if chk35 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 1"
end
meas tran chk36 find v(LOPEN) at=29.8n
if chk36 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 1"
end
meas tran chk37 find v(Q) at=49.7n
if chk37 < high
  let errors = errors + 1
  echo "failed: q after cycle 1"
end

* cycle 2, retention
meas tran chk38 max v(ren_far) from=49n to=69.95n
if chk38 > low
  let errors = errors + 1
  echo "failed: ren low in cycle 2"
end
meas tran chk39 max v(wen_far) from=49n to=69.95n
if chk39 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 2"
end
meas tran chk40 find v(VCS_BOOST) at=49.8n
if chk40 > low
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 2"
end
meas tran chk41 find v(VCS_BOOST) at=59.7n
if chk41 > low
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 2"
end
meas tran chk42 find v(VWL_BOOST) at=59.7n
if chk42 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 2"
end
meas tran chk43 find v(LA0) at=49.8n
if chk43 > low
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 2"
end
meas tran chk44 find v(LA0) at=59.7n
if chk44 > low
  let errors = errors + 1
  echo "failed: la0 held in cycle 2"
end
meas tran chk45 find v(LA1) at=49.8n
if chk45 < high
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 2"
end
meas tran chk46 find v(LA1) at=59.7n
if chk46 < high
  let errors = errors + 1
  echo "failed: la1 held in cycle 2"
end
meas tran chk47 find v(LA2) at=49.8n
if chk47 < high
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 2"
end
meas tran chk48 find v(LA2) at=59.7n
if chk48 < high
  let errors = errors + 1
  echo "failed: la2 held in cycle 2"
end
meas tran chk49 find v(LA3) at=49.8n
if chk49 > low
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 2"
end
meas tran chk50 find v(LA3) at=59.7n
if chk50 > low
  let errors = errors + 1
  echo "failed: la3 held in cycle 2"
end
meas tran chk51 find v(PRE_N) at=59.7n
if chk51 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 2"
end
meas tran chk52 find v(PRE_N) at=49.8n
if chk52 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 2"
end
meas tran chk53 find v(LOPEN) at=59.7n
if chk53 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 2"
end
meas tran chk54 find v(LOPEN) at=49.8n
if chk54 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 2"
end
meas tran chk55 find v(Q) at=69.7n
if chk55 < high
  let errors = errors + 1
  echo "failed: q after cycle 2"
end

* cycle 3, read
meas tran chk56 find v(ren_far) at=75.7n
if chk56 < high
  let errors = errors + 1
  echo "failed: ren high in cycle 3"
end
meas tran chk57 max v(ren_far) from=77n to=89.95n
if chk57 > low
  let errors = errors + 1
  echo "failed: ren low after cycle 3"
end
meas tran chk58 max v(wen_far) from=69n to=89.95n
if chk58 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 3"
end
meas tran chk59 find v(VCS_BOOST) at=69.8n
if chk59 < high
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 3"
end
meas tran chk60 find v(VCS_BOOST) at=75.7n
if chk60 < high
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 3"
end
meas tran chk61 find v(VWL_BOOST) at=75.7n
if chk61 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 3"
end
meas tran chk62 find v(LA0) at=69.8n
if chk62 < high
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 3"
end
meas tran chk63 find v(LA0) at=75.7n
if chk63 < high
  let errors = errors + 1
  echo "failed: la0 held in cycle 3"
end
meas tran chk64 find v(LA1) at=69.8n
if chk64 < high
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 3"
end
meas tran chk65 find v(LA1) at=75.7n
if chk65 < high
  let errors = errors + 1
  echo "failed: la1 held in cycle 3"
end
meas tran chk66 find v(LA2) at=69.8n
if chk66 > low
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 3"
end
meas tran chk67 find v(LA2) at=75.7n
if chk67 > low
  let errors = errors + 1
  echo "failed: la2 held in cycle 3"
end
meas tran chk68 find v(LA3) at=69.8n
if chk68 > low
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 3"
end
meas tran chk69 find v(LA3) at=75.7n
if chk69 > low
  let errors = errors + 1
  echo "failed: la3 held in cycle 3"
end
meas tran chk70 find v(PRE_N) at=75.7n
if chk70 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 3"
end
meas tran chk71 find v(PRE_N) at=69.8n
if chk71 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 3"
end
meas tran chk72 find v(LOPEN) at=75.7n
if chk72 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 3"
end
meas tran chk73 find v(LOPEN) at=69.8n
if chk73 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 3"
end
meas tran chk74 find v(Q) at=89.7n
if chk74 > low
  let errors = errors + 1
  echo "failed: q after cycle 3"
end

* cycle 4, write
meas tran chk75 max v(ren_far) from=89n to=109.95n
if chk75 > low
  let errors = errors + 1
  echo "failed: ren low in cycle 4"
end
meas tran chk76 find v(wen_far) at=95.7n
if chk76 < high
  let errors = errors + 1
  echo "failed: wen high in cycle 4"
end
meas tran chk77 max v(wen_far) from=97n to=109.95n
if chk77 > low
  let errors = errors + 1
  echo "failed: wen low after cycle 4"
end
meas tran chk78 find v(VCS_BOOST) at=89.8n
if chk78 > low
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 4"
end
meas tran chk79 find v(VCS_BOOST) at=95.7n
if chk79 > low
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 4"
end
meas tran chk80 find v(VWL_BOOST) at=95.7n
if chk80 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 4"
end
meas tran chk81 find v(LA0) at=89.8n
if chk81 > low
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 4"
end
meas tran chk82 find v(LA0) at=95.7n
if chk82 > low
  let errors = errors + 1
  echo "failed: la0 held in cycle 4"
end
meas tran chk83 find v(LA1) at=89.8n
if chk83 > low
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 4"
end
meas tran chk84 find v(LA1) at=95.7n
if chk84 > low
  let errors = errors + 1
  echo "failed: la1 held in cycle 4"
end
meas tran chk85 find v(LA2) at=89.8n
if chk85 < high
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 4"
end
meas tran chk86 find v(LA2) at=95.7n
if chk86 < high
  let errors = errors + 1
  echo "failed: la2 held in cycle 4"
end
meas tran chk87 find v(LA3) at=89.8n
if chk87 < high
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 4"
end
meas tran chk88 find v(LA3) at=95.7n
if chk88 < high
  let errors = errors + 1
  echo "failed: la3 held in cycle 4"
end
meas tran chk89 find v(PRE_N) at=95.7n
if chk89 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 4"
end
meas tran chk90 find v(PRE_N) at=89.8n
if chk90 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 4"
end
meas tran chk91 find v(LOPEN) at=95.7n
if chk91 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 4"
end
meas tran chk92 find v(LOPEN) at=89.8n
if chk92 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 4"
end
meas tran chk93 find v(Q) at=109.7n
if chk93 > low
  let errors = errors + 1
  echo "failed: q after cycle 4"
end

* cycle 5, retention
meas tran chk94 max v(ren_far) from=109n to=129.95n
if chk94 > low
  let errors = errors + 1
  echo "failed: ren low in cycle 5"
end
meas tran chk95 max v(wen_far) from=109n to=129.95n
if chk95 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 5"
end
meas tran chk96 find v(VCS_BOOST) at=109.8n
if chk96 > low
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 5"
end
meas tran chk97 find v(VCS_BOOST) at=115.7n
if chk97 > low
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 5"
end
meas tran chk98 find v(VWL_BOOST) at=115.7n
if chk98 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 5"
end
meas tran chk99 find v(LA0) at=109.8n
if chk99 < high
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 5"
end
meas tran chk100 find v(LA0) at=115.7n
if chk100 < high
  let errors = errors + 1
  echo "failed: la0 held in cycle 5"
end
meas tran chk101 find v(LA1) at=109.8n
if chk101 > low
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 5"
end
meas tran chk102 find v(LA1) at=115.7n
if chk102 > low
  let errors = errors + 1
  echo "failed: la1 held in cycle 5"
end
meas tran chk103 find v(LA2) at=109.8n
if chk103 > low
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 5"
end
meas tran chk104 find v(LA2) at=115.7n
if chk104 > low
  let errors = errors + 1
  echo "failed: la2 held in cycle 5"
end
meas tran chk105 find v(LA3) at=109.8n
if chk105 < high
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 5"
end
meas tran chk106 find v(LA3) at=115.7n
if chk106 < high
  let errors = errors + 1
  echo "failed: la3 held in cycle 5"
end
meas tran chk107 find v(PRE_N) at=115.7n
if chk107 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 5"
end
meas tran chk108 find v(PRE_N) at=109.8n
if chk108 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 5"
end
meas tran chk109 find v(LOPEN) at=115.7n
if chk109 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 5"
end
meas tran chk110 find v(LOPEN) at=109.8n
if chk110 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 5"
end
meas tran chk111 find v(Q) at=129.7n
if chk111 > low
  let errors = errors + 1
  echo "failed: q after cycle 5"
end

* cycle 6, read
meas tran chk112 find v(ren_far) at=135.7n
if chk112 < high
  let errors = errors + 1
  echo "failed: ren high in cycle 6"
end
meas tran chk113 max v(ren_far) from=137n to=149.95n
if chk113 > low
  let errors = errors + 1
  echo "failed: ren low after cycle 6"
end
meas tran chk114 max v(wen_far) from=129n to=149.95n
if chk114 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 6"
end
meas tran chk115 find v(VCS_BOOST) at=129.8n
if chk115 > low
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 6"
end
meas tran chk116 find v(VCS_BOOST) at=135.7n
if chk116 > low
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 6"
end
meas tran chk117 find v(VWL_BOOST) at=135.7n
if chk117 > low
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 6"
end
meas tran chk118 find v(LA0) at=129.8n
if chk118 < high
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 6"
end
meas tran chk119 find v(LA0) at=135.7n
if chk119 < high
  let errors = errors + 1
  echo "failed: la0 held in cycle 6"
end
meas tran chk120 find v(LA1) at=129.8n
if chk120 < high
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 6"
end
meas tran chk121 find v(LA1) at=135.7n
if chk121 < high
  let errors = errors + 1
  echo "failed: la1 held in cycle 6"
end
meas tran chk122 find v(LA2) at=129.8n
if chk122 < high
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 6"
end
meas tran chk123 find v(LA2) at=135.7n
if chk123 < high
  let errors = errors + 1
  echo "failed: la2 held in cycle 6"
end
meas tran chk124 find v(LA3) at=129.8n
if chk124 < high
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 6"
end
meas tran chk125 find v(LA3) at=135.7n
if chk125 < high
  let errors = errors + 1
  echo "failed: la3 held in cycle 6"
end
meas tran chk126 find v(PRE_N) at=135.7n
if chk126 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 6"
end
meas tran chk127 find v(PRE_N) at=129.8n
if chk127 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 6"
end
meas tran chk128 find v(LOPEN) at=135.7n
if chk128 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 6"
end
meas tran chk129 find v(LOPEN) at=129.8n
if chk129 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 6"
end
meas tran chk130 find v(Q) at=149.7n
if chk130 < high
  let errors = errors + 1
  echo "failed: q after cycle 6"
end

* cycle 7, read
meas tran chk131 find v(ren_far) at=155.7n
if chk131 < high
  let errors = errors + 1
  echo "failed: ren high in cycle 7"
end
meas tran chk132 max v(ren_far) from=157n to=199.95n
if chk132 > low
  let errors = errors + 1
  echo "failed: ren low after cycle 7"
end
meas tran chk133 max v(wen_far) from=149n to=199.95n
if chk133 > low
  let errors = errors + 1
  echo "failed: wen low in cycle 7"
end
meas tran chk134 find v(VCS_BOOST) at=149.8n
if chk134 < high
  let errors = errors + 1
  echo "failed: vcs_boost ahead of cycle 7"
end
meas tran chk135 find v(VCS_BOOST) at=155.7n
if chk135 < high
  let errors = errors + 1
  echo "failed: vcs_boost in cycle 7"
end
meas tran chk136 find v(VWL_BOOST) at=155.7n
if chk136 < high
  let errors = errors + 1
  echo "failed: vwl_boost in cycle 7"
end
meas tran chk137 find v(LA0) at=149.8n
if chk137 > low
  let errors = errors + 1
  echo "failed: la0 ahead of cycle 7"
end
meas tran chk138 find v(LA0) at=155.7n
if chk138 > low
  let errors = errors + 1
  echo "failed: la0 held in cycle 7"
end
meas tran chk139 find v(LA1) at=149.8n
if chk139 > low
  let errors = errors + 1
  echo "failed: la1 ahead of cycle 7"
end
meas tran chk140 find v(LA1) at=155.7n
if chk140 > low
  let errors = errors + 1
  echo "failed: la1 held in cycle 7"
end
meas tran chk141 find v(LA2) at=149.8n
if chk141 > low
  let errors = errors + 1
  echo "failed: la2 ahead of cycle 7"
end
meas tran chk142 find v(LA2) at=155.7n
if chk142 > low
  let errors = errors + 1
  echo "failed: la2 held in cycle 7"
end
meas tran chk143 find v(LA3) at=149.8n
if chk143 > low
  let errors = errors + 1
  echo "failed: la3 ahead of cycle 7"
end
meas tran chk144 find v(LA3) at=155.7n
if chk144 > low
  let errors = errors + 1
  echo "failed: la3 held in cycle 7"
end
meas tran chk145 find v(PRE_N) at=155.7n
if chk145 < high
  let errors = errors + 1
  echo "failed: pre_n off in cycle 7"
end
meas tran chk146 find v(PRE_N) at=149.8n
if chk146 > low
  let errors = errors + 1
  echo "failed: pre_n on ahead of cycle 7"
end
meas tran chk147 find v(LOPEN) at=155.7n
if chk147 > low
  let errors = errors + 1
  echo "failed: latches closed in cycle 7"
end
meas tran chk148 find v(LOPEN) at=149.8n
if chk148 < high
  let errors = errors + 1
  echo "failed: latches open ahead of cycle 7"
end
meas tran chk149 find v(Q) at=199.7n
if chk149 > low
  let errors = errors + 1
  echo "failed: q after cycle 7"
end

* retention with the clock stopped
meas tran chk150 max v(ren_far) from=180n to=200n
if chk150 > low
  let errors = errors + 1
  echo "failed: ren low in retention"
end
meas tran chk151 max v(wen_far) from=180n to=200n
if chk151 > low
  let errors = errors + 1
  echo "failed: wen low in retention"
end
meas tran chk152 max v(VCS_BOOST) from=180n to=200n
if chk152 > low
  let errors = errors + 1
  echo "failed: vcs_boost low in retention"
end
meas tran chk153 max v(VWL_BOOST) from=180n to=200n
if chk153 > low
  let errors = errors + 1
  echo "failed: vwl_boost low with boost_off"
end
let control_ok = errors = 0

* supply current with the clock stopped, CE low and BOOST_OFF high
meas tran leak_ctl avg i(VMCTL) from=190n to=200n
meas tran leak_out avg i(VMOUT) from=190n to=200n
meas tran leak_data avg i(VMDATA) from=190n to=200n
let control_leak_ua = leak_ctl * 1e6
let output_latch_leak_ua = leak_out * 1e6
let data_latch_leak_ua = leak_data * 1e6

echo "ren_delay_ns = $&ren_delay_ns"
echo "wen_delay_ns = $&wen_delay_ns"
echo "clkd_delay_ns = $&clkd_delay_ns"
echo "clkd_max_ns = $&clkd_max_ns"
echo "ren_fall_ns = $&ren_fall_ns"
echo "wen_fall_ns = $&wen_fall_ns"
echo "rearm_ns = $&rearm_ns"
echo "lopen_close_ns = $&lopen_close_ns"
echo "vcs_boost_delay_ns = $&vcs_boost_delay_ns"
echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "latch_open_ns = $&latch_open_ns"
echo "errors = $&errors"
echo "control_ok = $&control_ok"
echo "control_leak_ua = $&control_leak_ua"
echo "output_latch_leak_ua = $&output_latch_leak_ua"
echo "data_latch_leak_ua = $&data_latch_leak_ua"
.endc

.end

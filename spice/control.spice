* Subdra control: input latches, clocks, phase enables and mode select

.subckt control CLK CE WE BOOST_OFF A0 A1 A2 A3 LA0 LA1 LA2 LA3 REN WEN PRE_N LOPEN
+ VCS_BOOST VWL_BOOST VCC VSS

* input latches, open while CLK and CLKD are both low
XLCE CE LOPEN_ALL CE_HELD VCC VSS input_latch
XLWE WE LOPEN_ALL WE_HELD VCC VSS input_latch
XLBOOST BOOST_OFF LOPEN_ALL BOOST_OFF_HELD VCC VSS input_latch
XLA0 A0 LOPEN_ALL LA0 VCC VSS input_latch
XLA1 A1 LOPEN_ALL LA1 VCC VSS input_latch
XLA2 A2 LOPEN_ALL LA2 VCC VSS input_latch
XLA3 A3 LOPEN_ALL LA3 VCC VSS input_latch

* delayed clock, precharge clock and latch opening
XDELAY CLK CLKD VCC VSS clock_delay
XPRECHARGE CLK CLKD PRE_N LOPEN_ALL VCC VSS precharge_clock

* The data latches open in the low phase unless the CE and WE pins ask for a read, so a
* read leaves them and the write drivers still. The pins are taken ahead of their
* latches, because the held mode of a write would open them for a moment after its
* falling edge. They stay open in retention so that their state is always written.
* The inverter's PMOS is off in retention whenever WE is high, so it is 0.25 um long.
XMWEINP WE_IN_B WE VCC VCC sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
+ nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 mult=1 m=1
XMWEINN WE_IN_B WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENPE dopen_high CE VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENPW dopen_high WE_IN_B VCC VCC sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENPC LOPEN PRE_N dopen_high VCC sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENNC LOPEN PRE_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
+ nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENNE LOPEN CE dopen_low VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1
XMDOPENNW dopen_low WE_IN_B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=1 m=1

* mode select
XMODE CE_HELD WE_HELD BOOST_OFF_HELD RD WR VCS_BOOST VWL_BOOST VCC VSS mode_select

* phase enables, two stages from the CLK pin
XREAD CLK RD REN VCC VSS read_enable
XWRITE CLK WR WEN VCC VSS write_enable

* Wire estimates use met1 0.14 um wide from the kit's extraction rules: 25.78 aF/um2 area,
* 40.57 aF/um fringe per edge and 44 aF/um sidewall to each neighbour, 0.17 fF/um in all.
* Nets leaving the block carry their wire in the macro.

* CLK to the four clock cells, 60 um at 0.17 fF/um
CCLK CLK VSS 10.2f

* CLKD, 20 um at 0.17 fF/um
CCLKD CLKD VSS 3.4f

* LOPEN_ALL to the seven latches here, 40 um at 0.17 fF/um
CLOPEN LOPEN_ALL VSS 6.8f

* WE_IN_B, 20 um at 0.17 fF/um
CWEIN WE_IN_B VSS 3.4f

* RD and WR, 20 um each at 0.17 fF/um
CRD RD VSS 3.4f
CWR WR VSS 3.4f

* held mode bits, 20 um each at 0.17 fF/um
CCEH CE_HELD VSS 3.4f
CWEH WE_HELD VSS 3.4f
CBOH BOOST_OFF_HELD VSS 3.4f

.ends control

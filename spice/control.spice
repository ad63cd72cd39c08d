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

* data latches shut in a low phase ahead of a read
XDATAEN CE WE PRE_N LOPEN VCC VSS data_latch_enable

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


* RD and WR, 20 um each at 0.17 fF/um
CRD RD VSS 3.4f
CWR WR VSS 3.4f

* held mode bits, 20 um each at 0.17 fF/um
CCEH CE_HELD VSS 3.4f
CWEH WE_HELD VSS 3.4f
CBOH BOOST_OFF_HELD VSS 3.4f

.ends control

* Row path alone: control, predecoders, row NANDs, wordline drivers and rail switch
* Needs column_loads.cir beside it and .param vread, boost_off and boost. Two reads
* (row 1, then row 0) and two writes of row 1 on edges at 10, 30, 50 and 70 ns, with
* the loads of all 16 columns in place of the column.

.param vbr={min(vread+boost, 1.95)}
.param tr=0.2n

* rails through their source resistance
Vvcc vcc_src 0 {vread}
Rvcc vcc_src vcc 1
Vvboost vboost_src 0 {vbr}
Rvboost vboost_src vboost 1

* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(vnw)={vbr} v(roff)=0 v(roff_n)={vbr}

* clock, 10 ns high; inputs move 0.5 ns after the falling edge
Vclk clk_src 0 pwl(0 0 10n 0 '10n+tr' {vread} 20n {vread} '20n+tr' 0 30n 0 '30n+tr' {vread}
+ 40n {vread} '40n+tr' 0 50n 0 '50n+tr' {vread} 60n {vread} '60n+tr' 0 70n 0 '70n+tr' {vread}
+ 80n {vread} '80n+tr' 0)
Rclk clk_src clk 100
Vce ce_src 0 {vread}
Rce ce_src ce 100
Va0 a0_src 0 pwl(0 {vread} 20.5n {vread} '20.5n+tr' 0 40.5n 0 '40.5n+tr' {vread})
Ra0 a0_src a0 100
Vwe we_src 0 pwl(0 0 40.5n 0 '40.5n+tr' {vread})
Rwe we_src we 100
Vd d_src 0 pwl(0 0 40.5n 0 '40.5n+tr' {vread} 60.5n {vread} '60.5n+tr' 0)
Rd d_src d 100
Vboff boff_src 0 {boost_off*vread}
Rboff boff_src boost_off 100
Ra1 a1 0 100
Ra2 a2 0 100
Ra3 a3 0 100

* periphery, with the data latch and cell supply shifter of one column
xcontrol clk ce we boost_off a0 a1 a2 a3 la0 la1 la2 la3 ren wen pre_n lopen vcs_boost vwl_boost vcc 0 control
Rrail_off rail_off 0 100
xwell rail_off roff roff_n vcc vboost vnw 0 well_selector
xrailshift vwl_boost roff roff_n gccw gbstw vcc vboost vnw 0 split_shifter
xrail gccw gbstw vwl vcc vboost vnw 0 rail_switch
xdlatch d lopen ld vcc 0 input_latch
xcolshift vcs_boost roff roff_n gcc gbst vcc vboost vnw 0 split_shifter

* predecoders and rows 0 and 1
xpre0 la0 la1 p00 p01 p02 p03 vcc 0 predecoder
xpre1 la2 la3 p10 p11 p12 p13 vcc 0 predecoder
xrnand0 p00 p10 ren rsel0_n vcc 0 row_nand
xrnand1 p01 p10 ren rsel1_n vcc 0 row_nand
xwnand0 p00 p10 wen wsel0_n vcc 0 row_nand
xwnand1 p01 p10 wen wsel1_n vcc 0 row_nand
xrdrv0 rsel0_n rwl0 vcc vwl 0 wordline_driver
xrdrv1 rsel1_n rwl1 vcc vwl 0 wordline_driver
xwdrv0 wsel0_n wwl0 vcc vwl 0 write_wordline_driver
xwdrv1 wsel1_n wwl1 vcc vwl 0 write_wordline_driver

* Wordlines of 16 columns: the extracted 1.47 fF (RWL) and 1.92 fF (WWL) per column,
* 10 um of met1 at 0.17 fF/um, one read-access gate (0.42/1) and two pass gates
* (0.42/0.15) per column.
Crwl0 rwl0 0 25.2f
Crwl1 rwl1 0 25.2f
Cwwl0 wwl0 0 32.4f
Cwwl1 wwl1 0 32.4f
XMload_rwl0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad=0 as=0 pd=0 ps=0
XMload_rwl1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.72 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=13.44 nf=1 ad=0 as=0 pd=0 ps=0

* REN and WEN on the row NANDs of the other 14 rows
XMload_ren_rows_n 0 ren 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=1 ad=0 as=0 pd=0 ps=0
XMload_ren_rows_p vcc ren vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wen_rows_n 0 wen 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wen_rows_p vcc wen vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=0 as=0 pd=0 ps=0

* The sixteenth column on the control lines, beside the 15 of column_loads.cir: its
* output latch enable, precharge PMOS and write driver pass gates with the drawn
* column's 1.21 fF of PRE_N and 2.32 fF of WEN.
XMload_ren_own_n 0 ren 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.92 nf=1 ad=0 as=0 pd=0 ps=0
XMload_ren_own_p vcc ren vcc vcc sky130_fd_pr__pfet_01v8 L=0.2 W=0.84 nf=1 ad=0 as=0 pd=0 ps=0
XMload_pre_own vcc pre_n vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wen_own 0 wen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=0 as=0 pd=0 ps=0
Cpre_own pre_n 0 1.21f
Cwen_own wen 0 2.32f

.tran 0.1n 91n

* Critical column: one column with its row path, control, sense and output latch
* Needs column_loads.cir beside it for the other 15 columns, and from the bench the rails
* vcc and vboost and the inputs clk, ce, we, boost_off, rail_off, a0 to a3 and d.

* periphery
xcontrol clk ce we boost_off a0 a1 a2 a3 la0 la1 la2 la3 ren wen pre_n lopen vcs_boost vwl_boost vcc 0 control
xwell rail_off roff roff_n vcc vboost vnw 0 well_selector
xrailshift vwl_boost roff roff_n gccw gbstw vcc vboost vnw 0 split_shifter
xrail gccw gbstw vwl vcc vboost vnw 0 rail_switch
xdlatch d lopen ld vcc 0 input_latch
xcolshift vcs_boost roff roff_n gcc gbst vcc vboost vnw 0 split_shifter

* row path: the predecoders and rows 0 and 1 as in the row decoder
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

* rows 2 to 15 stay unselected: one driver with its input high holds each set
xrdrvrest vcc rwl_rest vcc vwl 0 wordline_driver
xwdrvrest vcc wwl_rest vcc vwl 0 write_wordline_driver

* Wordline wire of the other 15 columns at their extracted 1.47 fF (RWL) and 1.92 fF
* (WWL) each, and 10 um of met1 at 0.17 fF/um from the driver to the first column
Crwl0 rwl0 0 23.8f
Crwl1 rwl1 0 23.8f
Cwwl0 wwl0 0 30.5f
Cwwl1 wwl1 0 30.5f

* the column under test
xcolumn rwl0 rwl1 rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ wwl0 wwl1 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ pre_n ld wen gcc gbst so vcc vboost vnw 0 column
xout so ren q vcc 0 output_latch
xqload q 0 0 vcc vcc q_load sky130_fd_sc_hd__inv_1
Cqwire q 0 10f

* Rows 0 and 1 carry the read-access (0.42/1) and pass gates (0.42/0.15) of the other
* 15 columns, and REN and WEN reach the row NAND inputs (N 2.0 lvt, P 0.84) of the
* other 14 rows. The other columns' loads on the control lines are in column_loads.cir.
XMload_rwl0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.3 nf=1 ad=0 as=0 pd=0 ps=0
XMload_rwl1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.3 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0
XMload_ren_rows_n 0 ren 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=1 ad=0 as=0 pd=0 ps=0
XMload_ren_rows_p vcc ren vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wen_rows_n 0 wen 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wen_rows_p vcc wen vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=0 as=0 pd=0 ps=0

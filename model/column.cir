* Extracted column alone, its wordlines driven by the project's wordline drivers
* Needs .param vread, boost_off and boost. Cycles start at 10, 30, 50 and 70 ns: read
* row 1 (holds 0), read row 0 (holds 1), write 1 into row 1, write 0 into row 1. Rows 2
* to 15 hold 1, the fill that slows the read. Only the column's own VCC and VBOOST
* pins are on vcc and vboost; every driver and load sits on the drv rails.

.param vbr={min(vread+boost, 1.95)}
.param vwl_level={boost_off > 0.5 ? vread : vbr}
.param vcs_sel={boost_off > 0.5 ? 0 : vread}
.param tr=0.2n

* rails of the column
Vvcc vcc_src 0 {vread}
Rvcc vcc_src vcc 1
Vvboost vboost_src 0 {vbr}
Rvboost vboost_src vboost 1

* rails of the drivers and loads
Vvcc_drv vcc_drv_src 0 {vread}
Rvcc_drv vcc_drv_src vcc_drv 1
Vvboost_drv vboost_drv_src 0 {vbr}
Rvboost_drv vboost_drv_src vboost_drv 1

* The well rail is fed by a switch whose gate comes from gates on that rail, which
* took the operating point five times the Newton iterations, so it gets its level.
.nodeset v(vnw)={vbr} v(roff)=0 v(roff_n)={vbr}
Vvwl vwl_src 0 {vwl_level}
Rvwl vwl_src vwl 1

* Wordline driver inputs, active low, each fed from a source through 100 ohm. The
* selects fall 0.2 ns after each cycle start and rise 0.9 ns after the falling edge,
* as the row NANDs do after the clock.
Vrsel0 rsel0_src 0 pwl(0 {vread} 30.2n {vread} '30.2n+tr' 0 40.9n 0 '40.9n+tr' {vread})
Rrsel0 rsel0_src rsel0_n 100
Vrsel1 rsel1_src 0 pwl(0 {vread} 10.2n {vread} '10.2n+tr' 0 20.9n 0 '20.9n+tr' {vread})
Rrsel1 rsel1_src rsel1_n 100
Vwsel1 wsel1_src 0 pwl(0 {vread} 50.2n {vread} '50.2n+tr' 0 60.9n 0 '60.9n+tr' {vread}
+ 70.2n {vread} '70.2n+tr' 0 80.9n 0 '80.9n+tr' {vread})
Rwsel1 wsel1_src wsel1_n 100
xrdrv0 rsel0_n rwl0 vcc_drv vwl 0 wordline_driver
xrdrv1 rsel1_n rwl1 vcc_drv vwl 0 wordline_driver
xwdrv0 vcc_drv wwl0 vcc_drv vwl 0 write_wordline_driver
xwdrv1 wsel1_n wwl1 vcc_drv vwl 0 write_wordline_driver
xrdrvrest vcc_drv rwl_rest vcc_drv vwl 0 wordline_driver
xwdrvrest vcc_drv wwl_rest vcc_drv vwl 0 write_wordline_driver

* the other 15 columns on rows 0 and 1, as in the read path
Crwl0 rwl0 0 23.8f
Crwl1 rwl1 0 23.8f
Cwwl0 wwl0 0 30.5f
Cwwl1 wwl1 0 30.5f
XMload_rwl0 0 rwl0 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.3 nf=1 ad=0 as=0 pd=0 ps=0
XMload_rwl1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=6.3 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl0 0 wwl0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0
XMload_wwl1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0

* Precharge released 0.1 ns after each cycle start and set 1.5 ns after the falling
* edge, write enable high in the write cycles, each through a kit buffer sized like the
* control block's driver and loaded by the other 15 columns as column_loads.cir does.
Vpre pre_src 0 pwl(0 0 10.1n 0 '10.1n+tr' {vread} 21.5n {vread} '21.5n+tr' 0
+ 30.1n 0 '30.1n+tr' {vread} 41.5n {vread} '41.5n+tr' 0
+ 50.1n 0 '50.1n+tr' {vread} 61.5n {vread} '61.5n+tr' 0
+ 70.1n 0 '70.1n+tr' {vread} 81.5n {vread} '81.5n+tr' 0)
Rpre pre_src pre_in 100
xpre pre_in 0 0 vcc_drv vcc_drv pre_n sky130_fd_sc_hd__buf_4
XMload_pre vcc_drv pre_n vcc_drv vcc_drv sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=0 as=0 pd=0 ps=0
Cpre_wire pre_n 0 19.9f
Vwen wen_src 0 pwl(0 0 50.1n 0 '50.1n+tr' {vread} 60.4n {vread} '60.4n+tr' 0
+ 70.1n 0 '70.1n+tr' {vread} 80.4n {vread} '80.4n+tr' 0)
Rwen wen_src wen_in 100
xwen wen_in 0 0 vcc_drv vcc_drv wen sky130_fd_sc_hd__buf_8
XMload_wen 0 wen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=1 ad=0 as=0 pd=0 ps=0
Cwen_wire wen 0 36.5f

* write data, moved in the low phase before each write
Vd d_src 0 pwl(0 0 40.5n 0 '40.5n+tr' {vread} 60.5n {vread} '60.5n+tr' 0)
Rd d_src d_in 100
xd d_in 0 0 vcc_drv vcc_drv d sky130_fd_sc_hd__buf_1

* Cell supply select: at VBOOST for the boosted reads, back to VCC 2.4 ns after the
* falling edge of the last read, when the control block latches the write.
Vvcs vcs_src 0 pwl(0 {vcs_sel} 42.4n {vcs_sel} '42.4n+tr' 0)
Rvcs vcs_src vcs_boost 100
Rrail_off rail_off 0 100
xwell rail_off roff roff_n vcc_drv vboost_drv vnw 0 well_selector
xcolshift vcs_boost roff roff_n gcc gbst vcc_drv vboost_drv vnw 0 split_shifter

* the column under test
xcolumn rwl0 rwl1 rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest rwl_rest
+ wwl0 wwl1 wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest wwl_rest
+ pre_n d wen gcc gbst so vcc vboost vnw 0 column

* its next stage, the output latch open in the read cycles and its load
Vren ren_src 0 pwl(0 0 10.1n 0 '10.1n+tr' {vread} 20.4n {vread} '20.4n+tr' 0
+ 30.1n 0 '30.1n+tr' {vread} 40.4n {vread} '40.4n+tr' 0)
Rren ren_src ren_in 100
xren ren_in 0 0 vcc_drv vcc_drv ren sky130_fd_sc_hd__buf_2
xout so ren q vcc_drv 0 output_latch
xqload q 0 0 vcc_drv vcc_drv q_load sky130_fd_sc_hd__inv_1
Cqwire q 0 10f

* Row 0 holds 1, row 1 holds 0, rows 2 to 15 hold 1, preset by the flat names of the
* extracted column through the node that holds 0.
.ic v(xcolumn.xcell0_qb)=0 v(xcolumn.xcell1_q)=0 v(xcolumn.xcell2_qb)=0 v(xcolumn.xcell3_qb)=0
+ v(xcolumn.xcell4_qb)=0 v(xcolumn.xcell5_qb)=0 v(xcolumn.xcell6_qb)=0 v(xcolumn.xcell7_qb)=0
+ v(xcolumn.xcell8_qb)=0 v(xcolumn.xcell9_qb)=0 v(xcolumn.xcell10_qb)=0 v(xcolumn.xcell11_qb)=0
+ v(xcolumn.xcell12_qb)=0 v(xcolumn.xcell13_qb)=0 v(xcolumn.xcell14_qb)=0 v(xcolumn.xcell15_qb)=0

.tran 0.1n 91n

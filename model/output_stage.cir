* Output latch alone, SO from a kit inverter through a resistor
* Needs .param vread, rbl_start, rbl_end and rbl_return. Reads on edges at 10 and 30 ns:
* SO stays low in the first and rises in the second. Only the latch is on vcc.

.param tr=0.2n

Vvcc vcc_src 0 {vread}
Rvcc vcc_src vcc 1
Vvcc_drv vcc_drv_src 0 {vread}
Rvcc_drv vcc_drv_src vcc_drv 1

* The SO driver's input falls from rbl_start to rbl_end, as slowly as the column's own
* RBL at its sense trip, so that SO rises about as fast as in the column. A 0.2 ns edge
* gave SO a 60 ps rise against 0.8 ns in the column and halved SO to Q at tt.
Vrbl rbl_src 0 pwl(0 {vread} {rbl_start} {vread} {rbl_end} 0 {rbl_return} 0 'rbl_return+tr' {vread})
Rrbl rbl_src rbl 100
xso rbl 0 0 vcc_drv vcc_drv so sky130_fd_sc_hd__inv_2

* latch enable through a kit buffer, high in both read phases
Vren ren_src 0 pwl(0 0 10.1n 0 '10.1n+tr' {vread} 20.4n {vread} '20.4n+tr' 0
+ 30.1n 0 '30.1n+tr' {vread} 40.4n {vread} '40.4n+tr' 0)
Rren ren_src ren_in 100
xren ren_in 0 0 vcc_drv vcc_drv ren sky130_fd_sc_hd__buf_2

xout so ren q vcc 0 output_latch
xqload q 0 0 vcc_drv vcc_drv q_load sky130_fd_sc_hd__inv_1
Cqwire q 0 10f

.tran 0.1n 51n

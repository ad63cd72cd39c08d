Subdra bit slice alone: output latch open, SO to Q for a 1 and a 0

.param vbst = {min(vdd + boost, 1.95)}

* rails through their source resistance; the well selector is not part of this deck,
* so VNW sits on the VBOOST source
vvcc vcc_source 0 {vdd}
rvcc vcc_source VCC 0.5
vvbst vbst_source 0 {vbst}
rvbst vbst_source VBOOST 1
rvnw vbst_source VNW 1
rvss VSS 0 0.5

* slice under test
xbit D LOPEN LD VCS_BOOST ROFF ROFF_N GCC GBST SO REN Q VCC VBOOST VNW VSS bit_io

* The column's sense stage drives SO. RBL falls from 4 ns as a cell reading 1 pulls
* it, then its own precharge device pulls it up again from 10 ns, both with the latch
* open. The macro's own order follows: a 1 from 13 ns, the latch closed at 16 ns,
* the precharge at 17 ns, and the latch opened on a 0 at 19 ns.
vrbl rbl_source 0 pwl(0 {vdd} 4n {vdd} 5n 0 10n 0 10.1n {vdd} 13n {vdd} 14n 0 17n 0 17.1n {vdd})
rrbl rbl_source RBL 2k
* RBL, 48 um at 0.17 fF/um
crbl RBL VSS 8.2f
vpre pre_source 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0 18.5n 0 18.6n {vdd})
rpre pre_source pre_in 100
xpre pre_in VSS VSS VCC VCC PRE_N sky130_fd_sc_hd__buf_2
.include $ROOT/build/netlist/read_sense.spice
xsense PRE_N RBL SO VCC VSS read_sense

* REN opens the output latch at 2 ns, closes it at 16 ns and opens it again at 19 ns
vren ren_source 0 pwl(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0 19n 0 19.1n {vdd})
rren ren_source ren_in 100
xren ren_in VSS VSS VCC VCC REN sky130_fd_sc_hd__buf_2

* Q into its pin, as the control bench loads it
xpin Q VSS VSS VCC VCC Q_PIN sky130_fd_sc_hd__inv_1
cq Q VSS 10f

* The rest of the slice holds still: the input latch closed, the cell supply on
* VBOOST as in a read, and the boost rail in use. LD, GCC and GBST drive their column
* stages.
rd D VSS 1k
rlopen LOPEN VSS 1k
rvcs_boost VCC VCS_BOOST 1k
rroff ROFF VSS 1k
rroff_n vbst_source ROFF_N 1k
.include $ROOT/build/netlist/supply_mux.spice
.include $ROOT/build/netlist/write_driver.spice
xmux GCC GBST VCS VCC VBOOST VNW supply_mux
xwrite LD WEN WBL WBLB VCC VSS write_driver
rwen WEN VSS 1k
rwbl VCC WBL 10k
rwblb VCC WBLB 10k

.control
set num_threads=1
save SO Q REN VCC
tran 5p 22n

meas tran vcc_level find v(VCC) at=3.9n
let vcc_half = vcc_level / 2
meas tran so_up when v(SO)=vcc_half rise=1 from=4n to=10n
meas tran so_down when v(SO)=vcc_half fall=1 from=10n to=16n

* a Q that never follows reads as the end of its window
let q_up = 10e-9
let q_down = 16e-9
meas tran q_up when v(Q)=vcc_half rise=1 from=4n to=10n
meas tran q_down when v(Q)=vcc_half fall=1 from=10n to=16n
let rise_ns = (q_up - so_up) * 1e9
let fall_ns = (q_down - so_down) * 1e9
let so_to_q_ns = rise_ns
if fall_ns > rise_ns
  let so_to_q_ns = fall_ns
end
echo "so_to_q_rise_ns = $&rise_ns"
echo "so_to_q_fall_ns = $&fall_ns"
echo "so_to_q_ns = $&so_to_q_ns"

* the read of a 0 as the macro makes it: Q leaves 1 as the latch opens on a low SO
meas tran q_closed find v(Q) at=18.9n
let q_held = q_closed gt vcc_half
echo "q_held = $&q_held"
meas tran ren_open when v(REN)=vcc_half rise=1 from=18.5n
let q_open = 22e-9
meas tran q_open when v(Q)=vcc_half fall=1 from=18.5n to=22n
let ren_to_q_fall_ns = (q_open - ren_open) * 1e9
echo "ren_to_q_fall_ns = $&ren_to_q_fall_ns"
.endc

.end

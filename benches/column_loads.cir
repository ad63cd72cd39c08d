* The other 15 columns on the control lines, each as the sum of its gates
* Needs nodes ren, wen, pre_n, vcs_boost, lopen, roff, roff_n, vcc, vboost and vnw. One wide finger each: the kit's
* models take narrow fingers with nf above 1 into a bin with negative mobility.

* REN: 15 output latch enables (N 0.42 + 1.5 lvt, P 0.42 + 0.42 long)
XMload_ren_n 0 ren 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=28.8 nf=1 ad=0 as=0 pd=0 ps=0
XMload_ren_p vcc ren vcc vcc sky130_fd_pr__pfet_01v8 L=0.2 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0
* WEN: 15 write drivers' pass gates (2 x 2.0)
XMload_wen_n 0 wen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=1 ad=0 as=0 pd=0 ps=0
* PRE_N: 15 precharge PMOS (1.0)
XMload_pre vcc pre_n vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=15 nf=1 ad=0 as=0 pd=0 ps=0
* VCS_BOOST: 14 split shifter inputs (N 0.42 + 1.0, P 0.84), and the 15th below
XMload_vcs_n 0 vcs_boost 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=19.88 nf=1 ad=0 as=0 pd=0 ps=0
XMload_vcs_p vcc vcs_boost vcc vcc sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=0 as=0 pd=0 ps=0
* VNW: the output stages of the other 15 split shifters, as one shifter driving the
* switch gates of 15 columns (4 um of each switch), so that VNW delivers their charge
* when the cell supplies move. One shifter with 15 loads draws the same charge over a
* longer edge, so the droop on VNW is somewhat smaller than in the macro.
xshift_rest vcs_boost roff roff_n gcc_rest gbst_rest vcc vboost vnw 0 split_shifter
XMload_gcc_rest vcc gcc_rest vcc vnw sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=1 ad=0 as=0 pd=0 ps=0
XMload_gbst_rest vboost gbst_rest vboost vnw sky130_fd_pr__pfet_01v8_hvt L=0.15 W=60 nf=1 ad=0 as=0 pd=0 ps=0
* VNW of the other 15 columns, their wells and wire at the extracted 47.77 fF each
Cvnw_rest vnw 0 716.6f
* LOPEN: 15 data latch enables (N 0.42 + 0.84, P 0.42 + 0.42 long)
XMload_lopen_n 0 lopen 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=18.9 nf=1 ad=0 as=0 pd=0 ps=0
XMload_lopen_p vcc lopen vcc vcc sky130_fd_pr__pfet_01v8 L=0.25 W=12.6 nf=1 ad=0 as=0 pd=0 ps=0
* Control lines across the 16 columns, 100 um of met1 at 0.17 fF/um as in the macro.
* WEN and PRE_N cross the drawn columns instead, at the extracted 2.32 fF and 1.21 fF
* of each of the other 15, with 10 um at 0.17 fF/um from the control block.
Cren_wire ren 0 17f
Cwen_wire wen 0 36.5f
Cpre_wire pre_n 0 19.9f
Clopen_wire lopen 0 17f
Cvcs_boost_wire vcs_boost 0 17f

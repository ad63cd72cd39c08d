v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=RWL}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=WWL}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=WBL}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=WBLB}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=RBL}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VCS}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VNW}
C {iopin.sym} -400 10 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.22 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=Q}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=QB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VNW}
T {pull-up of Q, standard threshold and 0.22 um long: Q carries the read driver's gate and finishes its rise through this device alone, which at ss_cold and 1.2 V drives about 40 % more than a minimum high-threshold device, and leaks 0.54 nA at ff, 125 C against 0.12 nA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=QB}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {pull-down, minimum since reads never load Q, and a longer channel leaks no less at this width} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VCS}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VNW}
T {pull-up of QB, minimum with high threshold against retention leakage (0.12 nA at ff, 125 C), since QB carries no read gate and settles within 2 ns at 1.35 V} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 420 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l15 lab=Q}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=VSS}
T {pull-down, as M2} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} -280 430 0 0 {name=l18 lab=Q}
C {lab_pin.sym} -320 400 0 0 {name=l19 lab=WWL}
C {lab_pin.sym} -280 400 0 0 {name=l20 lab=VSS}
T {pass gate, minimum, driven from VBOOST in a write, and a longer channel leaks no less at this width} -240 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 720 430 0 0 {name=l22 lab=QB}
C {lab_pin.sym} 680 400 0 0 {name=l23 lab=WWL}
C {lab_pin.sym} 720 400 0 0 {name=l24 lab=VSS}
T {pass gate, as M5} 760 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MR1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=RBL}
C {lab_pin.sym} 1020 30 0 0 {name=l26 lab=RS}
C {lab_pin.sym} 980 0 0 0 {name=l27 lab=RWL}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=VSS}
T {read access, minimum width, L = 1 to keep the read wordline near 70 fF} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MR2 L=3.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=RS}
C {lab_pin.sym} 1020 230 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l31 lab=Q}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=VSS}
T {read driver, L = 3.5 so the stack discharge sets the read time (about 4 ns at ss, -40 C on the extracted bitline) and the boost still gains 100 mV} 1060 180 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=PRE_N}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=RBL}
C {opin.sym} -400 -140 0 0 {name=p2 lab=SO}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=VCC}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PRE_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VCC}
T {precharge, restores a fully discharged RBL well inside the low phase} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VCC}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=KEEP}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=SO}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VCC}
T {keeper switch, short so that SO drives a small gate} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 200 0 0 {name=M5 L=1.8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=KEEP}
C {lab_pin.sym} 420 230 0 0 {name=l18 lab=RBL}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VCC}
T {keeper, high threshold with its gate on VSS, short because its channel loads RBL, and still holds 15 leaking cells at ff and 125 C} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.17 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=SO}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=RBL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VCC}
T {sense pull-up, wide to put the trip point high, and 0.17 um long since it is off in retention (11 nA at ff, 125 C, against 116 nA at minimum length). At 0.18 um the read took 0.55 ns longer at ss_cold.} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l13 lab=SO}
C {lab_pin.sym} 820 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l15 lab=RBL}
C {lab_pin.sym} 820 200 0 0 {name=l16 lab=VSS}
T {sense pull-down, minimum to put the trip point high} 860 180 0 0 0.2 0.2 {}

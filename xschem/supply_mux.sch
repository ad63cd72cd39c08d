v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=GCC}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=GBST}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=VCS}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=VCC}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VBOOST}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VCS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=GCC}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VNW}
T {VCC switch, sized for 10 mV settling in 3 ns and little droop in a write} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M2 L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=VBOOST}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=VCS}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=GBST}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VNW}
T {VBOOST switch, high threshold: with the boost rail off it holds all of VCC across it, and leaks 0.04 nA/um at ff, 125 C against 45 nA/um at standard threshold} 460 -20 0 0 0.2 0.2 {}

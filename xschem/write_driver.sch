v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=D}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=WEN}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=WBL}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=WBLB}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VSS}
T {data and complement} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.25 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=DB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=D}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VCC}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=D}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.25 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 320 30 0 0 {name=l10 lab=DT}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VCC}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=DT}
C {lab_pin.sym} 320 230 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l15 lab=DB}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=VSS}
T {pull-ups 0.25 um long, since one of them is off in retention and the write settles far inside its limit} 60 -20 0 0 0.2 0.2 {}
T {bitline pass gates} 640 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=WBL}
C {lab_pin.sym} 720 30 0 0 {name=l18 lab=DT}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=WEN}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VSS}
T {pass gate, only its low side matters and it must sink a cell pass gate} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=WBLB}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=DB}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=WEN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}

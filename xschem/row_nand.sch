v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row NAND3, phase enable on the output transistor} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A}
C {ipin.sym} 0 40 0 0 {name=p2 lab=B}
C {ipin.sym} 0 80 0 0 {name=p3 lab=C}
C {opin.sym} 0 120 0 0 {name=p4 lab=Y}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VCC}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNC
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=C}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=X1}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VSS}
T {phase enable arrives last, so it sits next to Y} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNA
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=X1}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=X2}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {three-high low-threshold stack, read path} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNB
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=X2}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {three-high low-threshold stack, read path} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPC
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=C}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VCC}
T {rising Y only deselects the row} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=A}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VCC}
T {minimum, address is settled before C} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=B}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VCC}
T {minimum, address is settled before C} 860 340 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level-shifting write wordline driver, VCC in, VWL out} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN_N}
C {opin.sym} 0 40 0 0 {name=p2 lab=WL}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VCC}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VWL}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI
L=0.25
W=3.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=IN_N}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VCC}
T {off in retention, 0.25 um long against leakage} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNI
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=IN_N}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {falling IN only deselects} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNS
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {pulls X low against MPS, standard threshold since it is off in retention} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNSB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=XB}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=IN_N}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
T {deselect side, low-threshold} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPS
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
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=X}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=XB}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=VWL}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VWL}
T {a third of MNS, so the select wins against it} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPSB
L=0.25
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
C {lab_pin.sym} 820 330 0 1 {name=l21 lab=XB}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=X}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VWL}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VWL}
T {releases MPS once X falls, 0.25 um long against leakage} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPO
L=0.25
W=10.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 1 {name=l25 lab=WL}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=VWL}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VWL}
T {off in retention, 0.25 um long against leakage, since the write settles far inside its limit} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 0 0 {name=MNO
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l29 lab=WL}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1620 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l32 lab=VSS}
T {holds an unselected WL at 0 V and drops the selected one at the phase end} 1660 340 0 0 0.2 0.2 {}

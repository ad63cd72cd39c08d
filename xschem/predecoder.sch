v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 to 4 predecoder, active-high outputs} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 40 0 0 {name=p2 lab=A1}
C {opin.sym} 0 80 0 0 {name=p3 lab=Y0}
C {opin.sym} 0 120 0 0 {name=p4 lab=Y1}
C {opin.sym} 0 160 0 0 {name=p5 lab=Y2}
C {opin.sym} 0 200 0 0 {name=p6 lab=Y3}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VCC}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA0
L=0.25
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
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=A0_N}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VCC}
T {input complement, drives four NAND2 inputs, 0.25 um long since it is off in retention} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNA0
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
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=A0_N}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {minimum, off the read path} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPA1
L=0.25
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
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=A1_N}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VCC}
T {input complement, drives four NAND2 inputs, 0.25 um long since it is off in retention} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNA1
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
C {lab_pin.sym} 1620 -30 0 1 {name=l13 lab=A1_N}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
T {minimum, off the read path} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPN0A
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
C {lab_pin.sym} 420 330 0 1 {name=l17 lab=Y0_N}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=A0_N}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VCC}
T {0.25 um long, output settles in the low phase} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPN0B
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
C {lab_pin.sym} 820 330 0 1 {name=l21 lab=Y0_N}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=A1_N}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VCC}
T {0.25 um long, output settles in the low phase} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNN0A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=Y0_N}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=A0_N}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=S0}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=VSS}
T {two-high stack at twice minimum} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNN0B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 270 0 1 {name=l29 lab=S0}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=A1_N}
C {lab_pin.sym} 1620 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 300 0 1 {name=l32 lab=VSS}
T {two-high stack at twice minimum} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPY0
L=0.25
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 630 0 1 {name=l33 lab=Y0}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=Y0_N}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=VCC}
T {8 row NAND gates and 50 um of wire, about 60 fF, 0.25 um long and wider since it is off in retention} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNY0
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 1 {name=l37 lab=Y0}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=Y0_N}
C {lab_pin.sym} 820 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l40 lab=VSS}
T {0.75 um, output settles in the low phase} 860 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPN1A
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
C {lab_pin.sym} 1220 630 0 1 {name=l41 lab=Y1_N}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=A0}
C {lab_pin.sym} 1220 570 0 1 {name=l43 lab=VCC}
C {lab_pin.sym} 1220 600 0 1 {name=l44 lab=VCC}
T {0.25 um long, output settles in the low phase} 1260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPN1B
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
C {lab_pin.sym} 1620 630 0 1 {name=l45 lab=Y1_N}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=A1_N}
C {lab_pin.sym} 1620 570 0 1 {name=l47 lab=VCC}
C {lab_pin.sym} 1620 600 0 1 {name=l48 lab=VCC}
T {0.25 um long, output settles in the low phase} 1660 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MNN1A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 1 {name=l49 lab=Y1_N}
C {lab_pin.sym} 380 900 0 0 {name=l50 lab=A0}
C {lab_pin.sym} 420 930 0 1 {name=l51 lab=S1}
C {lab_pin.sym} 420 900 0 1 {name=l52 lab=VSS}
T {two-high stack at twice minimum} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MNN1B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l53 lab=S1}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=A1_N}
C {lab_pin.sym} 820 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 900 0 1 {name=l56 lab=VSS}
T {two-high stack at twice minimum} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MPY1
L=0.25
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 930 0 1 {name=l57 lab=Y1}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=Y1_N}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 1220 900 0 1 {name=l60 lab=VCC}
T {8 row NAND gates and 50 um of wire, about 60 fF, 0.25 um long and wider since it is off in retention} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MNY1
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 870 0 1 {name=l61 lab=Y1}
C {lab_pin.sym} 1580 900 0 0 {name=l62 lab=Y1_N}
C {lab_pin.sym} 1620 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 900 0 1 {name=l64 lab=VSS}
T {0.75 um, output settles in the low phase} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPN2A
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
C {lab_pin.sym} 420 1230 0 1 {name=l65 lab=Y2_N}
C {lab_pin.sym} 380 1200 0 0 {name=l66 lab=A0_N}
C {lab_pin.sym} 420 1170 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 420 1200 0 1 {name=l68 lab=VCC}
T {0.25 um long, output settles in the low phase} 460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MPN2B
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
C {lab_pin.sym} 820 1230 0 1 {name=l69 lab=Y2_N}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=A1}
C {lab_pin.sym} 820 1170 0 1 {name=l71 lab=VCC}
C {lab_pin.sym} 820 1200 0 1 {name=l72 lab=VCC}
T {0.25 um long, output settles in the low phase} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNN2A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 1 {name=l73 lab=Y2_N}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=A0_N}
C {lab_pin.sym} 1220 1230 0 1 {name=l75 lab=S2}
C {lab_pin.sym} 1220 1200 0 1 {name=l76 lab=VSS}
T {two-high stack at twice minimum} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNN2B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1170 0 1 {name=l77 lab=S2}
C {lab_pin.sym} 1580 1200 0 0 {name=l78 lab=A1}
C {lab_pin.sym} 1620 1230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l80 lab=VSS}
T {two-high stack at twice minimum} 1660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MPY2
L=0.25
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1530 0 1 {name=l81 lab=Y2}
C {lab_pin.sym} 380 1500 0 0 {name=l82 lab=Y2_N}
C {lab_pin.sym} 420 1470 0 1 {name=l83 lab=VCC}
C {lab_pin.sym} 420 1500 0 1 {name=l84 lab=VCC}
T {8 row NAND gates and 50 um of wire, about 60 fF, 0.25 um long and wider since it is off in retention} 460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MNY2
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1470 0 1 {name=l85 lab=Y2}
C {lab_pin.sym} 780 1500 0 0 {name=l86 lab=Y2_N}
C {lab_pin.sym} 820 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 820 1500 0 1 {name=l88 lab=VSS}
T {0.75 um, output settles in the low phase} 860 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPN3A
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
C {lab_pin.sym} 1220 1530 0 1 {name=l89 lab=Y3_N}
C {lab_pin.sym} 1180 1500 0 0 {name=l90 lab=A0}
C {lab_pin.sym} 1220 1470 0 1 {name=l91 lab=VCC}
C {lab_pin.sym} 1220 1500 0 1 {name=l92 lab=VCC}
T {0.25 um long, output settles in the low phase} 1260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MPN3B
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
C {lab_pin.sym} 1620 1530 0 1 {name=l93 lab=Y3_N}
C {lab_pin.sym} 1580 1500 0 0 {name=l94 lab=A1}
C {lab_pin.sym} 1620 1470 0 1 {name=l95 lab=VCC}
C {lab_pin.sym} 1620 1500 0 1 {name=l96 lab=VCC}
T {0.25 um long, output settles in the low phase} 1660 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MNN3A
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1770 0 1 {name=l97 lab=Y3_N}
C {lab_pin.sym} 380 1800 0 0 {name=l98 lab=A0}
C {lab_pin.sym} 420 1830 0 1 {name=l99 lab=S3}
C {lab_pin.sym} 420 1800 0 1 {name=l100 lab=VSS}
T {two-high stack at twice minimum} 460 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNN3B
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 1770 0 1 {name=l101 lab=S3}
C {lab_pin.sym} 780 1800 0 0 {name=l102 lab=A1}
C {lab_pin.sym} 820 1830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l104 lab=VSS}
T {two-high stack at twice minimum} 860 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MPY3
L=0.25
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1830 0 1 {name=l105 lab=Y3}
C {lab_pin.sym} 1180 1800 0 0 {name=l106 lab=Y3_N}
C {lab_pin.sym} 1220 1770 0 1 {name=l107 lab=VCC}
C {lab_pin.sym} 1220 1800 0 1 {name=l108 lab=VCC}
T {8 row NAND gates and 50 um of wire, about 60 fF, 0.25 um long and wider since it is off in retention} 1260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MNY3
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 1770 0 1 {name=l109 lab=Y3}
C {lab_pin.sym} 1580 1800 0 0 {name=l110 lab=Y3_N}
C {lab_pin.sym} 1620 1830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l112 lab=VSS}
T {0.75 um, output settles in the low phase} 1660 1840 0 0 0.2 0.2 {}

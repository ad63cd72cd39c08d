v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=D}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {opin.sym} -400 80 0 0 {name=p3 lab=Q}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {input latch, transparent while EN is high} -400 -240 0 0 0.3 0.3 {}
T {PMOS that are off in retention are 0.25 um long, or 0.18 um on the read path, because a minimum-length pfet_01v8 leaks about 66 nA/um at ff, 125 C and 1.35 V against 0.04 nA/um at 0.25 um.} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {0.25 um long, off in retention} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MENN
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
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {minimum} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MINP1
L=0.25
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=input_high}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VCC}
T {0.25 um long, off in retention when D is high} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MINP2
L=0.15
W=3.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=input_high}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VCC}
T {on in retention} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MINN2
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
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=X}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=input_low}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {series pair} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MINN1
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
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=input_low}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=D}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VSS}
T {series pair} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MOUTP
L=0.25
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=X}
C {lab_pin.sym} 1020 270 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VCC}
T {0.25 um long, drives two 1 um PMOS gates and wire} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MOUTN
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=Q}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=X}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=VSS}
T {drives two 0.5 um NMOS gates} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MHOLDP1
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
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=hold_high}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VCC}
T {minimum width, hold only} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MHOLDP2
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
C {lab_pin.sym} 520 630 0 1 {name=l37 lab=X}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 520 570 0 1 {name=l39 lab=hold_high}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=VCC}
T {minimum width, hold only} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MHOLDN2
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
C {lab_pin.sym} 1020 570 0 1 {name=l41 lab=X}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 1020 630 0 1 {name=l43 lab=hold_low}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=VSS}
T {minimum, hold only} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MHOLDN1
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
C {lab_pin.sym} 1520 570 0 1 {name=l45 lab=hold_low}
C {lab_pin.sym} 1480 600 0 0 {name=l46 lab=Q}
C {lab_pin.sym} 1520 630 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l48 lab=VSS}
T {minimum, hold only} 1560 540 0 0 0.2 0.2 {}

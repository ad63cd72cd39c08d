v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=WR}
C {opin.sym} -400 80 0 0 {name=p3 lab=WEN}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
T {WEN = CLK and WR} -400 -240 0 0 0.3 0.3 {}
T {PMOS that are off in retention are 0.25 um long, or 0.18 um on the read path, because a minimum-length pfet_01v8 leaks about 66 nA/um at ff, 125 C and 1.35 V against 0.04 nA/um at 0.25 um.} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MNANDPA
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=WENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {on in retention, falling WEN} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MNANDPB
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
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=WENB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=WR}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VCC}
T {on in retention, falling WEN} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNANDNA
L=0.15
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=WENB}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=nand_low}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {series pair, standard threshold off the read path} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNANDNB
L=0.15
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=nand_low}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=WR}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {series pair, standard threshold off the read path} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MDRVP
L=0.18
W=34.0
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=WEN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=WENB}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VCC}
T {0.18 um long, about 190 fF of gates and wire} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MDRVN
L=0.15
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=WEN}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=WENB}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VSS}
T {turns the write pass gates off on the CLK fall; one finger, as the kit's 3 um fingers at nf = 2 fall into a bin with negative mobility} 560 240 0 0 0.2 0.2 {}

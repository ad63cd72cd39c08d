v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=WE}
C {ipin.sym} -400 80 0 0 {name=p3 lab=PRE_N}
C {opin.sym} -400 120 0 0 {name=p4 lab=LOPEN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {LOPEN = not (PRE_N or (CE and not WE)): the data latches open in the low phase unless the CE and WE pins ask for a read, so a read leaves them and the write drivers still. The pins are taken ahead of their latches, because the held mode of a write would open them for a moment after its falling edge. They stay open in retention, so their state is always written.} -400 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MWEINP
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
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=WE_IN_B}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {off in retention while WE is high, so 0.25 um long} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MWEINN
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
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=WE_IN_B}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MOPENPE
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=CE}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=open_high}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VCC}
T {pull-ups drive 16 latch enables} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MOPENPW
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=WE_IN_B}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=open_high}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VCC}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MOPENPC
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=open_high}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=PRE_N}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=LOPEN}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=VCC}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MOPENNC
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=LOPEN}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=PRE_N}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=VSS}
T {closes the latches as the precharge releases} 2560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MOPENNE
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -30 0 1 {name=l25 lab=LOPEN}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=CE}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=open_low}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MOPENNW
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3520 -30 0 1 {name=l29 lab=open_low}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=WE_IN_B}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=VSS}

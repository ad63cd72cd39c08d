v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 40 0 0 {name=p2 lab=CLKD}
C {opin.sym} -400 80 0 0 {name=p3 lab=PRE_N}
C {opin.sym} -400 120 0 0 {name=p4 lab=LOPEN}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {PRE_N = CLK or CLKD, LOPEN = not PRE_N} -400 -240 0 0 0.3 0.3 {}
T {PMOS that are off in retention are 0.25 um long, or 0.18 um on the read path, because a minimum-length pfet_01v8 leaks about 66 nA/um at ff, 125 C and 1.35 V against 0.04 nA/um at 0.25 um.} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MNORPD
L=0.15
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=nor_high}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLKD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {series pair, on in retention} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MNORPC
L=0.15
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
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=NOR}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=nor_high}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VCC}
T {series pair, on in retention} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNORNC
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=NOR}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {quick release on the CLK rise} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNORND
L=0.15
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=NOR}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=CLKD}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {same as the CLK side} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPREP
L=0.18
W=5.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=PRE_N}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=NOR}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VCC}
T {0.18 um long, 16 precharge gates and 100 um of wire} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MPREN
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 270 0 1 {name=l21 lab=PRE_N}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=NOR}
C {lab_pin.sym} 520 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VSS}
T {re-arms the precharge} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MOPENP
L=0.15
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
C {lab_pin.sym} 1020 330 0 1 {name=l25 lab=LOPEN}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=PRE_N}
C {lab_pin.sym} 1020 270 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VCC}
T {23 latch enables and 100 um of wire} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MOPENN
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
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=LOPEN}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=PRE_N}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=VSS}
T {closes the latches on the CLK rise} 1560 240 0 0 0.2 0.2 {}

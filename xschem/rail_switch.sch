v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline rail switch with decoupling} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=GCC}
C {ipin.sym} 0 40 0 0 {name=p2 lab=GBST}
C {opin.sym} 0 80 0 0 {name=p3 lab=VWL}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VCC}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VBOOST}
C {iopin.sym} 0 200 0 0 {name=p7 lab=VNW}
C {iopin.sym} 0 240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPB
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 1 {name=l1 lab=VWL}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=GBST}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=VBOOST}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=VNW}
T {refills the decoupling between accesses. High threshold, since with the boost rail off it holds all of VCC across it} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPC
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 1 {name=l5 lab=VWL}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=GCC}
C {lab_pin.sym} 820 -30 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=VNW}
T {same width as MPB, for BOOST_OFF and the boost rail off mode} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCD
L=4
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=VWL}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {about 4.4 pF, holds the VWL droop of one RWL rise under 50 mV at ff_hot even with 30 % less capacitance. Thin-oxide NMOS in inversion is the densest kit capacitor that needs no well or MIM layer} 1260 40 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=RAIL_OFF}
C {opin.sym} -400 -170 0 0 {name=p1 lab=ROFF}
C {opin.sym} -400 -140 0 0 {name=p2 lab=ROFF_N}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=VCC}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VBOOST}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VNW}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VSS}
T {boost-absent detector on VCC} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDP L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ABSENT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VBOOST}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VCC}
T {wide against a weak pull-down, so it trips as soon as it conducts: VBOOST 0.3 V below VCC when hot, 0.7 V when cold, where the junctions of VNW pass far less} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDN1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=ABSENT}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=DN}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=VBOOST}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {two 8 um long devices in series} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDN2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=DN}
C {lab_pin.sym} 20 430 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=VBOOST}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=VSS}
T {ROFF_N = NOR(RAIL_OFF, ABSENT) on VNW} 340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MNP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=VNW}
C {lab_pin.sym} 420 30 0 0 {name=l14 lab=NP}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=RAIL_OFF}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=VNW}
T {high threshold, since its VCC input sits 150 mV below VNW while RAIL_OFF is high and the boost is still up} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 300 0 0 {name=MNP2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l17 lab=NP}
C {lab_pin.sym} 420 330 0 0 {name=l18 lab=ROFF_N}
C {lab_pin.sym} 380 300 0 0 {name=l19 lab=ABSENT}
C {lab_pin.sym} 420 300 0 0 {name=l20 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MNN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l21 lab=ROFF_N}
C {lab_pin.sym} 420 630 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l23 lab=RAIL_OFF}
C {lab_pin.sym} 420 600 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MNN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l25 lab=ROFF_N}
C {lab_pin.sym} 720 630 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 680 600 0 0 {name=l27 lab=ABSENT}
C {lab_pin.sym} 720 600 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MIP L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 lab=VNW}
C {lab_pin.sym} 1020 30 0 0 {name=l30 lab=ROFF}
C {lab_pin.sym} 980 0 0 0 {name=l31 lab=ROFF_N}
C {lab_pin.sym} 1020 0 0 0 {name=l32 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=ROFF}
C {lab_pin.sym} 1020 230 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l35 lab=ROFF_N}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=VSS}
T {cross-coupled pair, the higher rail onto VNW at power-up} 1340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MA L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l37 lab=VCC}
C {lab_pin.sym} 1420 30 0 0 {name=l38 lab=VNW}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=VBOOST}
C {lab_pin.sym} 1420 0 0 0 {name=l40 lab=VNW}
T {drawn alike, so neither side is favoured, and 0.25 um long since one of them holds all of VCC with the boost rail off} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MB L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l41 lab=VBOOST}
C {lab_pin.sym} 1720 30 0 0 {name=l42 lab=VNW}
C {lab_pin.sym} 1680 0 0 0 {name=l43 lab=VCC}
C {lab_pin.sym} 1720 0 0 0 {name=l44 lab=VNW}
T {rail switches} 2040 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 0 0 0 {name=MSB L=0.15 W=10.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l45 lab=VBOOST}
C {lab_pin.sym} 2120 30 0 0 {name=l46 lab=VNW}
C {lab_pin.sym} 2080 0 0 0 {name=l47 lab=ROFF}
C {lab_pin.sym} 2120 0 0 0 {name=l48 lab=VNW}
T {feeds the output stages of 17 split shifters; high threshold, it holds all of VCC across it with the boost rail off} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 0 0 0 {name=MSC L=0.15 W=4.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 2420 30 0 0 {name=l50 lab=VNW}
C {lab_pin.sym} 2380 0 0 0 {name=l51 lab=ROFF_N}
C {lab_pin.sym} 2420 0 0 0 {name=l52 lab=VNW}
T {VNW on VCC in the mode} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=MCD L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2720 30 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 2680 0 0 0 {name=l55 lab=VNW}
C {lab_pin.sym} 2720 0 0 0 {name=l56 lab=VSS}
T {about 0.9 pF, with the cell wells it carries the output stages' charge while a read lifts the cell supplies} 2760 -20 0 0 0.2 0.2 {}

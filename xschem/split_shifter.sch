v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p0 lab=IN}
C {ipin.sym} -400 -170 0 0 {name=p1 lab=ROFF}
C {ipin.sym} -400 -140 0 0 {name=p2 lab=ROFF_N}
C {opin.sym} -400 -110 0 0 {name=p3 lab=GCC}
C {opin.sym} -400 -80 0 0 {name=p4 lab=GBST}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=VCC}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=VBOOST}
C {iopin.sym} -400 10 0 0 {name=p7 lab=VNW}
C {iopin.sym} -400 40 0 0 {name=p8 lab=VSS}
T {input inverter} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=INB}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VCC}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=INB}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VSS}
T {cross-coupled shifter on VBOOST} 340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VBOOST}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=XB}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=X}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VNW}
T {weak load, the pull-downs win down to VCC = 0.8 V. The core collapses with VBOOST off and the output stages then ignore it} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M4 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l13 lab=VBOOST}
C {lab_pin.sym} 720 30 0 0 {name=l14 lab=X}
C {lab_pin.sym} 680 0 0 0 {name=l15 lab=XB}
C {lab_pin.sym} 720 0 0 0 {name=l16 lab=VNW}
T {0.25 um long, off in retention on VBOOST} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 420 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l21 lab=X}
C {lab_pin.sym} 720 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 680 200 0 0 {name=l23 lab=INB}
C {lab_pin.sym} 720 200 0 0 {name=l24 lab=VSS}
T {break-before-make output stages on VNW} 1040 -160 0 0 0.3 0.3 {}
T {Each output can fall only while the other is high, so the two switches are never on together. ROFF forces GCC low and GBST high, which holds VCS and VWL on VCC while the core on VBOOST is dead.} 1040 -130 0 0 0.2 0.2 {}
T {GBST = NAND3(X, GCC, ROFF_N), the OR of the core node and ROFF} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=VNW}
C {lab_pin.sym} 1120 30 0 0 {name=l26 lab=GBST}
C {lab_pin.sym} 1080 0 0 0 {name=l27 lab=X}
C {lab_pin.sym} 1120 0 0 0 {name=l28 lab=VNW}
T {sized for a 20 fF gate load} 1160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 lab=VNW}
C {lab_pin.sym} 1420 30 0 0 {name=l30 lab=GBST}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=GCC}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VNW}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l33 lab=VNW}
C {lab_pin.sym} 1720 30 0 0 {name=l34 lab=GBST}
C {lab_pin.sym} 1680 0 0 0 {name=l35 lab=ROFF_N}
C {lab_pin.sym} 1720 0 0 0 {name=l36 lab=VNW}
T {holds the VBOOST switch off in the mode} 1760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l37 lab=GBST}
C {lab_pin.sym} 1120 230 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 1080 200 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1120 200 0 0 {name=l40 lab=VSS}
T {three in series, each 1.5 um so that GBST still falls within 1 ns} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 1120 430 0 0 {name=l42 lab=NB2}
C {lab_pin.sym} 1080 400 0 0 {name=l43 lab=GCC}
C {lab_pin.sym} 1120 400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l45 lab=NB2}
C {lab_pin.sym} 1120 630 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1080 600 0 0 {name=l47 lab=ROFF_N}
C {lab_pin.sym} 1120 600 0 0 {name=l48 lab=VSS}
T {GCC = NOR(XB AND GBST, ROFF)} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M17 L=0.25 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l49 lab=VNW}
C {lab_pin.sym} 2120 30 0 0 {name=l50 lab=PC}
C {lab_pin.sym} 2080 0 0 0 {name=l51 lab=ROFF}
C {lab_pin.sym} 2120 0 0 0 {name=l52 lab=VNW}
T {series device, 0.25 um long because it holds all of VCC across it in the mode, twice as wide as the pair below it} 2160 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M11 L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l53 lab=PC}
C {lab_pin.sym} 2120 330 0 0 {name=l54 lab=GCC}
C {lab_pin.sym} 2080 300 0 0 {name=l55 lab=XB}
C {lab_pin.sym} 2120 300 0 0 {name=l56 lab=VNW}
T {0.25 um long, both are off in retention} 2160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=M12 L=0.25 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l57 lab=PC}
C {lab_pin.sym} 2420 330 0 0 {name=l58 lab=GCC}
C {lab_pin.sym} 2380 300 0 0 {name=l59 lab=GBST}
C {lab_pin.sym} 2420 300 0 0 {name=l60 lab=VNW}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l61 lab=GCC}
C {lab_pin.sym} 2120 630 0 0 {name=l62 lab=NC}
C {lab_pin.sym} 2080 600 0 0 {name=l63 lab=XB}
C {lab_pin.sym} 2120 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 0 {name=l65 lab=NC}
C {lab_pin.sym} 2120 830 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l67 lab=GBST}
C {lab_pin.sym} 2120 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l69 lab=GCC}
C {lab_pin.sym} 2420 630 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2380 600 0 0 {name=l71 lab=ROFF}
C {lab_pin.sym} 2420 600 0 0 {name=l72 lab=VSS}
T {holds the VCC switch on in the mode} 2460 580 0 0 0.2 0.2 {}

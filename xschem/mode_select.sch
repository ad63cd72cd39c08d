v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CE}
C {ipin.sym} -400 40 0 0 {name=p2 lab=WE}
C {ipin.sym} -400 80 0 0 {name=p3 lab=BOOST_OFF}
C {opin.sym} -400 120 0 0 {name=p4 lab=RD}
C {opin.sym} -400 160 0 0 {name=p5 lab=WR}
C {opin.sym} -400 200 0 0 {name=p6 lab=VCS_BOOST}
C {opin.sym} -400 240 0 0 {name=p7 lab=VWL_BOOST}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VCC}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
T {read, write and boost selects from the held mode bits} -400 -240 0 0 0.3 0.3 {}
T {PMOS that are off in retention are 0.25 um long, or 0.18 um on the read path, because a minimum-length pfet_01v8 leaks about 66 nA/um at ff, 125 C and 1.35 V against 0.04 nA/um at 0.25 um.} -400 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MWEP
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
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=WEB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VCC}
T {0.25 um long, static} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MWEN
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
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=WEB}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {minimum} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MBOOSTP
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
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=VWL_BOOST}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=BOOST_OFF}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VCC}
T {0.25 um long, one split shifter input} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MBOOSTN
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
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=VWL_BOOST}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=BOOST_OFF}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {minimum} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRDPA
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
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=RDB}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=CE}
C {lab_pin.sym} 20 270 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VCC}
T {0.25 um long, static} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MRDPB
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
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=RDB}
C {lab_pin.sym} 480 300 0 0 {name=l22 lab=WEB}
C {lab_pin.sym} 520 270 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 520 300 0 1 {name=l24 lab=VCC}
T {0.25 um long, static} 560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MRDNA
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
C {lab_pin.sym} 1020 270 0 1 {name=l25 lab=RDB}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=CE}
C {lab_pin.sym} 1020 330 0 1 {name=l27 lab=read_low}
C {lab_pin.sym} 1020 300 0 1 {name=l28 lab=VSS}
T {series pair} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MRDNB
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
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=read_low}
C {lab_pin.sym} 1480 300 0 0 {name=l30 lab=WEB}
C {lab_pin.sym} 1520 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l32 lab=VSS}
T {series pair} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRDOP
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
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=RD}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=RDB}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VCC}
T {0.25 um long, one NAND input} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MRDON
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
C {lab_pin.sym} 520 570 0 1 {name=l37 lab=RD}
C {lab_pin.sym} 480 600 0 0 {name=l38 lab=RDB}
C {lab_pin.sym} 520 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l40 lab=VSS}
T {half width} 560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MWRPA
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
C {lab_pin.sym} 1020 630 0 1 {name=l41 lab=WRB}
C {lab_pin.sym} 980 600 0 0 {name=l42 lab=CE}
C {lab_pin.sym} 1020 570 0 1 {name=l43 lab=VCC}
C {lab_pin.sym} 1020 600 0 1 {name=l44 lab=VCC}
T {0.25 um long, static} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MWRPB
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
C {lab_pin.sym} 1520 630 0 1 {name=l45 lab=WRB}
C {lab_pin.sym} 1480 600 0 0 {name=l46 lab=WE}
C {lab_pin.sym} 1520 570 0 1 {name=l47 lab=VCC}
C {lab_pin.sym} 1520 600 0 1 {name=l48 lab=VCC}
T {0.25 um long, static} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MWRNA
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
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=WRB}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=CE}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=write_low}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=VSS}
T {series pair} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MWRNB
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
C {lab_pin.sym} 520 870 0 1 {name=l53 lab=write_low}
C {lab_pin.sym} 480 900 0 0 {name=l54 lab=WE}
C {lab_pin.sym} 520 930 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 900 0 1 {name=l56 lab=VSS}
T {series pair} 560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=MWROP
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
C {lab_pin.sym} 1020 930 0 1 {name=l57 lab=WR}
C {lab_pin.sym} 980 900 0 0 {name=l58 lab=WRB}
C {lab_pin.sym} 1020 870 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 1020 900 0 1 {name=l60 lab=VCC}
T {0.25 um long, one NAND input} 1060 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MWRON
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
C {lab_pin.sym} 1520 870 0 1 {name=l61 lab=WR}
C {lab_pin.sym} 1480 900 0 0 {name=l62 lab=WRB}
C {lab_pin.sym} 1520 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l64 lab=VSS}
T {half width} 1560 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MVCSPC
L=0.25
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 1 {name=l65 lab=VCSB}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=CE}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=VCC}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=VCC}
T {0.25 um long} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MVCSPW
L=0.25
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 1230 0 1 {name=l69 lab=VCSB}
C {lab_pin.sym} 480 1200 0 0 {name=l70 lab=WEB}
C {lab_pin.sym} 520 1170 0 1 {name=l71 lab=VCC}
C {lab_pin.sym} 520 1200 0 1 {name=l72 lab=VCC}
T {0.25 um long} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MVCSPB
L=0.25
W=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1230 0 1 {name=l73 lab=VCSB}
C {lab_pin.sym} 980 1200 0 0 {name=l74 lab=VWL_BOOST}
C {lab_pin.sym} 1020 1170 0 1 {name=l75 lab=VCC}
C {lab_pin.sym} 1020 1200 0 1 {name=l76 lab=VCC}
T {0.25 um long} 1060 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MVCSNW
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
C {lab_pin.sym} 1520 1170 0 1 {name=l77 lab=VCSB}
C {lab_pin.sym} 1480 1200 0 0 {name=l78 lab=WEB}
C {lab_pin.sym} 1520 1230 0 1 {name=l79 lab=supply_low1}
C {lab_pin.sym} 1520 1200 0 1 {name=l80 lab=VSS}
T {series of three} 1560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MVCSNB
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
C {lab_pin.sym} 20 1470 0 1 {name=l81 lab=supply_low1}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=VWL_BOOST}
C {lab_pin.sym} 20 1530 0 1 {name=l83 lab=supply_low2}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=VSS}
T {series of three} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MVCSNC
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
C {lab_pin.sym} 520 1470 0 1 {name=l85 lab=supply_low2}
C {lab_pin.sym} 480 1500 0 0 {name=l86 lab=CE}
C {lab_pin.sym} 520 1530 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 520 1500 0 1 {name=l88 lab=VSS}
T {series of three} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MVCSOP
L=0.25
W=12.0
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1530 0 1 {name=l89 lab=VCS_BOOST}
C {lab_pin.sym} 980 1500 0 0 {name=l90 lab=VCSB}
C {lab_pin.sym} 1020 1470 0 1 {name=l91 lab=VCC}
C {lab_pin.sym} 1020 1500 0 1 {name=l92 lab=VCC}
T {0.25 um long, 16 split shifters and 100 um of wire} 1060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MVCSON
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
C {lab_pin.sym} 1520 1470 0 1 {name=l93 lab=VCS_BOOST}
C {lab_pin.sym} 1480 1500 0 0 {name=l94 lab=VCSB}
C {lab_pin.sym} 1520 1530 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1500 0 1 {name=l96 lab=VSS}
T {settles in the low phase} 1560 1440 0 0 0.2 0.2 {}

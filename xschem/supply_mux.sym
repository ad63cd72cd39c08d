v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 60 60 60 {}
L 4 -60 -40 -60 60 {}
L 4 60 -40 60 60 {}
T {@symname} -40 -60 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GCC dir=in}
T {GCC} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=GBST dir=in}
T {GBST} -55 -6 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VCS dir=inout}
T {VCS} 55 -26 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=VCC dir=inout}
T {VCC} 55 -6 0 0 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VBOOST dir=inout}
T {VBOOST} 55 14 0 0 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VNW dir=inout}
T {VNW} 55 34 0 0 0.2 0.2 {}

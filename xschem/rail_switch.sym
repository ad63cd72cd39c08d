v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 80 -50 80 70 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=GCC dir=in}
L 4 -100 -30 -80 -30 {}
T {GCC} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=GBST dir=in}
L 4 -100 -10 -80 -10 {}
T {GBST} -75 -14 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=VWL dir=out}
L 4 80 -30 100 -30 {}
T {VWL} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VCC dir=inout}
L 4 80 -10 100 -10 {}
T {VCC} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VBOOST dir=inout}
L 4 80 10 100 10 {}
T {VBOOST} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VNW dir=inout}
L 4 80 30 100 30 {}
T {VNW} 75 26 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 80 50 100 50 {}
T {VSS} 75 46 0 1 0.2 0.2 {}

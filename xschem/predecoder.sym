v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
T {@symname} -40 -100 0 0 0.3 0.3 {}
T {@name} -40 75 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=A0 dir=in}
L 4 -100 -50 -80 -50 {}
T {A0} -75 -54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A1 dir=in}
L 4 -100 -30 -80 -30 {}
T {A1} -75 -34 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=Y0 dir=out}
L 4 80 -50 100 -50 {}
T {Y0} 75 -54 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=Y1 dir=out}
L 4 80 -30 100 -30 {}
T {Y1} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=Y2 dir=out}
L 4 80 -10 100 -10 {}
T {Y2} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=Y3 dir=out}
L 4 80 10 100 10 {}
T {Y3} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VCC dir=inout}
L 4 80 30 100 30 {}
T {VCC} 75 26 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=VSS dir=inout}
L 4 80 50 100 50 {}
T {VSS} 75 46 0 1 0.2 0.2 {}

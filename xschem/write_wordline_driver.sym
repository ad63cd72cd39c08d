v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN_N dir=in}
L 4 -100 -30 -80 -30 {}
T {IN_N} -75 -34 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=WL dir=out}
L 4 80 -30 100 -30 {}
T {WL} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=VCC dir=inout}
L 4 80 -10 100 -10 {}
T {VCC} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=VWL dir=inout}
L 4 80 10 100 10 {}
T {VWL} 75 6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
L 4 80 30 100 30 {}
T {VSS} 75 26 0 1 0.2 0.2 {}

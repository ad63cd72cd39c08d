v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 100 100 100 {}
L 4 -100 -20 -100 100 {}
L 4 100 -20 100 100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CE dir=in}
L 4 -120 0 -100 0 {}
T {CE} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=WE dir=in}
L 4 -120 20 -100 20 {}
T {WE} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PRE_N dir=in}
L 4 -120 40 -100 40 {}
T {PRE_N} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=LOPEN dir=out}
L 4 100 0 120 0 {}
T {LOPEN} 95 -6 0 1 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VCC dir=inout}
L 4 -120 60 -100 60 {}
T {VCC} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VSS dir=inout}
L 4 -120 80 -100 80 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
T {@symname} -40 110 0 0 0.25 0.25 {}
T {@name} -100 -40 0 0 0.2 0.2 {}

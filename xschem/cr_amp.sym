v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TAIL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=GAMP dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -55 -37 0 0 0.2 0.2 {}
T {INN} -55 23 0 0 0.2 0.2 {}
T {TAIL} -55 -7 0 0 0.2 0.2 {}
T {GAMP} 15 -7 0 0 0.2 0.2 {}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {VSS} 5 42 0 0 0.2 0.2 {}
T {@symname} -40 25 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}

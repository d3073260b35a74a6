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
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREF dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=GMIR dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=B dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VREF} -55 -27 0 0 0.2 0.2 {}
T {GMIR} 20 -27 0 0 0.2 0.2 {}
T {B} 40 13 0 0 0.2 0.2 {}
T {VDD} 5 -37 0 0 0.2 0.2 {}
T {VSS} 5 22 0 0 0.2 0.2 {}
T {@symname} -40 0 0 0 0.25 0.25 {}
T {@name} 65 -60 0 0 0.2 0.2 {}

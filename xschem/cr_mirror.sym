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
L 4 0 -80 0 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -10 80 -10 {}
L 4 60 20 80 20 {}
L 4 60 50 80 50 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GMIR dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=A dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=B dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VREF dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=TAIL dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=C dir=inout}
T {VDD} 5 -57 0 0 0.2 0.2 {}
T {GMIR} -55 -27 0 0 0.2 0.2 {}
T {A} 40 -47 0 0 0.2 0.2 {}
T {B} 40 -17 0 0 0.2 0.2 {}
T {VREF} 20 13 0 0 0.2 0.2 {}
T {TAIL} 20 43 0 0 0.2 0.2 {}
T {C} -3 45 0 0 0.2 0.2 {}
T {@symname} -50 20 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 60 -120 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -100 80 -100 {}
L 4 60 -80 80 -80 {}
L 4 60 -60 80 -60 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=TRIM4 dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TRIM3 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=TRIM2 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TRIM1 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=TRIM0 dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=S4 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=S3 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=S2 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=S1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=S0 dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {TRIM4} -55 -107 0 0 0.2 0.2 {}
T {TRIM3} -55 -87 0 0 0.2 0.2 {}
T {TRIM2} -55 -67 0 0 0.2 0.2 {}
T {TRIM1} -55 -47 0 0 0.2 0.2 {}
T {TRIM0} -55 -27 0 0 0.2 0.2 {}
T {S4} 35 -107 0 0 0.2 0.2 {}
T {S3} 35 -87 0 0 0.2 0.2 {}
T {S2} 35 -67 0 0 0.2 0.2 {}
T {S1} 35 -47 0 0 0.2 0.2 {}
T {S0} 35 -27 0 0 0.2 0.2 {}
T {VDD} 5 -117 0 0 0.2 0.2 {}
T {VSS} 5 102 0 0 0.2 0.2 {}
T {@symname} -40 40 0 0 0.25 0.25 {}
T {@name} 65 -140 0 0 0.2 0.2 {}

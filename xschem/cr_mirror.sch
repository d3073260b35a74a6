v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=GMIR}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=A}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=B}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VREF}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=TAIL}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=C}
T {PMOS mirror on the VDD-referred gate GMIR. M1, M2, M3 and M5 are the matched set
(common centroid, with dummies in layout), each two L = 10 devices in series:
the kit's L >= 12 bin has an Early voltage near 45 V, the L = 10 bin above 300 V.
W/L 10/20 puts them at gm/I about 8 /V near 0.9 uA (Vov about 0.2 V), which
leaves GAMP 0.29 V at ss, 1.62 V, -20 C; 200 um2 each keeps the M1/M2 ratio
error at about 0.5 % (1 sigma).} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0
W=1.8
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l0s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=GMIR}
C {lab_pin.sym} 20 0 0 1 {name=l0b lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l0d lab=GMIR}
T {M0: diode master, about 0.4 uA for stage 2;
small, so GMIR carries little gate; W 1.8
keeps the supply under 5 uA with low R at -20 C} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1a
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1as lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l1ag lab=GMIR}
C {lab_pin.sym} 220 0 0 1 {name=l1ab lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l1ad lab=M1M}
C {sky130_fd_pr/pfet_01v8.sym} 200 120 0 0 {name=M1b
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 90 0 1 {name=l1bs lab=M1M}
C {lab_pin.sym} 180 120 0 0 {name=l1bg lab=GMIR}
C {lab_pin.sym} 220 120 0 1 {name=l1bb lab=VDD}
C {lab_pin.sym} 220 150 0 1 {name=l1bd lab=A}
T {M1a/M1b: 0.9 uA into A} 160 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2a
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l2as lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l2ag lab=GMIR}
C {lab_pin.sym} 420 0 0 1 {name=l2ab lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l2ad lab=M2M}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M2b
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 90 0 1 {name=l2bs lab=M2M}
C {lab_pin.sym} 380 120 0 0 {name=l2bg lab=GMIR}
C {lab_pin.sym} 420 120 0 1 {name=l2bb lab=VDD}
C {lab_pin.sym} 420 150 0 1 {name=l2bd lab=B}
T {M2a/M2b: 0.9 uA into B} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3a
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l3as lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l3ag lab=GMIR}
C {lab_pin.sym} 620 0 0 1 {name=l3ab lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l3ad lab=M3M}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M3b
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 90 0 1 {name=l3bs lab=M3M}
C {lab_pin.sym} 580 120 0 0 {name=l3bg lab=GMIR}
C {lab_pin.sym} 620 120 0 1 {name=l3bb lab=VDD}
C {lab_pin.sym} 620 150 0 1 {name=l3bd lab=VREF}
T {M3a/M3b: 0.9 uA into R3;
sits at VDD - VREF, the stack's
Early voltage keeps I3/I1 flat} 560 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M4a
W=1.8
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l4as lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l4ag lab=GMIR}
C {lab_pin.sym} 820 0 0 1 {name=l4ab lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l4ad lab=M4M}
C {sky130_fd_pr/pfet_01v8.sym} 800 120 0 0 {name=M4b
W=1.8
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 90 0 1 {name=l4bs lab=M4M}
C {lab_pin.sym} 780 120 0 0 {name=l4bg lab=GMIR}
C {lab_pin.sym} 820 120 0 1 {name=l4bb lab=VDD}
C {lab_pin.sym} 820 150 0 1 {name=l4bd lab=TAIL}
T {M4a/M4b: amplifier tail, about 0.23 uA, half of M0's:
two of M0's W1.8/L10 in series (L 20 as one), so the
ratio holds with M0 on the L 10 bin. Half the tail
with half of Cc keeps gm1/Cc and frees the current
that the common-gate PK of cr_amp needs} 760 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5a
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 1 {name=l5as lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l5ag lab=GMIR}
C {lab_pin.sym} 1020 0 0 1 {name=l5ab lab=VDD}
C {lab_pin.sym} 1020 30 0 1 {name=l5ad lab=M5M}
C {sky130_fd_pr/pfet_01v8.sym} 1000 120 0 0 {name=M5b
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 90 0 1 {name=l5bs lab=M5M}
C {lab_pin.sym} 980 120 0 0 {name=l5bg lab=GMIR}
C {lab_pin.sym} 1020 120 0 1 {name=l5bb lab=VDD}
C {lab_pin.sym} 1020 150 0 1 {name=l5bd lab=C}
T {M5a/M5b: Q3's bias, a copy of M1 (0.9 uA into C):
the same device as M1-M3 so that it sits in their
common centroid; the branch current, VREF / R3,
is nearly flat in temperature, so Q3's VEB carries
the curvature that R4a and R4b take off} 960 170 0 0 0.2 0.2 {}

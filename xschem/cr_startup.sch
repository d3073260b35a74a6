v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=GMIR}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=B}
C {iopin.sym} -200 -410 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -380 0 0 {name=p4 lab=VSS}
T {Pull-up: 12 x W0.42/L20 with gates at VSS, 25-76 nA.
A weak, slow SU node damps the loop that the start-up
closes around VREF (2 pF on R3), and keeps the idle draw low.} 260 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1000 0 0 {name=MPU12
W=0.42
L=20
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
C {lab_pin.sym} 220 -1030 0 1 {name=l12s lab=VDD}
C {lab_pin.sym} 180 -1000 0 0 {name=l12g lab=VSS}
C {lab_pin.sym} 220 -1000 0 1 {name=l12b lab=VDD}
C {lab_pin.sym} 220 -970 0 1 {name=l12d lab=P11}
C {sky130_fd_pr/pfet_01v8.sym} 200 -930 0 0 {name=MPU11
W=0.42
L=20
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
C {lab_pin.sym} 220 -960 0 1 {name=l11s lab=P11}
C {lab_pin.sym} 180 -930 0 0 {name=l11g lab=VSS}
C {lab_pin.sym} 220 -930 0 1 {name=l11b lab=VDD}
C {lab_pin.sym} 220 -900 0 1 {name=l11d lab=P10}
C {sky130_fd_pr/pfet_01v8.sym} 200 -860 0 0 {name=MPU10
W=0.42
L=20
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
C {lab_pin.sym} 220 -890 0 1 {name=l10s lab=P10}
C {lab_pin.sym} 180 -860 0 0 {name=l10g lab=VSS}
C {lab_pin.sym} 220 -860 0 1 {name=l10b lab=VDD}
C {lab_pin.sym} 220 -830 0 1 {name=l10d lab=P9}
C {sky130_fd_pr/pfet_01v8.sym} 200 -790 0 0 {name=MPU9
W=0.42
L=20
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
C {lab_pin.sym} 220 -820 0 1 {name=l9s lab=P9}
C {lab_pin.sym} 180 -790 0 0 {name=l9g lab=VSS}
C {lab_pin.sym} 220 -790 0 1 {name=l9b lab=VDD}
C {lab_pin.sym} 220 -760 0 1 {name=l9d lab=P8}
C {sky130_fd_pr/pfet_01v8.sym} 200 -720 0 0 {name=MPU8
W=0.42
L=20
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
C {lab_pin.sym} 220 -750 0 1 {name=l8s lab=P8}
C {lab_pin.sym} 180 -720 0 0 {name=l8g lab=VSS}
C {lab_pin.sym} 220 -720 0 1 {name=l8b lab=VDD}
C {lab_pin.sym} 220 -690 0 1 {name=l8d lab=P7}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MPU7
W=0.42
L=20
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
C {lab_pin.sym} 220 -680 0 1 {name=l7s lab=P7}
C {lab_pin.sym} 180 -650 0 0 {name=l7g lab=VSS}
C {lab_pin.sym} 220 -650 0 1 {name=l7b lab=VDD}
C {lab_pin.sym} 220 -620 0 1 {name=l7d lab=P6}
C {sky130_fd_pr/pfet_01v8.sym} 200 -580 0 0 {name=MPU6
W=0.42
L=20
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
C {lab_pin.sym} 220 -610 0 1 {name=l6s lab=P6}
C {lab_pin.sym} 180 -580 0 0 {name=l6g lab=VSS}
C {lab_pin.sym} 220 -580 0 1 {name=l6b lab=VDD}
C {lab_pin.sym} 220 -550 0 1 {name=l6d lab=P5}
C {sky130_fd_pr/pfet_01v8.sym} 200 -510 0 0 {name=MPU5
W=0.42
L=20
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
C {lab_pin.sym} 220 -540 0 1 {name=l5s lab=P5}
C {lab_pin.sym} 180 -510 0 0 {name=l5g lab=VSS}
C {lab_pin.sym} 220 -510 0 1 {name=l5b lab=VDD}
C {lab_pin.sym} 220 -480 0 1 {name=l5d lab=P4}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MPU4
W=0.42
L=20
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
C {lab_pin.sym} 220 -470 0 1 {name=l4s lab=P4}
C {lab_pin.sym} 180 -440 0 0 {name=l4g lab=VSS}
C {lab_pin.sym} 220 -440 0 1 {name=l4b lab=VDD}
C {lab_pin.sym} 220 -410 0 1 {name=l4d lab=P3}
C {sky130_fd_pr/pfet_01v8.sym} 200 -370 0 0 {name=MPU3
W=0.42
L=20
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
C {lab_pin.sym} 220 -400 0 1 {name=l3s lab=P3}
C {lab_pin.sym} 180 -370 0 0 {name=l3g lab=VSS}
C {lab_pin.sym} 220 -370 0 1 {name=l3b lab=VDD}
C {lab_pin.sym} 220 -340 0 1 {name=l3d lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPU2
W=0.42
L=20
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
C {lab_pin.sym} 220 -330 0 1 {name=l2s lab=P2}
C {lab_pin.sym} 180 -300 0 0 {name=l2g lab=VSS}
C {lab_pin.sym} 220 -300 0 1 {name=l2b lab=VDD}
C {lab_pin.sym} 220 -270 0 1 {name=l2d lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 200 -230 0 0 {name=MPU1
W=0.42
L=20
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
C {lab_pin.sym} 220 -260 0 1 {name=l1s lab=P1}
C {lab_pin.sym} 180 -230 0 0 {name=l1g lab=VSS}
C {lab_pin.sym} 220 -230 0 1 {name=l1b lab=VDD}
C {lab_pin.sym} 220 -200 0 1 {name=l1d lab=SU}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MS
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=lsd lab=SU}
C {lab_pin.sym} 180 -100 0 0 {name=lsg lab=VREF}
C {lab_pin.sym} 220 -100 0 1 {name=lsb lab=VSS}
C {lab_pin.sym} 220 -70 0 1 {name=lss lab=VSS}
T {Sense: lvt W2/L1 against the pull-up lets go at VREF
0.42 V at -20 C and 0.32 V at 85 C, within 10 mV over
corners, between the weak state and the lowest working VREF} 260 -110 0 0 0.2 0.2 {}
T {Pull-down: 3 x W0.5/L20, at most 0.4-1.7 uA out of M0.
Long L bounds the overdrive of the core while SU is high.
W0.5: nfet_01v8 W0.42/L20 gives NaN at ss with zero bias} 760 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MPD1
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -330 0 1 {name=lpd1d lab=GMIR}
C {lab_pin.sym} 680 -300 0 0 {name=lpd1g lab=SU}
C {lab_pin.sym} 720 -300 0 1 {name=lpd1b lab=VSS}
C {lab_pin.sym} 720 -270 0 1 {name=lpd1s lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MPD2
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -230 0 1 {name=lpd2d lab=D1}
C {lab_pin.sym} 680 -200 0 0 {name=lpd2g lab=SU}
C {lab_pin.sym} 720 -200 0 1 {name=lpd2b lab=VSS}
C {lab_pin.sym} 720 -170 0 1 {name=lpd2s lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MPD3
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 720 -130 0 1 {name=lpd3d lab=D2}
C {lab_pin.sym} 680 -100 0 0 {name=lpd3g lab=SU}
C {lab_pin.sym} 720 -100 0 1 {name=lpd3b lab=VSS}
C {lab_pin.sym} 720 -70 0 1 {name=lpd3s lab=VSS}
T {B sink: W0.5/L20 from B, on with the pull-down. It pulls INP
under INN, so the amplifier itself raises its stage-2 gate while the
start-up holds, and has taken over the current when SU lets go.
Without it the core collapsed on release and re-fired for up to
200 us at ff, -20 C. 1.0-2.5 uA with SU at VDD and B at 0.3 V;
off (pA) in the working state.} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MSB
W=0.5
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=lsbd lab=B}
C {lab_pin.sym} 880 -200 0 0 {name=lsbg lab=SU}
C {lab_pin.sym} 920 -200 0 1 {name=lsbb lab=VSS}
C {lab_pin.sym} 920 -170 0 1 {name=lsbs lab=VSS}

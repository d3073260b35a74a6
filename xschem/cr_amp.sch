v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=INP}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=INN}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=GAMP}
C {ipin.sym} -200 -180 0 0 {name=p5 lab=SU}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VSS}
T {Error amplifier, revision C: lvt PMOS pair into a regular NMOS mirror; stage 2 (N3)
sinks the diode M0 of the mirror, so GAMP follows VDD. Miller Cc (CC1) from GAMP to S, the
source of the common-gate PK, whose drain feeds X (compensation through a current buffer).
S and PK's gate K are both referred to VDD, so a supply step moves GAMP and S together and
Cc carries nothing. PC1, PC2 (GAMP) feed S; NX1, NX2 take the same current back out of X,
mirrored from NR, which PB (GAMP) feeds. The buffer runs at a third of the pair's current,
so its sources and sinks add little offset: a current source adds its gm over the pair's
times its own Vt mismatch. FS holds S up while the start-up is engaged (SU high).} -200 -560 0 0 0.2 0.2 {}
T {Input pair: 4 + 4 x W40/L8, interleaved in layout (ABBA).
91 nA a side at tt; 1280 um2 a side, about 0.43 mV of offset
(1 sigma); a larger pair slowed the start-up at skew_fs_cold
(its gate-to-tail capacitance, about 20 pF a side)} -40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=P1a
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=lp1at lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=lp1ag lab=INN}
C {lab_pin.sym} 20 0 0 1 {name=lp1ab lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=lp1au lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=P2a
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -30 0 1 {name=lp2at lab=TAIL}
C {lab_pin.sym} 140 0 0 0 {name=lp2ag lab=INP}
C {lab_pin.sym} 180 0 0 1 {name=lp2ab lab=TAIL}
C {lab_pin.sym} 180 30 0 1 {name=lp2au lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=P2b
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 1 {name=lp2bt lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=lp2bg lab=INP}
C {lab_pin.sym} 340 0 0 1 {name=lp2bb lab=TAIL}
C {lab_pin.sym} 340 30 0 1 {name=lp2bu lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=P1b
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=lp1bt lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=lp1bg lab=INN}
C {lab_pin.sym} 500 0 0 1 {name=lp1bb lab=TAIL}
C {lab_pin.sym} 500 30 0 1 {name=lp1bu lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=P1c
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=lp1ct lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=lp1cg lab=INN}
C {lab_pin.sym} 660 0 0 1 {name=lp1cb lab=TAIL}
C {lab_pin.sym} 660 30 0 1 {name=lp1cu lab=Y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=P2c
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=lp2ct lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=lp2cg lab=INP}
C {lab_pin.sym} 820 0 0 1 {name=lp2cb lab=TAIL}
C {lab_pin.sym} 820 30 0 1 {name=lp2cu lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=P2d
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=lp2dt lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=lp2dg lab=INP}
C {lab_pin.sym} 980 0 0 1 {name=lp2db lab=TAIL}
C {lab_pin.sym} 980 30 0 1 {name=lp2du lab=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=P1d
W=40
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 -30 0 1 {name=lp1dt lab=TAIL}
C {lab_pin.sym} 1100 0 0 0 {name=lp1dg lab=INN}
C {lab_pin.sym} 1140 0 0 1 {name=lp1db lab=TAIL}
C {lab_pin.sym} 1140 30 0 1 {name=lp1du lab=Y}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=N1
W=12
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
C {lab_pin.sym} 20 170 0 1 {name=ln1t lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=ln1g lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=ln1b lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=ln1u lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=N2
W=12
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
C {lab_pin.sym} 180 170 0 1 {name=ln2t lab=X}
C {lab_pin.sym} 140 200 0 0 {name=ln2g lab=Y}
C {lab_pin.sym} 180 200 0 1 {name=ln2b lab=VSS}
C {lab_pin.sym} 180 230 0 1 {name=ln2u lab=VSS}
T {N1, N2: load mirror, regular W12/L20, 240 um2: about 0.23 mV of
offset each (the regular flavour matches 1.6 times better than lvt
for the same area). Y and X sit near 0.55 V; at fast_hot that leaves
the pair 0.2 V of VDS, four times its saturation voltage. A larger
load (W16) left some start-ups unsettled at fast_hot and skew_sf_hot} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=N3
W=12
L=5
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
C {lab_pin.sym} 420 170 0 1 {name=ln3t lab=GAMP}
C {lab_pin.sym} 380 200 0 0 {name=ln3g lab=X}
C {lab_pin.sym} 420 200 0 1 {name=ln3b lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=ln3u lab=VSS}
T {N3: stage 2, W12/L5 regular: four times N1's W/L for
M0's current (0.38 uA at tt, four times N1's), so X sits at Y's level
and adds no systematic offset. Small gate (60 um2) so that X slews
fast when the core swings past its working point at start-up;
revision B's W24/L20 (480 um2) held X for tens of us} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CC1 model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=lcc1a lab=S}
C {lab_pin.sym} 1040 230 0 1 {name=lcc1b lab=GAMP}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PBa
W=1.0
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
C {lab_pin.sym} 20 370 0 1 {name=lpbat lab=PBM1}
C {lab_pin.sym} -20 400 0 0 {name=lpbag lab=GAMP}
C {lab_pin.sym} 20 400 0 1 {name=lpbab lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=lpbau lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=PBb
W=1.0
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
C {lab_pin.sym} 20 490 0 1 {name=lpbbt lab=PBM2}
C {lab_pin.sym} -20 520 0 0 {name=lpbbg lab=GAMP}
C {lab_pin.sym} 20 520 0 1 {name=lpbbb lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=lpbbu lab=PBM1}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=PBc
W=1.0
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
C {lab_pin.sym} 20 610 0 1 {name=lpbct lab=PBM3}
C {lab_pin.sym} -20 640 0 0 {name=lpbcg lab=GAMP}
C {lab_pin.sym} 20 640 0 1 {name=lpbcb lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=lpbcu lab=PBM2}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=PBd
W=1.0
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
C {lab_pin.sym} 20 730 0 1 {name=lpbdt lab=VDD}
C {lab_pin.sym} -20 760 0 0 {name=lpbdg lab=GAMP}
C {lab_pin.sym} 20 760 0 1 {name=lpbdb lab=VDD}
C {lab_pin.sym} 20 790 0 1 {name=lpbdu lab=PBM3}
T {PB: 4 x W1/L20 on GAMP, 31 nA into NR at tt.
PC1 and PC2 are the same stack and feed twice that
into S: PK's bias, 63 nA, a third of the pair's
tail. Revision B ran the buffer at 158 nA, and its
sources and sinks made 1.2 mV of the 1.46 mV offset} -40 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=PC1a
W=1.0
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
C {lab_pin.sym} 180 370 0 1 {name=lpc1at lab=PC1M1}
C {lab_pin.sym} 140 400 0 0 {name=lpc1ag lab=GAMP}
C {lab_pin.sym} 180 400 0 1 {name=lpc1ab lab=VDD}
C {lab_pin.sym} 180 430 0 1 {name=lpc1au lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 160 520 0 0 {name=PC1b
W=1.0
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
C {lab_pin.sym} 180 490 0 1 {name=lpc1bt lab=PC1M2}
C {lab_pin.sym} 140 520 0 0 {name=lpc1bg lab=GAMP}
C {lab_pin.sym} 180 520 0 1 {name=lpc1bb lab=VDD}
C {lab_pin.sym} 180 550 0 1 {name=lpc1bu lab=PC1M1}
C {sky130_fd_pr/pfet_01v8.sym} 160 640 0 0 {name=PC1c
W=1.0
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
C {lab_pin.sym} 180 610 0 1 {name=lpc1ct lab=PC1M3}
C {lab_pin.sym} 140 640 0 0 {name=lpc1cg lab=GAMP}
C {lab_pin.sym} 180 640 0 1 {name=lpc1cb lab=VDD}
C {lab_pin.sym} 180 670 0 1 {name=lpc1cu lab=PC1M2}
C {sky130_fd_pr/pfet_01v8.sym} 160 760 0 0 {name=PC1d
W=1.0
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
C {lab_pin.sym} 180 730 0 1 {name=lpc1dt lab=VDD}
C {lab_pin.sym} 140 760 0 0 {name=lpc1dg lab=GAMP}
C {lab_pin.sym} 180 760 0 1 {name=lpc1db lab=VDD}
C {lab_pin.sym} 180 790 0 1 {name=lpc1du lab=PC1M3}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=PC2a
W=1.0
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
C {lab_pin.sym} 340 370 0 1 {name=lpc2at lab=PC2M1}
C {lab_pin.sym} 300 400 0 0 {name=lpc2ag lab=GAMP}
C {lab_pin.sym} 340 400 0 1 {name=lpc2ab lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=lpc2au lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=PC2b
W=1.0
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
C {lab_pin.sym} 340 490 0 1 {name=lpc2bt lab=PC2M2}
C {lab_pin.sym} 300 520 0 0 {name=lpc2bg lab=GAMP}
C {lab_pin.sym} 340 520 0 1 {name=lpc2bb lab=VDD}
C {lab_pin.sym} 340 550 0 1 {name=lpc2bu lab=PC2M1}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=PC2c
W=1.0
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
C {lab_pin.sym} 340 610 0 1 {name=lpc2ct lab=PC2M3}
C {lab_pin.sym} 300 640 0 0 {name=lpc2cg lab=GAMP}
C {lab_pin.sym} 340 640 0 1 {name=lpc2cb lab=VDD}
C {lab_pin.sym} 340 670 0 1 {name=lpc2cu lab=PC2M2}
C {sky130_fd_pr/pfet_01v8.sym} 320 760 0 0 {name=PC2d
W=1.0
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
C {lab_pin.sym} 340 730 0 1 {name=lpc2dt lab=VDD}
C {lab_pin.sym} 300 760 0 0 {name=lpc2dg lab=GAMP}
C {lab_pin.sym} 340 760 0 1 {name=lpc2db lab=VDD}
C {lab_pin.sym} 340 790 0 1 {name=lpc2du lab=PC2M3}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=NRa
W=2.0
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
C {lab_pin.sym} 580 370 0 1 {name=lnrat lab=R}
C {lab_pin.sym} 540 400 0 0 {name=lnrag lab=R}
C {lab_pin.sym} 580 400 0 1 {name=lnrab lab=VSS}
C {lab_pin.sym} 580 430 0 1 {name=lnrau lab=NRM1}
C {sky130_fd_pr/nfet_01v8.sym} 560 520 0 0 {name=NRb
W=2.0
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
C {lab_pin.sym} 580 490 0 1 {name=lnrbt lab=NRM1}
C {lab_pin.sym} 540 520 0 0 {name=lnrbg lab=R}
C {lab_pin.sym} 580 520 0 1 {name=lnrbb lab=VSS}
C {lab_pin.sym} 580 550 0 1 {name=lnrbu lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=NX1a
W=2.0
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
C {lab_pin.sym} 740 370 0 1 {name=lnx1at lab=X}
C {lab_pin.sym} 700 400 0 0 {name=lnx1ag lab=R}
C {lab_pin.sym} 740 400 0 1 {name=lnx1ab lab=VSS}
C {lab_pin.sym} 740 430 0 1 {name=lnx1au lab=NX1M1}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=NX1b
W=2.0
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
C {lab_pin.sym} 740 490 0 1 {name=lnx1bt lab=NX1M1}
C {lab_pin.sym} 700 520 0 0 {name=lnx1bg lab=R}
C {lab_pin.sym} 740 520 0 1 {name=lnx1bb lab=VSS}
C {lab_pin.sym} 740 550 0 1 {name=lnx1bu lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 400 0 0 {name=NX2a
W=2.0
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
C {lab_pin.sym} 900 370 0 1 {name=lnx2at lab=X}
C {lab_pin.sym} 860 400 0 0 {name=lnx2ag lab=R}
C {lab_pin.sym} 900 400 0 1 {name=lnx2ab lab=VSS}
C {lab_pin.sym} 900 430 0 1 {name=lnx2au lab=NX2M1}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=NX2b
W=2.0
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
C {lab_pin.sym} 900 490 0 1 {name=lnx2bt lab=NX2M1}
C {lab_pin.sym} 860 520 0 0 {name=lnx2bg lab=R}
C {lab_pin.sym} 900 520 0 1 {name=lnx2bb lab=VSS}
C {lab_pin.sym} 900 550 0 1 {name=lnx2bu lab=VSS}
T {NR, NX1, NX2: 2 x W2/L20 regular each, 80 um2; NX1 and NX2
sink PC1's and PC2's current out of X. Regular, because X now
sits at a regular Vt: 0.53 V of VDS at fast_hot against 0.08 V of
saturation. Their gates (R, about 2 pF) are charged by PB, which
is why the buffer current cannot go much lower} 520 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=PK
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=lpkt lab=S}
C {lab_pin.sym} 1180 0 0 0 {name=lpkg lab=K}
C {lab_pin.sym} 1220 0 0 1 {name=lpkb lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=lpku lab=X}
T {PK: common gate, lvt W4/L1, 63 nA, weak inversion.
Small, so that K (its gate) settles within a few us
at start-up; revision B's W80/L2 put 1.4 pF on K} 1160 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=PD
W=0.42
L=4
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
C {lab_pin.sym} 1220 170 0 1 {name=lpdt lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=lpdg lab=K}
C {lab_pin.sym} 1220 200 0 1 {name=lpdb lab=VDD}
C {lab_pin.sym} 1220 230 0 1 {name=lpdu lab=K}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=ND
W=4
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
C {lab_pin.sym} 1220 370 0 1 {name=lndt lab=K}
C {lab_pin.sym} 1180 400 0 0 {name=lndg lab=R}
C {lab_pin.sym} 1220 400 0 1 {name=lndb lab=VSS}
C {lab_pin.sym} 1220 430 0 1 {name=lndu lab=VSS}
T {PD, ND: K about 1 V under VDD. ND mirrors NR at twice
its W/L, about 0.12 uA at tt, so that K comes down soon
after R at start-up; PD (W0.42/L4) leaves PC 0.5 V of VDS} 1160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=FS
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
C {lab_pin.sym} 1420 -30 0 1 {name=lfst lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=lfsg lab=SU}
C {lab_pin.sym} 1420 0 0 1 {name=lfsb lab=VSS}
C {lab_pin.sym} 1420 30 0 1 {name=lfsu lab=S}
T {FS: S feed, lvt W2/L1 from VDD, gate SU. While the start-up
pulls GAMP down, Cc would drag S down with it, and PK would stay
cut off until PC recharged Cc (tens of us at 63 nA). FS holds S
near SU - 0.6 V; with SU at VSS in the working state it is off} 1360 50 0 0 0.2 0.2 {}

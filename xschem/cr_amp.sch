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
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=VSS}
T {Error amplifier: lvt PMOS pair into an NMOS mirror, stage 2 (N3) sinks the
diode M0 of the mirror, so GAMP follows VDD. Miller Cc (CC1) from GAMP to S, the source of
the common-gate PK, whose drain feeds X (indirect compensation through a current buffer).
S and PK's gate K are both referred to VDD, so a supply step moves GAMP and S together and
Cc carries nothing; a signal on GAMP against VDD reaches X through Cc and PK. No replica.
PC1, PC2 (GAMP) feed S; NX1, NX2 take the same current back out of X, mirrored from NR,
which PB (GAMP) feeds, so no systematic offset is added. PD and ND0-ND2 bias K.} -200 -480 0 0 0.2 0.2 {}
T {Input pair: 4 + 4 x W40/L8, interleaved in layout (ABBA).
W/L 20 a side at about 0.22 uA: VSG 0.55 V at ss, -20 C leaves M4 0.32 V;
1280 um2 a side for about 0.43 mV of offset (1 sigma)} -40 -140 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 -30 0 1 {name=lp1as lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=lp1ag lab=INN}
C {lab_pin.sym} 20 0 0 1 {name=lp1ab lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=lp1ad lab=Y}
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
C {lab_pin.sym} 180 -30 0 1 {name=lp2as lab=TAIL}
C {lab_pin.sym} 140 0 0 0 {name=lp2ag lab=INP}
C {lab_pin.sym} 180 0 0 1 {name=lp2ab lab=TAIL}
C {lab_pin.sym} 180 30 0 1 {name=lp2ad lab=X}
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
C {lab_pin.sym} 340 -30 0 1 {name=lp2bs lab=TAIL}
C {lab_pin.sym} 300 0 0 0 {name=lp2bg lab=INP}
C {lab_pin.sym} 340 0 0 1 {name=lp2bb lab=TAIL}
C {lab_pin.sym} 340 30 0 1 {name=lp2bd lab=X}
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
C {lab_pin.sym} 500 -30 0 1 {name=lp1bs lab=TAIL}
C {lab_pin.sym} 460 0 0 0 {name=lp1bg lab=INN}
C {lab_pin.sym} 500 0 0 1 {name=lp1bb lab=TAIL}
C {lab_pin.sym} 500 30 0 1 {name=lp1bd lab=Y}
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
C {lab_pin.sym} 660 -30 0 1 {name=lp1cs lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=lp1cg lab=INN}
C {lab_pin.sym} 660 0 0 1 {name=lp1cb lab=TAIL}
C {lab_pin.sym} 660 30 0 1 {name=lp1cd lab=Y}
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
C {lab_pin.sym} 820 -30 0 1 {name=lp2cs lab=TAIL}
C {lab_pin.sym} 780 0 0 0 {name=lp2cg lab=INP}
C {lab_pin.sym} 820 0 0 1 {name=lp2cb lab=TAIL}
C {lab_pin.sym} 820 30 0 1 {name=lp2cd lab=X}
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
C {lab_pin.sym} 980 -30 0 1 {name=lp2ds lab=TAIL}
C {lab_pin.sym} 940 0 0 0 {name=lp2dg lab=INP}
C {lab_pin.sym} 980 0 0 1 {name=lp2db lab=TAIL}
C {lab_pin.sym} 980 30 0 1 {name=lp2dd lab=X}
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
C {lab_pin.sym} 1140 -30 0 1 {name=lp1ds lab=TAIL}
C {lab_pin.sym} 1100 0 0 0 {name=lp1dg lab=INN}
C {lab_pin.sym} 1140 0 0 1 {name=lp1db lab=TAIL}
C {lab_pin.sym} 1140 30 0 1 {name=lp1dd lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=N1
W=6
L=20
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
C {lab_pin.sym} 20 170 0 1 {name=ln1d lab=Y}
C {lab_pin.sym} -20 200 0 0 {name=ln1g lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=ln1b lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=ln1s lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 200 0 0 {name=N2
W=6
L=20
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
C {lab_pin.sym} 180 170 0 1 {name=ln2d lab=X}
C {lab_pin.sym} 140 200 0 0 {name=ln2g lab=Y}
C {lab_pin.sym} 180 200 0 1 {name=ln2b lab=VSS}
C {lab_pin.sym} 180 230 0 1 {name=ln2s lab=VSS}
T {N1, N2: load mirror, lvt W6/L20, 120 um2: about 0.63 mV
of offset (1 sigma; lvt matches worse than the regular
flavour, and a larger load cost 2 deg at fast_hot)} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=N3
W=24
L=20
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
C {lab_pin.sym} 420 170 0 1 {name=ln3d lab=GAMP}
C {lab_pin.sym} 380 200 0 0 {name=ln3g lab=X}
C {lab_pin.sym} 420 200 0 1 {name=ln3b lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=ln3s lab=VSS}
T {N3: stage 2, W24, four times N1 for four times the current
(M0's, now twice M4's tail), so X sits at Y's level and adds
no systematic offset; gm about 10 uS.
All three NMOS are lvt because X can rise no higher
than TAIL. A regular N3 needs 0.66 V on X at fs, -20 C,
which the pair gives only while A and B stay above
0.37 V: after the start-up kick the loop lost N3,
and the core relaxed with a 31 us period.} 360 250 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 20 370 0 1 {name=lpbas lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=lpbag lab=GAMP}
C {lab_pin.sym} 20 400 0 1 {name=lpbab lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=lpbad lab=PBM}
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
C {lab_pin.sym} 20 490 0 1 {name=lpbbs lab=PBM}
C {lab_pin.sym} -20 520 0 0 {name=lpbbg lab=GAMP}
C {lab_pin.sym} 20 520 0 1 {name=lpbbb lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=lpbbd lab=R}
T {PB: 2 x W1/L20 on GAMP, 79 nA into NR at tt;
PC1 and PC2 are the same unit and feed twice
that into S, PK's source: PK's bias, 158 nA,
gm about 3.5 uS, so the buffer passes Cc's
current up to about 135 kHz, above the UGB} -40 570 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 180 370 0 1 {name=lpc1as lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=lpc1ag lab=GAMP}
C {lab_pin.sym} 180 400 0 1 {name=lpc1ab lab=VDD}
C {lab_pin.sym} 180 430 0 1 {name=lpc1ad lab=PC1M}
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
C {lab_pin.sym} 180 490 0 1 {name=lpc1bs lab=PC1M}
C {lab_pin.sym} 140 520 0 0 {name=lpc1bg lab=GAMP}
C {lab_pin.sym} 180 520 0 1 {name=lpc1bb lab=VDD}
C {lab_pin.sym} 180 550 0 1 {name=lpc1bd lab=S}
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
C {lab_pin.sym} 340 370 0 1 {name=lpc2as lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=lpc2ag lab=GAMP}
C {lab_pin.sym} 340 400 0 1 {name=lpc2ab lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=lpc2ad lab=PC2M}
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
C {lab_pin.sym} 340 490 0 1 {name=lpc2bs lab=PC2M}
C {lab_pin.sym} 300 520 0 0 {name=lpc2bg lab=GAMP}
C {lab_pin.sym} 340 520 0 1 {name=lpc2bb lab=VDD}
C {lab_pin.sym} 340 550 0 1 {name=lpc2bd lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 460 0 0 {name=NR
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 430 0 1 {name=lnrd lab=R}
C {lab_pin.sym} 540 460 0 0 {name=lnrg lab=R}
C {lab_pin.sym} 580 460 0 1 {name=lnrb lab=VSS}
C {lab_pin.sym} 580 490 0 1 {name=lnrs lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 460 0 0 {name=NX1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 430 0 1 {name=lnx1d lab=X}
C {lab_pin.sym} 700 460 0 0 {name=lnx1g lab=R}
C {lab_pin.sym} 740 460 0 1 {name=lnx1b lab=VSS}
C {lab_pin.sym} 740 490 0 1 {name=lnx1s lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 460 0 0 {name=NX2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 900 430 0 1 {name=lnx2d lab=X}
C {lab_pin.sym} 860 460 0 0 {name=lnx2g lab=R}
C {lab_pin.sym} 900 460 0 1 {name=lnx2b lab=VSS}
C {lab_pin.sym} 900 490 0 1 {name=lnx2s lab=VSS}
T {NR, NX1, NX2: lvt W4/L20 units at 79 nA, at N3's current
density, so R sits at X's level: the sink matches PB's
current at the same drain voltage and adds no offset.
They take PK's 158 nA back out of X.} 520 510 0 0 0.2 0.2 {}
T {Cc: one 4.1 pF unit from GAMP to S. Cc and the pair's tail
(M4) are both halved from 8.2 pF and 0.48 uA, keeping gm1/Cc:
UGB 44-67 kHz, and a smaller Cc needs less current in PK.
No Rz: the buffer carries no feedforward current, so there is
no right-half-plane zero; with Rz 134 k the gain margin fell
from 11.8 to 8.1 dB at tt} 1000 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 460 0 0 {name=PK
W=80
L=2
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
C {lab_pin.sym} 1320 430 0 1 {name=lpks lab=S}
C {lab_pin.sym} 1280 460 0 0 {name=lpkg lab=K}
C {lab_pin.sym} 1320 460 0 1 {name=lpkb lab=VDD}
C {lab_pin.sym} 1320 490 0 1 {name=lpkd lab=X}
T {PK: common gate, lvt W80/L2 at 158 nA, in weak
inversion for the most gm per current; L2, not L1,
halves its drain-induced shift, which moves S against
VDD (S 2.1 % off a slow supply step at slow_cold with
W40/L1, 1.2 % with W80/L2). lvt, so
that S sits 0.3-0.5 V under VDD and leaves PC1, PC2
in saturation at 1.62 V} 1260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 260 0 0 {name=PD
W=1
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
C {lab_pin.sym} 1320 230 0 1 {name=lpds lab=VDD}
C {lab_pin.sym} 1280 260 0 0 {name=lpdg lab=K}
C {lab_pin.sym} 1320 260 0 1 {name=lpdb lab=VDD}
C {lab_pin.sym} 1320 290 0 1 {name=lpdd lab=K}
T {PD: PK's gate bias, a diode from VDD at about 8 nA;
regular and W1/L20, so that its VSG exceeds PK's
by 0.37-0.5 V, PC1 and PC2's headroom. At power-up K
sits near VDD and ND pulls it down: a soft start of
the buffer. A much faster K (1.5 times this current,
a smaller PK, or a clamp to GAMP) let the loop fall
into a relaxation cycle after the start-up's kick} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=ND0
W=2
L=20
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
C {lab_pin.sym} 1580 370 0 1 {name=lnd0d lab=K}
C {lab_pin.sym} 1540 400 0 0 {name=lnd0g lab=R}
C {lab_pin.sym} 1580 400 0 1 {name=lnd0b lab=VSS}
C {lab_pin.sym} 1580 430 0 1 {name=lnd0s lab=KD1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 0 {name=ND1
W=2
L=20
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
C {lab_pin.sym} 1580 490 0 1 {name=lnd1d lab=KD1}
C {lab_pin.sym} 1540 520 0 0 {name=lnd1g lab=R}
C {lab_pin.sym} 1580 520 0 1 {name=lnd1b lab=VSS}
C {lab_pin.sym} 1580 550 0 1 {name=lnd1s lab=KD2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 640 0 0 {name=ND2
W=2
L=20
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
C {lab_pin.sym} 1580 610 0 1 {name=lnd2d lab=KD2}
C {lab_pin.sym} 1540 640 0 0 {name=lnd2g lab=R}
C {lab_pin.sym} 1580 640 0 1 {name=lnd2b lab=VSS}
C {lab_pin.sym} 1580 670 0 1 {name=lnd2s lab=VSS}
T {ND0-ND2: three W2/L20 in series on NR's gate sink PD's
current, about 1/7 of NR's. The stack's output resistance
holds that current, and so K, as VDD moves (a single
device left K 1 % off VDD's step, and S with it). W2, not
W1: K settles after a ramp in about half the time (start-up
131 us worst, 190 at W1); at W3 the buffer cut off during
start-up at skew_sf_hot} 1520 690 0 0 0.2 0.2 {}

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
W=8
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
W=8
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
T {N1, N2: load mirror, lvt W8/L20, 160 um2: about 0.6 mV
of offset (1 sigma), now the largest share with the pair's
0.43 (lvt matches worse than the regular flavour). Larger
costs phase margin through Y's pole: W8 cost 5 deg at
fast_hot, two W12/L20 in series (4 x the area) 25 deg} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=N3
W=32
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
T {N3: stage 2, W32, four times N1 for four times the current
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
T {PB: 4 x W1/L20 in series on GAMP, 39 nA into
NR at tt; PC1 and PC2 are the same unit and feed
twice that into S: PK's bias, 77 nA. The sink's and
source's mismatch reach the input as their current
over the pair's gm: half the former 158 nA halves
it, and longer stacks cut it further (about 0.17 mV
from PB, PC1, PC2 and 0.2 from NR, NX1, NX2, against
0.48 and 1.04 before). Less current also raised the
phase margin (PB, PC at 51 nA: +8 deg at fast_hot);
larger PB, PC at 79 nA (five W4/L20) cost 5 deg} -40 880 0 0 0.2 0.2 {}
T {NR, NX1, NX2: four lvt W6.5/L20 in series each at 39 nA,
so R sits at 0.450 V as with the former W4/L20 at 79 nA:
ND's current and K stay, and R near X's level lets the sink
match PB's current at the same drain voltage (no systematic
offset). 520 um2 a stack, 6.5 x the former area. They take
PK's 77 nA back out of X. R's pole limits the area: the mirror
lags PC's path into X, and three W12/L20 at 79 nA left
38 deg at fast_hot} 520 880 0 0 0.2 0.2 {}
T {Cc: one 4.1 pF unit from GAMP to S. Cc and the pair's tail
(M4) are both halved from 8.2 pF and 0.48 uA, keeping gm1/Cc:
UGB 44-72 kHz, and a smaller Cc needs less current in PK.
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
T {PK: common gate, lvt W80/L2 at 77 nA, in weak
inversion for the most gm per current; L2, not L1,
halves its drain-induced shift, which moves S against
VDD (S 2.1 % off a slow supply step at slow_cold with
W40/L1, 1.2 % with W80/L2). lvt, so
that S sits about 0.55 V under VDD (tt) and leaves PC1, PC2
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
T {PD: PK's gate bias, a diode from VDD at about 5 nA;
regular and W1/L20, so that its VSG exceeds PK's
by 0.37-0.5 V, PC1 and PC2's headroom. At power-up K
sits near VDD and ND alone pulls it down at about
13 mV/us (110 us to its level): PKU does it faster} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 400 0 0 {name=ND0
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 370 0 1 {name=lnd0d lab=K}
C {lab_pin.sym} 1540 400 0 0 {name=lnd0g lab=R}
C {lab_pin.sym} 1580 400 0 1 {name=lnd0b lab=VSS}
C {lab_pin.sym} 1580 430 0 1 {name=lnd0s lab=KD1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 520 0 0 {name=ND1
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 490 0 1 {name=lnd1d lab=KD1}
C {lab_pin.sym} 1540 520 0 0 {name=lnd1g lab=R}
C {lab_pin.sym} 1580 520 0 1 {name=lnd1b lab=VSS}
C {lab_pin.sym} 1580 550 0 1 {name=lnd1s lab=KD2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 640 0 0 {name=ND2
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 610 0 1 {name=lnd2d lab=KD2}
C {lab_pin.sym} 1540 640 0 0 {name=lnd2g lab=R}
C {lab_pin.sym} 1580 640 0 1 {name=lnd2b lab=VSS}
C {lab_pin.sym} 1580 670 0 1 {name=lnd2s lab=VSS}
T {ND0-ND2: three W1/L20 in series on NR's gate sink PD's
current, about 1/14 of NR's. The stack's output resistance
holds that current, and so K, as VDD moves (a single
device left K 1 % off VDD's step, and S with it)} 1520 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=PB_0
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
C {lab_pin.sym} 20 370 0 1 {name=lpb_0s lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=lpb_0g lab=GAMP}
C {lab_pin.sym} 20 400 0 1 {name=lpb_0b lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=lpb_0d lab=PBM1}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=PB_1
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
C {lab_pin.sym} 20 490 0 1 {name=lpb_1s lab=PBM1}
C {lab_pin.sym} -20 520 0 0 {name=lpb_1g lab=GAMP}
C {lab_pin.sym} 20 520 0 1 {name=lpb_1b lab=VDD}
C {lab_pin.sym} 20 550 0 1 {name=lpb_1d lab=PBM2}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=PB_2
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
C {lab_pin.sym} 20 610 0 1 {name=lpb_2s lab=PBM2}
C {lab_pin.sym} -20 640 0 0 {name=lpb_2g lab=GAMP}
C {lab_pin.sym} 20 640 0 1 {name=lpb_2b lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=lpb_2d lab=PBM3}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=PB_3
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
C {lab_pin.sym} 20 730 0 1 {name=lpb_3s lab=PBM3}
C {lab_pin.sym} -20 760 0 0 {name=lpb_3g lab=GAMP}
C {lab_pin.sym} 20 760 0 1 {name=lpb_3b lab=VDD}
C {lab_pin.sym} 20 790 0 1 {name=lpb_3d lab=R}
C {sky130_fd_pr/pfet_01v8.sym} 160 400 0 0 {name=PC1_0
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
C {lab_pin.sym} 180 370 0 1 {name=lpc1_0s lab=VDD}
C {lab_pin.sym} 140 400 0 0 {name=lpc1_0g lab=GAMP}
C {lab_pin.sym} 180 400 0 1 {name=lpc1_0b lab=VDD}
C {lab_pin.sym} 180 430 0 1 {name=lpc1_0d lab=PC1M1}
C {sky130_fd_pr/pfet_01v8.sym} 160 520 0 0 {name=PC1_1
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
C {lab_pin.sym} 180 490 0 1 {name=lpc1_1s lab=PC1M1}
C {lab_pin.sym} 140 520 0 0 {name=lpc1_1g lab=GAMP}
C {lab_pin.sym} 180 520 0 1 {name=lpc1_1b lab=VDD}
C {lab_pin.sym} 180 550 0 1 {name=lpc1_1d lab=PC1M2}
C {sky130_fd_pr/pfet_01v8.sym} 160 640 0 0 {name=PC1_2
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
C {lab_pin.sym} 180 610 0 1 {name=lpc1_2s lab=PC1M2}
C {lab_pin.sym} 140 640 0 0 {name=lpc1_2g lab=GAMP}
C {lab_pin.sym} 180 640 0 1 {name=lpc1_2b lab=VDD}
C {lab_pin.sym} 180 670 0 1 {name=lpc1_2d lab=PC1M3}
C {sky130_fd_pr/pfet_01v8.sym} 160 760 0 0 {name=PC1_3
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
C {lab_pin.sym} 180 730 0 1 {name=lpc1_3s lab=PC1M3}
C {lab_pin.sym} 140 760 0 0 {name=lpc1_3g lab=GAMP}
C {lab_pin.sym} 180 760 0 1 {name=lpc1_3b lab=VDD}
C {lab_pin.sym} 180 790 0 1 {name=lpc1_3d lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 320 400 0 0 {name=PC2_0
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
C {lab_pin.sym} 340 370 0 1 {name=lpc2_0s lab=VDD}
C {lab_pin.sym} 300 400 0 0 {name=lpc2_0g lab=GAMP}
C {lab_pin.sym} 340 400 0 1 {name=lpc2_0b lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=lpc2_0d lab=PC2M1}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=PC2_1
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
C {lab_pin.sym} 340 490 0 1 {name=lpc2_1s lab=PC2M1}
C {lab_pin.sym} 300 520 0 0 {name=lpc2_1g lab=GAMP}
C {lab_pin.sym} 340 520 0 1 {name=lpc2_1b lab=VDD}
C {lab_pin.sym} 340 550 0 1 {name=lpc2_1d lab=PC2M2}
C {sky130_fd_pr/pfet_01v8.sym} 320 640 0 0 {name=PC2_2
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
C {lab_pin.sym} 340 610 0 1 {name=lpc2_2s lab=PC2M2}
C {lab_pin.sym} 300 640 0 0 {name=lpc2_2g lab=GAMP}
C {lab_pin.sym} 340 640 0 1 {name=lpc2_2b lab=VDD}
C {lab_pin.sym} 340 670 0 1 {name=lpc2_2d lab=PC2M3}
C {sky130_fd_pr/pfet_01v8.sym} 320 760 0 0 {name=PC2_3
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
C {lab_pin.sym} 340 730 0 1 {name=lpc2_3s lab=PC2M3}
C {lab_pin.sym} 300 760 0 0 {name=lpc2_3g lab=GAMP}
C {lab_pin.sym} 340 760 0 1 {name=lpc2_3b lab=VDD}
C {lab_pin.sym} 340 790 0 1 {name=lpc2_3d lab=S}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 400 0 0 {name=NR_0
W=6.5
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
C {lab_pin.sym} 580 370 0 1 {name=lnr_0s lab=R}
C {lab_pin.sym} 540 400 0 0 {name=lnr_0g lab=R}
C {lab_pin.sym} 580 400 0 1 {name=lnr_0b lab=VSS}
C {lab_pin.sym} 580 430 0 1 {name=lnr_0d lab=NRM1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 520 0 0 {name=NR_1
W=6.5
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
C {lab_pin.sym} 580 490 0 1 {name=lnr_1s lab=NRM1}
C {lab_pin.sym} 540 520 0 0 {name=lnr_1g lab=R}
C {lab_pin.sym} 580 520 0 1 {name=lnr_1b lab=VSS}
C {lab_pin.sym} 580 550 0 1 {name=lnr_1d lab=NRM2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 640 0 0 {name=NR_2
W=6.5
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
C {lab_pin.sym} 580 610 0 1 {name=lnr_2s lab=NRM2}
C {lab_pin.sym} 540 640 0 0 {name=lnr_2g lab=R}
C {lab_pin.sym} 580 640 0 1 {name=lnr_2b lab=VSS}
C {lab_pin.sym} 580 670 0 1 {name=lnr_2d lab=NRM3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 760 0 0 {name=NR_3
W=6.5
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
C {lab_pin.sym} 580 730 0 1 {name=lnr_3s lab=NRM3}
C {lab_pin.sym} 540 760 0 0 {name=lnr_3g lab=R}
C {lab_pin.sym} 580 760 0 1 {name=lnr_3b lab=VSS}
C {lab_pin.sym} 580 790 0 1 {name=lnr_3d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=NX1_0
W=6.5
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
C {lab_pin.sym} 740 370 0 1 {name=lnx1_0s lab=X}
C {lab_pin.sym} 700 400 0 0 {name=lnx1_0g lab=R}
C {lab_pin.sym} 740 400 0 1 {name=lnx1_0b lab=VSS}
C {lab_pin.sym} 740 430 0 1 {name=lnx1_0d lab=NX1M1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 520 0 0 {name=NX1_1
W=6.5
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
C {lab_pin.sym} 740 490 0 1 {name=lnx1_1s lab=NX1M1}
C {lab_pin.sym} 700 520 0 0 {name=lnx1_1g lab=R}
C {lab_pin.sym} 740 520 0 1 {name=lnx1_1b lab=VSS}
C {lab_pin.sym} 740 550 0 1 {name=lnx1_1d lab=NX1M2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 640 0 0 {name=NX1_2
W=6.5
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
C {lab_pin.sym} 740 610 0 1 {name=lnx1_2s lab=NX1M2}
C {lab_pin.sym} 700 640 0 0 {name=lnx1_2g lab=R}
C {lab_pin.sym} 740 640 0 1 {name=lnx1_2b lab=VSS}
C {lab_pin.sym} 740 670 0 1 {name=lnx1_2d lab=NX1M3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 760 0 0 {name=NX1_3
W=6.5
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
C {lab_pin.sym} 740 730 0 1 {name=lnx1_3s lab=NX1M3}
C {lab_pin.sym} 700 760 0 0 {name=lnx1_3g lab=R}
C {lab_pin.sym} 740 760 0 1 {name=lnx1_3b lab=VSS}
C {lab_pin.sym} 740 790 0 1 {name=lnx1_3d lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 400 0 0 {name=NX2_0
W=6.5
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
C {lab_pin.sym} 900 370 0 1 {name=lnx2_0s lab=X}
C {lab_pin.sym} 860 400 0 0 {name=lnx2_0g lab=R}
C {lab_pin.sym} 900 400 0 1 {name=lnx2_0b lab=VSS}
C {lab_pin.sym} 900 430 0 1 {name=lnx2_0d lab=NX2M1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 520 0 0 {name=NX2_1
W=6.5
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
C {lab_pin.sym} 900 490 0 1 {name=lnx2_1s lab=NX2M1}
C {lab_pin.sym} 860 520 0 0 {name=lnx2_1g lab=R}
C {lab_pin.sym} 900 520 0 1 {name=lnx2_1b lab=VSS}
C {lab_pin.sym} 900 550 0 1 {name=lnx2_1d lab=NX2M2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 640 0 0 {name=NX2_2
W=6.5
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
C {lab_pin.sym} 900 610 0 1 {name=lnx2_2s lab=NX2M2}
C {lab_pin.sym} 860 640 0 0 {name=lnx2_2g lab=R}
C {lab_pin.sym} 900 640 0 1 {name=lnx2_2b lab=VSS}
C {lab_pin.sym} 900 670 0 1 {name=lnx2_2d lab=NX2M3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 760 0 0 {name=NX2_3
W=6.5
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
C {lab_pin.sym} 900 730 0 1 {name=lnx2_3s lab=NX2M3}
C {lab_pin.sym} 860 760 0 0 {name=lnx2_3g lab=R}
C {lab_pin.sym} 900 760 0 1 {name=lnx2_3b lab=VSS}
C {lab_pin.sym} 900 790 0 1 {name=lnx2_3d lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=PKU
W=1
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
C {lab_pin.sym} 1820 230 0 1 {name=lpkud lab=K}
C {lab_pin.sym} 1780 260 0 0 {name=lpkug lab=TAIL}
C {lab_pin.sym} 1820 260 0 1 {name=lpkub lab=VDD}
C {lab_pin.sym} 1820 290 0 1 {name=lpkus lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 460 0 0 {name=PXS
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1820 430 0 1 {name=lpxsd lab=VDD}
C {lab_pin.sym} 1780 460 0 0 {name=lpxsg lab=S}
C {lab_pin.sym} 1820 460 0 1 {name=lpxsb lab=VDD}
C {lab_pin.sym} 1820 490 0 1 {name=lpxss lab=X}
T {PKU: K's start-up pull, regular W1/L4 from K to VSS on TAIL.
While the core is dead TAIL sits near VSS and PKU drags K from
VDD to about 1.1 V within the ramp, not in 110 us; in the working
state K lies 0.2-0.5 V under TAIL and PKU is off (no shift of
VREF at any corner). lvt leaked at fs, 85 C, 1.98 V} 1760 310 0 0 0.2 0.2 {}
T {PXS: hvt W2/L1 from VDD into X, gate on S. When the start-up's
kick drags GAMP and, through Cc, S far under their levels, PK
cuts off; PXS then feeds X in its place, so X holds N3 on and the
core does not sag into the weak state and relax. Off in the working
state (VSG = VDD - S, 0.3-0.6 V); hvt, as regular leaked 8 mV into
VREF at fs, 85 C. It still adds 3.2 mV to VREF at fs, 85 C and
1.2 mV at ff, 85 C (0.2 mV at tt): an open item for the tempco.
Weaker (W1/L8, W1/L20) relaxed at tt; its source on K or behind
a PC unit relaxed too} 1760 510 0 0 0.2 0.2 {}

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
diode M0 of the mirror, so GAMP follows VDD. Miller Cc (CC1, CC2) with Rz from X to GAMP.
GAMP moving with VDD would push jw Cc vdd into X. The replica CCR = Cc/2 drives its own
diode NR, mirrored 1:2 onto X by NX1, NX2, which pulls the same current back out.
PB and PC1, PC2 bias NR and return its DC and GAMP signal into X.
The replica stays out of the loop's path, so the mirror pole at Y is not slowed.} -200 -480 0 0 0.2 0.2 {}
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 1 {name=ln3d lab=GAMP}
C {lab_pin.sym} 380 200 0 0 {name=ln3g lab=X}
C {lab_pin.sym} 420 200 0 1 {name=ln3b lab=VSS}
C {lab_pin.sym} 420 230 0 1 {name=ln3s lab=VSS}
T {N3: stage 2, twice N1 for twice the current
(M0's, equal to M4's tail), so X sits at Y's level and adds
no systematic offset; gm about 10 uS.
All three NMOS are lvt because X can rise no higher
than TAIL. A regular N3 needs 0.66 V on X at fs, -20 C,
which the pair gives only while A and B stay above
0.37 V: after the start-up kick the loop lost N3,
and the core relaxed with a 31 us period.} 360 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 200 0 0 {name=RZ1
L=53.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 1 {name=lrz1p lab=X}
C {lab_pin.sym} 600 230 0 1 {name=lrz1m lab=Z1}
C {lab_pin.sym} 580 200 0 0 {name=lrz1b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 680 200 0 0 {name=RZ2
L=53.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 680 170 0 1 {name=lrz2p lab=Z1}
C {lab_pin.sym} 680 230 0 1 {name=lrz2m lab=Z2}
C {lab_pin.sym} 660 200 0 0 {name=lrz2b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 200 0 0 {name=RZ3
L=53.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 760 170 0 1 {name=lrz3p lab=Z2}
C {lab_pin.sym} 760 230 0 1 {name=lrz3m lab=Z3}
C {lab_pin.sym} 740 200 0 0 {name=lrz3b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 200 0 0 {name=RZ4
L=53.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 840 170 0 1 {name=lrz4p lab=Z3}
C {lab_pin.sym} 840 230 0 1 {name=lrz4m lab=Z4}
C {lab_pin.sym} 820 200 0 0 {name=lrz4b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 920 200 0 0 {name=RZ5
L=53.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 920 170 0 1 {name=lrz5p lab=Z4}
C {lab_pin.sym} 920 230 0 1 {name=lrz5m lab=Z}
C {lab_pin.sym} 900 200 0 0 {name=lrz5b lab=VSS}
T {Rz: 5 units of the core's 26.7 k, 134 k,
a little above 1/gm of N3, so the Miller
zero moves into the left half plane} 580 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 200 0 0 {name=CC1 model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=lcc1a lab=Z}
C {lab_pin.sym} 1040 230 0 1 {name=lcc1b lab=GAMP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=CC2 model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=lcc2a lab=Z}
C {lab_pin.sym} 1120 230 0 1 {name=lcc2b lab=GAMP}
T {Cc: two 4.1 pF units, UGB 55-58 kHz;
units equal to CCR so the 2:1 holds} 1000 250 0 0 0.2 0.2 {}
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
PC1 and PC2 are the same unit and return twice
that into X, with the same GAMP signal. At half the
width the replica lagged Cc, and the end of a 1 ms
supply ramp dipped VREF by 1.35 % (ss, 1.98 V, 85 C)} -40 570 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 180 550 0 1 {name=lpc1bd lab=X}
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
C {lab_pin.sym} 340 550 0 1 {name=lpc2bd lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 460 0 0 {name=NR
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
C {lab_pin.sym} 580 430 0 1 {name=lnrd lab=R}
C {lab_pin.sym} 540 460 0 0 {name=lnrg lab=R}
C {lab_pin.sym} 580 460 0 1 {name=lnrb lab=VSS}
C {lab_pin.sym} 580 490 0 1 {name=lnrs lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=NX1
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
C {lab_pin.sym} 740 430 0 1 {name=lnx1d lab=X}
C {lab_pin.sym} 700 460 0 0 {name=lnx1g lab=R}
C {lab_pin.sym} 740 460 0 1 {name=lnx1b lab=VSS}
C {lab_pin.sym} 740 490 0 1 {name=lnx1s lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 460 0 0 {name=NX2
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
C {lab_pin.sym} 900 430 0 1 {name=lnx2d lab=X}
C {lab_pin.sym} 860 460 0 0 {name=lnx2g lab=R}
C {lab_pin.sym} 900 460 0 1 {name=lnx2b lab=VSS}
C {lab_pin.sym} 900 490 0 1 {name=lnx2s lab=VSS}
T {NR, NX1, NX2: W4/L20 units at 79 nA; gm 1.6 uS
puts the replica's pole near 50 kHz, so the
cancellation holds to a few per cent up to 1 kHz} 520 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 460 0 0 {name=CCR model=cap_mim_m3_1 W=45.2 L=45.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 430 0 1 {name=lccra lab=VDD}
C {lab_pin.sym} 1040 490 0 1 {name=lccrb lab=R}
T {CCR: one unit, Cc/2, from VDD into NR} 1000 510 0 0 0.2 0.2 {}

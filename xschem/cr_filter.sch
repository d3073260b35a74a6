v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=VREF}
C {iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
T {VREF filter: two 5.1 pF MIM units on the output, with R3 a pole near 24 kHz.
Above a few kHz the Miller Cc holds the mirror gate against VDD, so the
supply reaches VREF through M3 (peak +9 dB near 100 kHz at ff with 2 pF
alone); the filter takes that peak down and keeps the dip at the end of a
1 ms supply ramp inside 1 %. Bottom plates (c1) on VSS.} 0 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=CF1 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 1 {name=lcf1a lab=VREF}
C {lab_pin.sym} 100 30 0 1 {name=lcf1b lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CF2 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=lcf2a lab=VREF}
C {lab_pin.sym} 200 30 0 1 {name=lcf2b lab=VSS}

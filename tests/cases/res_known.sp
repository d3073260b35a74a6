resistor ratio arithmetic on ideal resistors
* values in units of 26.7 kOhm, as the schematic counts them
.param r1=6 r2a=62.5 r2b=62.5 r4a=21 r4b=21 r3=29.5 rs4=2.6666666666666665 rs3=1.3333333333333333 rs2=0.6666666666666666 rs1=0.3333333333333333 rs0=0.16666666666666666
va a 0 dc 0.65
vb b 0 dc 0.65
vc c 0 dc 0.65
veb eb 0 dc 0.596
vref vref 0 dc 0.6
r1 b eb {r1*26.7k}
r2a a 0 {r2a*26.7k}
r2b b 0 {r2b*26.7k}
r4a a c {r4a*26.7k}
r4b b c {r4b*26.7k}
r3 vref s4 {r3*26.7k}
rs4 s4 s3 {rs4*26.7k}
rs3 s3 s2 {rs3*26.7k}
rs2 s2 s1 {rs2*26.7k}
rs1 s1 s0 {rs1*26.7k}
rs0 s0 0 {rs0*26.7k}
.control
dc vc 0.65 0.67 0.02
.include ../../benches/res_ratio_measure.ctl
.endc
.end

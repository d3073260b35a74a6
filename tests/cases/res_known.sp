resistor ratio arithmetic on ideal resistors
* values in units of 26.7 kOhm, as the schematic counts them
.param r1=4.75 r2a=51 r2b=51 r3=23 rs4=2 rs3=1 rs2=0.5 rs1=0.25 rs0=0.125
va a 0 dc 0.55
vb b 0 dc 0.55
veb eb 0 dc 0.496
vref vref 0 dc 0.6
r1 b eb {r1*26.7k}
r2a a 0 {r2a*26.7k}
r2b b 0 {r2b*26.7k}
r3 vref s4 {r3*26.7k}
rs4 s4 s3 {rs4*26.7k}
rs3 s3 s2 {rs3*26.7k}
rs2 s2 s1 {rs2*26.7k}
rs1 s1 s0 {rs1*26.7k}
rs0 s0 0 {rs0*26.7k}
.control
op
.include ../../benches/res_ratio_measure.ctl
.endc
.end

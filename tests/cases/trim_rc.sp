* ideal divider and RC for the ngspice wrapper: known answers, no kit
.param rb=1k
vd d 0 1
ra d m 1k
rb m 0 {rb}
vs s 0 pwl(0 0 1n 1)
rr s o 1k
cc o 0 1n
.end

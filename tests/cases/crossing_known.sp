crossing arithmetic on an ideal resistor: 1 uA through 100 k crosses 0.1 V at 0.1 V
vsw a 0 dc 0
r1 a 0 100k
.control
dc vsw 0 0.3 0.02
let sweep_x = v(a)
let sweep_y = -i(vsw) - 1u
.include ../../benches/crossing.ctl
let cross_mv = 1000*cross_x
print cross_mv
.endc
.end

mirror ratio arithmetic on ideal branches: I2/I1 = 1.002, I3/I1 = 0.999, I5/I1 = 0.997, slope 1 % per volt
.control
let dv = 0.1
let i1 = 1u
let i2 = 1.002u
let i3 = 0.999u
let i5 = 0.997u
let i1_low = 1u
let i3_low = 1.0u
let i1_high = 1u
let i3_high = 0.998u
.include ../../benches/mirror_measure.ctl
.endc
.end

emitter drop arithmetic on ideal diodes
* cell side: IS ratio 8, so dveb = VT ln 8; reference side: IS ratio 4, VT ln 4
.model d1 d is=1e-15 n=1
.model d8 d is=8e-15 n=1
.model d4 d is=4e-15 n=1
.options temp=27
dq1 ea 0 d1
dq2 eb 0 d8
dr1 ra 0 d1
dr2 rb 0 d4
iea 0 ea dc 1u
ieb 0 eb dc 1u
ira 0 ra dc 1u
irb 0 rb dc 1u
.control
op
.include ../../benches/pnp8_measure.ctl
.endc
.end

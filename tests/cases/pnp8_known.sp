emitter drop arithmetic on ideal diodes
* cell side: IS ratio 8, so dveb = VT ln 8; reference side: IS ratio 4, VT ln 4
* Q3 at twice Q1's current: the cell's Q3 like Q1, so dveb13 = -VT ln 2; the reference's
* Q3 with twice the IS, so dveb13_ref = 0
.model d1 d is=1e-15 n=1
.model d8 d is=8e-15 n=1
.model d4 d is=4e-15 n=1
.model d2 d is=2e-15 n=1
.options temp=27
dq1 ea 0 d1
dq2 eb 0 d8
dq3 ec 0 d1
dr1 ra 0 d1
dr2 rb 0 d4
dr3 rc 0 d2
iea 0 ea dc 1u
ieb 0 eb dc 1u
iec 0 ec dc 2u
ira 0 ra dc 1u
irb 0 rb dc 1u
irc 0 rc dc 2u
.control
op
.include ../../benches/pnp8_measure.ctl
.endc
.end

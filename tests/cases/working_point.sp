working-state check on forced node voltages
* VREF, B and EB are forced by ideal sources; the check reads them as a bench would
.param vref_v=0.6 vb_v=0.658 veb_v=0.604
vref vref 0 {vref_v}
vb b 0 {vb_v}
veb eb 0 {veb_v}
rref vref 0 1meg
rb b eb 127k
.control
op
let ws_vref = v(vref)
let ws_r1 = v(b) - v(eb)
.include ../../benches/working.ctl
echo "after the check"
.endc
.end

cacheref cr_res: resistor ratios of the array against the schematic's unit counts
* The array alone at the core's levels: A and B at 0.55 V (VEB1), EB a VT ln 8 under B,
* VREF 0.6 V over R3 and every segment in series (code 31: the switches are in cr_trim)
xdut a b eb vref s4 s3 s2 s1 s0 0 cr_res
va a 0 dc 0.55
vb b 0 dc 0.55
veb eb 0 dc 0.496
vref vref 0 dc 0.6

.control
op
.include res_ratio_measure.ctl
.endc
.end

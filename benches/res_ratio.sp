cacheref cr_res: resistor ratios of the array against the schematic's unit counts
* The array alone at the core's levels (revision B, tt, 27 C): A and B at 0.65 V (VEB1), EB a
* VT ln 8 under B, VREF 0.6 V over R3 and every segment in series (code 31: the switches are
* in cr_trim). C steps from A's level, where R4a and R4b carry nothing, to 0.67 V, its level
* in the core, so that the two points part R2a from R4a and R2b from R4b.
xdut a b c eb vref s4 s3 s2 s1 s0 0 cr_res
va a 0 dc 0.65
vb b 0 dc 0.65
vc c 0 dc 0.65
veb eb 0 dc 0.596
vref vref 0 dc 0.6

.control
dc vc 0.65 0.67 0.02
.include res_ratio_measure.ctl
.endc
.end

* cacheref: the core and the macro above the leaf cells

* Revision B, curvature-corrected: Q3 (cr_pnp8) on C, biased by M5 (cr_mirror), and R4a, R4b
* (cr_res) from A and B to C.
* Core with the loop open at the mirror gate: GAMP is the amplifier's stage-2 output,
* GMIR the gate of the PMOS mirror. The macro joins them; the loop bench probes between.
.subckt cacheref_core VDD VSS VREF GAMP GMIR TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xmir VDD GMIR A B VREF TAIL C cr_mirror
xamp B A TAIL GAMP VDD VSS cr_amp
xpnp A EB C VSS cr_pnp8
xres A B C EB VREF S4 S3 S2 S1 S0 VSS cr_res
xtrim TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 S4 S3 S2 S1 S0 VDD VSS cr_trim
xsu VREF GMIR B VDD VSS cr_startup
xfilt VREF VSS cr_filter
xwire GMIR GAMP TAIL VSS cacheref_wires
.ends

* Estimated wire loads, one group a block; a group goes when its block is drawn and extracted
.subckt cacheref_wires GMIR GAMP TAIL VSS
* cr_mirror: gate bus across M0..M4 and the three drains
cw_mir_g GMIR VSS 20f
cw_mir_tail TAIL VSS 5f
* cr_amp: inputs, tail and stage-2 output
cw_amp_tail TAIL VSS 5f
cw_amp_g GAMP VSS 10f
.ends

* The macro: the loop closed at the mirror gate
.subckt cacheref VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS VREF G G TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cacheref_core
.ends

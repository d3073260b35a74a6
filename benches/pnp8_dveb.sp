cr_pnp8 emitter drops: the drawn cell against ten separate kit devices at the core's currents
* The core's currents (revision B, tt, 27 C, code 22): 0.37 uA into Q1, 46 nA into each Q2,
* 0.69 uA into Q3 (M5's 0.9 uA less what R4a and R4b take to A and B). Each feed is a current
* source with 1 G across it, about the output resistance of the core's long-L mirror.
xdut ea eb ec 0 cr_pnp8
iea 0 ea dc 370n
rea ea 0 1g
ieb 0 eb dc {8*46n}
reb eb 0 1g
iec 0 ec dc 690n
rec ec 0 1g

* Reference: the schematic's devices, one instance each (collector, base, emitter)
xr1 0 0 ra sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2a 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2b 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2c 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2d 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2e 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2f 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2g 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2h 0 0 rb sky130_fd_pr__pnp_05v5_W3p40L3p40
xr3 0 0 rc sky130_fd_pr__pnp_05v5_W3p40L3p40
ira 0 ra dc 370n
rra ra 0 1g
irb 0 rb dc {8*46n}
rrb rb 0 1g
irc 0 rc dc 690n
rrc rc 0 1g

.control
op
.include pnp8_measure.ctl
.endc
.end

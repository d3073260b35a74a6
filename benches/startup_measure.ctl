* Start-up settling, read inside a .control block after the transient. The deck leaves
* su_vdd, su_vref and su_r1 (the drop across R1) in the transient plot and sets the
* variable su_final to VREF of a checked working-state DC point at the same conditions.
* Also prints VREF's overshoot once VDD is in range (overshoot_pct, 0 when it never passes the
* final value). Written so that a missing or NaN value lands in the error branch. The working-state bars
* are those of working.ctl (VREF at least 0.45 V, R1 at least 40 mV).
let su_vfinal = $su_final
let su_band = 0.01*su_vfinal
let su_t = time
let su_n = length(su_t)

* VDD threshold: 1.62 V, or 99.9 % of a supply that stops at 1.62 V
let su_vtop = vecmax(su_vdd)
let su_vth = 1.62 - (1.62 - 0.999*su_vtop)*(0.999*su_vtop lt 1.62)
let su_tvdd = vecmin(su_t + 1*(su_vdd lt su_vth))

* last sample outside the band and the next one inside
let su_err = abs(su_vref - su_vfinal) - su_band
let su_tlast = vecmax(su_t*(su_err gt 0))
let su_tin = vecmin(su_t + 1*(su_t le su_tlast))
let su_elast = vecmax(su_err*(su_t eq su_tlast))
let su_ein = vecmin(su_err*(su_t eq su_tin))

let su_vend = su_vref[su_n - 1]
let su_r1end = su_r1[su_n - 1]
let su_ok = (su_vtop ge 1.615)*(su_tvdd lt 1)*(su_tin lt 1)*(abs(su_vend - su_vfinal) le su_band)*(su_r1end ge 0.04)*(su_vfinal ge 0.45)
if su_ok eq 1
  let su_tset = su_tlast + (su_tin - su_tlast)*su_elast/(su_elast - su_ein)
  let su_dt = su_tset - su_tvdd
  let settle_us = 1e6*abs(su_dt)*(su_dt gt 0)
  print settle_us
* overshoot: VREF's highest point once VDD is in range, above the final value, in % of it
  let su_peak = vecmax(su_vref*(su_t ge su_tvdd))
  let su_over = 100*(su_peak - su_vfinal)/su_vfinal
  let overshoot_pct = su_over*(su_over gt 0)
  print overshoot_pct
else
  echo "Circuit failed: no settled start-up: VDD top $&su_vtop V, VREF end $&su_vend V against $&su_vfinal V, R1 drop $&su_r1end V"
end

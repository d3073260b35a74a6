* Tian loop gain at node gamp, read inside a .control block: the deck places vi
* (ac {u}) in series out of gamp and ii (ac {1-u}) into it. Without a unity-gain
* crossing, or with positive feedback at low frequency, it prints an Error line.

* Two runs, u = 1 then u = 0; destroy keeps the plot names ac1 and ac2
destroy all
alterparam u=1
reset
ac dec 40 1 100meg
let tian_v1 = v(gamp)
let tian_i1 = i(vi)
alterparam u=0
reset
ac dec 40 1 100meg
let tian_v2 = v(gamp)
let tian_i2 = i(vi)
let tloop = -1/(1-1/(2*(ac1.tian_i1*tian_v2 - ac1.tian_v1*tian_i2) + ac1.tian_v1 + tian_i2))

let tloop_ok = 0
let tloop_mag = mag(tloop)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
let tloop_f = real(frequency)
let tloop_n = length(tloop_mag)
let tloop_ok = (tloop_n gt 2) * (length(tloop_deg) eq tloop_n) * (length(tloop_f) eq tloop_n)

* First fall of |T| through 1
let tloop_k = 0
let tloop_found = 0
while tloop_ok * (1 - tloop_found) eq 1
  if tloop_k ge tloop_n - 1
    break
  end
  let tloop_fall = (tloop_mag[tloop_k] ge 1) * (tloop_mag[tloop_k + 1] lt 1)
  if tloop_fall eq 1
    let tloop_found = 1
  else
    let tloop_k = tloop_k + 1
  end
end

if tloop_ok eq 1
  let loop_gain_db = tloop_db[0]
  let loop_phase_dc = tloop_deg[0]
  print loop_gain_db
  let tloop_negative = abs(loop_phase_dc) lt 45
  if tloop_negative eq 1
    if tloop_found eq 1
      * Interpolate in log frequency
      let tloop_a = (0 - tloop_db[tloop_k])/(tloop_db[tloop_k + 1] - tloop_db[tloop_k])
      let tloop_lf = log10(tloop_f[tloop_k]) + tloop_a*(log10(tloop_f[tloop_k + 1]) - log10(tloop_f[tloop_k]))
      let ugb_khz = 1e-3*10^tloop_lf
      let pm_deg = 180 + tloop_deg[tloop_k] + tloop_a*(tloop_deg[tloop_k + 1] - tloop_deg[tloop_k])
      * Unwrapped phase can carry whole turns: fold the margin into -180..180
      let pm_deg = pm_deg - 360*floor((pm_deg + 180)/360)
      print ugb_khz
      print pm_deg
    else
      echo "Error: no unity-gain crossing of the loop gain between 1 Hz and 100 MHz"
    end
  else
    echo "Error: loop phase at the lowest frequency is $&loop_phase_dc deg, not near 0: not negative feedback"
  end
else
  echo "Error: no loop gain from the probe"
end

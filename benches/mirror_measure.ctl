* Mirror ratios from three operating points, read inside .control after the deck has set
* i1, i2, i3, i5 (every drain at one level), i3_low and i1_low (M3's drain dv lower, so its VSD
* dv higher) and i3_high and i1_high (dv higher). Written so that a missing value, a NaN or a
* dead branch lands in the error branch.
let iall = 0*vector(8)
let iall[0] = i1
let iall[1] = i2
let iall[2] = i3
let iall[3] = i1_low
let iall[4] = i3_low
let iall[5] = i1_high
let iall[6] = i3_high
let iall[7] = i5
let mirror_ok = (vecmin(iall) gt 1e-12)*(dv gt 0)
if mirror_ok eq 1
  let m2_ratio = i2/i1
  let m3_ratio = i3/i1
  let m5_ratio = i5/i1
  * per volt of VSD3 - VSD1
  let m3_slope_pct_v = 100*(i3_low/i1_low - i3_high/i1_high)/(2*dv)
  print m2_ratio m3_ratio m5_ratio
  print m3_slope_pct_v
else
  echo "Error: mirror branch currents missing or not positive"
end

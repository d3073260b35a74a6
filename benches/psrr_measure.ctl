* Worst |vref/vdd| from 1 Hz to 1 kHz of the current ac plot, read inside a .control
* block. A sweep that misses either end of the band prints an Error line.
let psrr_gain = mag(v(vref)/v(vdd))
let psrr_f = real(frequency)
let psrr_n = length(psrr_f)
let psrr_low = 1*(1 - 1e-6)
let psrr_high = 1e3*(1 + 1e-6)

let psrr_cover = (psrr_f[0] le 1*(1 + 1e-6)) * (psrr_f[psrr_n - 1] ge 1e3*(1 - 1e-6))
if psrr_cover eq 0
  echo "Error: the sweep does not cover 1 Hz to 1 kHz"
else
  * Gains outside the band are masked to zero; every gain in it is positive
  let psrr_in = (psrr_f ge psrr_low) * (psrr_f le psrr_high)
  let psrr_worst = vecmax(psrr_gain * psrr_in)
  let psrr_worst_f = vecmin(psrr_f + 1e30 * (psrr_gain * psrr_in lt psrr_worst))
  if psrr_worst gt 0
    let psrr_min_db = -20*log10(psrr_worst)
    let psrr_worst_hz = psrr_worst_f
    print psrr_min_db
    print psrr_worst_hz
  else
    echo "Error: no usable supply gain between 1 Hz and 1 kHz"
  end
end

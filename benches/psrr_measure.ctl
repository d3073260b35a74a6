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
  let psrr_k = 0
  let psrr_worst = -1
  let psrr_worst_f = 0
  while psrr_k lt psrr_n
    if psrr_f[psrr_k] ge psrr_low
      if psrr_f[psrr_k] le psrr_high
        if psrr_gain[psrr_k] gt psrr_worst
          let psrr_worst = psrr_gain[psrr_k]
          let psrr_worst_f = psrr_f[psrr_k]
        end
      end
    end
    let psrr_k = psrr_k + 1
  end
  if psrr_worst gt 0
    let psrr_min_db = -20*log10(psrr_worst)
    let psrr_worst_hz = psrr_worst_f
    print psrr_min_db
    print psrr_worst_hz
  else
    echo "Error: no usable supply gain between 1 Hz and 1 kHz"
  end
end

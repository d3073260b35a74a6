* Ratio errors of cr_res against its unit counts, from an operating point with the sources
* va (A), vb (B), veb (EB) and vref (VREF) and S4..S0 open. R2a sets the unit: u = R2a/51.
* Segment errors are in ppm of nominal R3 (code 16: 23 + 2 units).
let ir2a = -i(va)
let ir1 = i(veb)
let ir2b = -i(vb) - ir1
let ich = -i(vref)
* zeros first: a failed let keeps the old value
let iall = 0*vector(4)
let iall[0] = ir2a
let iall[1] = ir1
let iall[2] = ir2b
let iall[3] = ich
let imin = vecmin(iall)
let dall = 0*vector(7)
let dall[0] = v(b) - v(eb)
let dall[1] = v(vref) - v(s4)
let dall[2] = v(s4) - v(s3)
let dall[3] = v(s3) - v(s2)
let dall[4] = v(s2) - v(s1)
let dall[5] = v(s1) - v(s0)
let dall[6] = v(s0)
let dmin = vecmin(dall)
if imin gt 1e-12
  if dmin gt 1e-9
    let unit_ohm = v(a)/ir2a/51
    let u = unit_ohm
    let r1 = dall[0]/ir1
    let r2b = v(b)/ir2b
    let r3all = v(vref)/ich
    let r2_r1_err_ppm = (51*u/r1/(51/4.75) - 1)*1e6
    let r2b_r2a_err_ppm = (r2b/(51*u) - 1)*1e6
    let r3_r2_err_ppm = (r3all/(51*u)/(26.875/51) - 1)*1e6
    let seg = 0*vector(5)
    let seg[0] = (dall[2]/ich - 2*u)/(25*u)*1e6
    let seg[1] = (dall[3]/ich - u)/(25*u)*1e6
    let seg[2] = (dall[4]/ich - u/2)/(25*u)*1e6
    let seg[3] = (dall[5]/ich - u/4)/(25*u)*1e6
    let seg[4] = (dall[6]/ich - u/8)/(25*u)*1e6
    let seg_err_ppm = vecmax(abs(seg))
    let eall = 0*vector(4)
    let eall[0] = abs(r2_r1_err_ppm)
    let eall[1] = abs(r2b_r2a_err_ppm)
    let eall[2] = abs(r3_r2_err_ppm)
    let eall[3] = seg_err_ppm
    let ratio_err_ppm = vecmax(eall)
    print unit_ohm r2_r1_err_ppm r2b_r2a_err_ppm r3_r2_err_ppm seg_err_ppm
    print ratio_err_ppm
  else
    echo "Error: a resistor of cr_res drops no voltage: $&dmin V"
  end
else
  echo "Error: a resistor of cr_res carries no current: $&imin A"
end

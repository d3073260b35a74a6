* Ratio errors of cr_res against its unit counts, from a dc sweep of vc (C) over two points
* with the sources va (A), vb (B), veb (EB) and vref (VREF) and S4..S0 open. At the first
* point C is at A's and B's level, so R4a and R4b carry nothing; the second point's extra
* currents out of C are theirs. R2a sets the unit: u = R2a/n_r2.
* Segment errors are in ppm of nominal R3 (code 15: 29 1/2 + 15/6 units).
* The schematic's unit counts (scripts/gen_res.py); the segments are 16, 8, 4, 2, 1 LSB.
let n_r1 = 6
let n_r2 = 62.5
let n_r4 = 21
let n_r3 = 29.5
let n_lsb = 1/6
let n_r3nom = n_r3 + 15*n_lsb
let npt = length(v(c))
let last = npt - 1
let ir2a = -i(va)[0]
let ir1 = i(veb)[0]
let ir2b = -i(vb)[0] - ir1
let ich = -i(vref)[0]
let ir4a = i(va)[last] - i(va)[0]
let ir4b = i(vb)[last] - i(vb)[0]
* zeros first: a failed let keeps the old value
let iall = 0*vector(6)
let iall[0] = ir2a
let iall[1] = ir1
let iall[2] = ir2b
let iall[3] = ich
let iall[4] = ir4a
let iall[5] = ir4b
let imin = vecmin(iall)
let dall = 0*vector(9)
let dall[0] = v(b)[0] - v(eb)[0]
let dall[1] = v(vref)[0] - v(s4)[0]
let dall[2] = v(s4)[0] - v(s3)[0]
let dall[3] = v(s3)[0] - v(s2)[0]
let dall[4] = v(s2)[0] - v(s1)[0]
let dall[5] = v(s1)[0] - v(s0)[0]
let dall[6] = v(s0)[0]
let dall[7] = v(c)[last] - v(a)[last]
let dall[8] = v(c)[last] - v(b)[last]
let dmin = vecmin(dall)
if npt ne 2
  echo "Error: the sweep of C has $&npt points, not 2"
else
  if imin gt 1e-12
    if dmin gt 1e-9
      let unit_ohm = v(a)[0]/ir2a/n_r2
      let u = unit_ohm
      let r1 = dall[0]/ir1
      let r2b = v(b)[0]/ir2b
      let r3all = v(vref)[0]/ich
      let r4a = dall[7]/ir4a
      let r4b = dall[8]/ir4b
      let r2_r1_err_ppm = (n_r1*u/r1 - 1)*1e6
      let r2b_r2a_err_ppm = (r2b/(n_r2*u) - 1)*1e6
      let r3_r2_err_ppm = (r3all/((n_r3 + 31*n_lsb)*u) - 1)*1e6
      let r4_r2_err_ppm = (r4a/(n_r4*u) - 1)*1e6
      let r4b_r4a_err_ppm = (r4b/r4a - 1)*1e6
      let seg = 0*vector(5)
      let seg[0] = (dall[2]/ich - 16*n_lsb*u)/(n_r3nom*u)*1e6
      let seg[1] = (dall[3]/ich - 8*n_lsb*u)/(n_r3nom*u)*1e6
      let seg[2] = (dall[4]/ich - 4*n_lsb*u)/(n_r3nom*u)*1e6
      let seg[3] = (dall[5]/ich - 2*n_lsb*u)/(n_r3nom*u)*1e6
      let seg[4] = (dall[6]/ich - n_lsb*u)/(n_r3nom*u)*1e6
      let seg_err_ppm = vecmax(abs(seg))
      let eall = 0*vector(6)
      let eall[0] = abs(r2_r1_err_ppm)
      let eall[1] = abs(r2b_r2a_err_ppm)
      let eall[2] = abs(r3_r2_err_ppm)
      let eall[3] = abs(r4_r2_err_ppm)
      let eall[4] = abs(r4b_r4a_err_ppm)
      let eall[5] = seg_err_ppm
      let ratio_err_ppm = vecmax(eall)
      print unit_ohm r2_r1_err_ppm r2b_r2a_err_ppm r3_r2_err_ppm r4_r2_err_ppm r4b_r4a_err_ppm seg_err_ppm
      print ratio_err_ppm
    else
      echo "Error: a resistor of cr_res drops no voltage: $&dmin V"
    end
  else
    echo "Error: a resistor of cr_res carries no current: $&imin A"
  end
end

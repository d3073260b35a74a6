* Emitter drops after an op, in mV: the cell's emitters ea, eb, ec and the reference devices'
* ra, rb, rc. Checked so that a missing node, a NaN or an emitter fed through nothing lands in
* the error branch: every drop must be a forward junction, 0.3-1 V, with the Q2 side under Q1.
* Q3 runs at about twice Q1's current, so its drop is over Q1's and dveb13 is negative.
let veb_all = 0*vector(6)
let veb_all[0] = v(ea)
let veb_all[1] = v(eb)
let veb_all[2] = v(ra)
let veb_all[3] = v(rb)
let veb_all[4] = v(ec)
let veb_all[5] = v(rc)
let vebq1_mv = 1000*veb_all[0]
let dveb_mv = 1000*(veb_all[0] - veb_all[1])
let dveb_ref_mv = 1000*(veb_all[2] - veb_all[3])
let dveb_err_uv = 1000*(dveb_mv - dveb_ref_mv)
let dveb13_mv = 1000*(veb_all[0] - veb_all[4])
let dveb13_ref_mv = 1000*(veb_all[2] - veb_all[5])
let dveb13_err_uv = 1000*(dveb13_mv - dveb13_ref_mv)
let veb_ok = (vecmin(veb_all) ge 0.3)*(vecmax(veb_all) le 1)*(dveb_mv gt 0)*(dveb_ref_mv gt 0)
if veb_ok eq 1
  print vebq1_mv dveb_mv dveb_ref_mv dveb13_mv dveb13_ref_mv
  print dveb_err_uv
  print dveb13_err_uv
else
  let veb_ea = veb_all[0]
  let veb_eb = veb_all[1]
  let veb_ec = veb_all[4]
  let veb_ra = veb_all[2]
  let veb_rb = veb_all[3]
  let veb_rc = veb_all[5]
  echo "Error: emitter drops out of range: cell $&veb_ea $&veb_eb $&veb_ec V, reference $&veb_ra $&veb_rb $&veb_rc V"
end

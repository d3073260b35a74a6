* Emitter drops after an op, in mV: the cell's emitters ea, eb and the reference devices'
* ra, rb. Checked so that a missing node, a NaN or an emitter fed through nothing lands in
* the error branch: both drops must be forward junctions, 0.3-1 V, with the Q2 side lower.
let veb_all = 0*vector(4)
let veb_all[0] = v(ea)
let veb_all[1] = v(eb)
let veb_all[2] = v(ra)
let veb_all[3] = v(rb)
let vebq1_mv = 1000*veb_all[0]
let dveb_mv = 1000*(veb_all[0] - veb_all[1])
let dveb_ref_mv = 1000*(veb_all[2] - veb_all[3])
let dveb_err_uv = 1000*(dveb_mv - dveb_ref_mv)
let veb_ok = (vecmin(veb_all) ge 0.3)*(vecmax(veb_all) le 1)*(dveb_mv gt 0)*(dveb_ref_mv gt 0)
if veb_ok eq 1
  print vebq1_mv dveb_mv dveb_ref_mv
  print dveb_err_uv
else
  let veb_ea = veb_all[0]
  let veb_eb = veb_all[1]
  let veb_ra = veb_all[2]
  let veb_rb = veb_all[3]
  echo "Error: emitter drops out of range: cell $&veb_ea $&veb_eb V, reference $&veb_ra $&veb_rb V"
end

* Switch on-resistance from the forced 10 uA: nodes a4..a0 above, b4..b1 below each switch
let ron4 = (v(a4) - v(b4))/10e-6
let ron3 = (v(a3) - v(b3))/10e-6
let ron2 = (v(a2) - v(b2))/10e-6
let ron1 = (v(a1) - v(b1))/10e-6
let ron0 = v(a0)/10e-6
let ron_all = vector(5)
let ron_all[0] = ron0
let ron_all[1] = ron1
let ron_all[2] = ron2
let ron_all[3] = ron3
let ron_all[4] = ron4
let ron_max_ohm = vecmax(ron_all)
let ron_min_ohm = vecmin(ron_all)
if ron_min_ohm gt 0
  print ron4 ron3 ron2 ron1 ron0
  print ron_max_ohm
else
  echo "Error: switch resistance not measured: $&ron_min_ohm Ohm"
end

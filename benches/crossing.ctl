* The one crossing of zero by sweep_y along sweep_x, linear between the points, as cross_x.
* A sweep that never crosses, or crosses more than once, lands in the error branch.
let npts = length(sweep_x)
let pos = sweep_y gt 0
let flips = 0
let where = 0
let k = 1
while k lt npts
  if pos[k] ne pos[k-1]
    let flips = flips + 1
    let where = k
  end
  let k = k + 1
end
let cross_x = 0
if flips eq 1
  let x0 = sweep_x[where-1]
  let x1 = sweep_x[where]
  let y0 = sweep_y[where-1]
  let y1 = sweep_y[where]
  let cross_x = x0 - y0*(x1 - x0)/(y1 - y0)
else
  echo "Error: the sweep crosses zero $&flips times, not once"
end

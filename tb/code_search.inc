* lowest code that holds 0.6 v with the sink parked, then one lsb more with the sink live
alterparam live = 0
set lo = 0
set hi = 148
let span = $hi - $lo
while span > 1
  let middle = floor(($lo + $hi) / 2)
  set mid = "$&middle"
  alterparam code = $mid
  reset
  op
  if v(VOUT) >= 0.6
    set hi = $mid
  else
    set lo = $mid
  end
  let span = $hi - $lo
end
let frozen_code = $hi + 1
set frozen = "$&frozen_code"
alterparam code = $frozen
alterparam live = 1
reset
op

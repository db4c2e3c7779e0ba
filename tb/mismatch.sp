mismatch: code search with the sink parked, then one lsb more with the sink live

.param iload=1e-3
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
let lo = 0
let hi = 148
while hi - lo > 1
  let mid = floor((lo + hi) / 2)
  alterparam code = $&mid
  reset
  op
  if v(VOUT) >= 0.6
    let hi = mid
  else
    let lo = mid
  end
end
let frozen = hi + 1
alterparam code = $&frozen
alterparam live = 1
reset
op
let error = abs(v(VOUT) - 0.6) * 1000
let within = error < 10
echo "code = $&frozen"
echo "error_mv = $&error"
echo "within_10mv = $&within"
.endc
.end

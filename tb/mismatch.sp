mismatch: code search with the sink parked, then one lsb more with the sink live

.param iload=1e-3
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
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
let error = abs(v(VOUT) - 0.6) * 1000
let within = error lt 10
echo "code = $frozen"
echo "error_mv = $&error"
echo "within_10mv = $&within"
.endc
.end

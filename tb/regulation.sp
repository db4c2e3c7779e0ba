regulation: frozen output at 0.2 and 2 mA, each after its own code search

.param iload=2e-4
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
* lowest holding code with the sink parked, then one lsb more with the sink live, at each load
set first = 1
foreach load 2e-4 2e-3
  alterparam iload = $load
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
  let vout_now = v(VOUT)
  if $first = 1
    set vout_light = "$&vout_now"
    set first = 0
  else
    let slope = abs(vout_now - $vout_light) * 1000 / 1.8
    echo "mv_per_ma = $&slope"
  end
end
.endc
.end

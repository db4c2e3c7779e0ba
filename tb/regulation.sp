regulation: frozen output at 0.2 and 2 mA, each after its own code search

.param iload=2e-4
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
let loads = vector(2)
let loads[0] = 2e-4
let loads[1] = 2e-3
let vout_at = vector(2)
let index = 0
while index < 2
  let load = loads[index]
  alterparam iload = $&load
  alterparam live = 0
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
  let vout_at[index] = v(VOUT)
  let index = index + 1
end
let slope = abs(vout_at[1] - vout_at[0]) * 1000 / 1.8
echo "mv_per_ma = $&slope"
.endc
.end

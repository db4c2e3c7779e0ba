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
  .include tb/code_search.inc
  let vout_now = v(VOUT)
  if $first = 1
    set vout_light = "$&vout_now"
    echo "vout_light_v = $&vout_now"
    set first = 0
  else
    let slope = abs(vout_now - $vout_light) * 1000 / 1.8
    echo "vout_heavy_v = $&vout_now"
    echo "mv_per_ma = $&slope"
  end
end
.endc
.end

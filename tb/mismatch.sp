mismatch: code search with the sink parked, then one lsb more with the sink live

.param iload=1e-3
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
.include tb/code_search.inc
let error = abs(v(VOUT) - 0.6) * 1000
let within = error lt 10
echo "code = $frozen"
echo "error_mv = $&error"
echo "within_10mv = $&within"
.endc
.end

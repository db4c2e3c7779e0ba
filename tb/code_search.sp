code search: the lowest code that holds 0.6 V at iload with the sink parked, then one lsb more

.param iload=1e-3
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

.control
.include tb/code_search.inc
echo "frozen_code = $frozen"
.endc
.end

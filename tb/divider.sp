divider: tap ratios and the lag of tap_lo after a 50 mV output step

.option method=gear reltol=1e-4

* regulator output through its source resistance, down 50 mV in 100 ps at 100 ns
vout src 0 pwl(0 0.6 100n 0.6 100.1n 0.55)
rout src VOUT 10

xdut VOUT 0 tap_lo tap_mid tap_hi divider

* preamp and ota gates
clo tap_lo 0 0.2p
cmid tap_mid 0 0.4p
chi tap_hi 0 0.2p

.control
op
let lo_ratio = v(tap_lo) / v(VOUT)
let mid_ratio = v(tap_mid) / v(VOUT)
let hi_ratio = v(tap_hi) / v(VOUT)
let mid_ratio_error_pct = abs(mid_ratio / 0.5 - 1) * 100
print lo_ratio mid_ratio hi_ratio mid_ratio_error_pct

* lag from the output's half-way point to each outer tap's
tran 10p 400n
let last = length(VOUT) - 1
let lo_half = v(tap_lo)[0] * (1 + v(VOUT)[last] / v(VOUT)[0]) / 2
let hi_half = v(tap_hi)[0] * (1 + v(VOUT)[last] / v(VOUT)[0]) / 2
meas tran t_out when v(VOUT) = 0.575 fall=1
meas tran t_lo when v(tap_lo) = lo_half fall=1
meas tran t_hi when v(tap_hi) = hi_half fall=1
let tap_lag_ns = (t_lo - t_out) * 1e9
let hi_lag_ns = (t_hi - t_out) * 1e9
print tap_lag_ns hi_lag_ns
.endc

.end

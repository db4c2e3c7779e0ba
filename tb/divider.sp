divider: tap ratios and each tap's lag after falling and rising 50 mV output steps

.option method=gear reltol=1e-4

* regulator output through its source resistance, down 50 mV in 100 ps at 100 ns, back up at 1.1 us
vout src 0 pwl(0 0.6 100n 0.6 100.1n 0.55 1.1u 0.55 1.1001u 0.6)
rout src VOUT 10

xdut VOUT 0 tap_lo tap_mid tap_hi divider

* preamp gates
* The extracted comparator's input reads 0.2 pF below 10 MHz and 0.11 pF at 100 MHz (ac at tt), because
* half of it charges through the tail, so that half sits behind 75 kOhm.
clo tap_lo 0 0.105p
clo_tail tap_lo lo_tail 0.095p
rlo_tail lo_tail 0 75k
cmid tap_mid 0 0.105p
cmid_tail tap_mid mid_tail 0.095p
rmid_tail mid_tail 0 75k
chi tap_hi 0 0.105p
chi_tail tap_hi hi_tail 0.095p
rhi_tail hi_tail 0 75k

* ota gate, 0.15 to 0.2 pF over the corners and flat to 100 MHz
cota tap_mid 0 0.18p

.control
op
let lo_ratio = v(tap_lo) / v(VOUT)
let mid_ratio = v(tap_mid) / v(VOUT)
let hi_ratio = v(tap_hi) / v(VOUT)
let mid_ratio_error_pct = abs(mid_ratio / 0.5 - 1) * 100
print lo_ratio mid_ratio hi_ratio mid_ratio_error_pct

tran 10p 2.1u 0 0.2n

* lag from the output's half-way point to each tap's, on the fall at 100 ns and the rise at 1.1 us
let out_half = 0.575
let lo_half = v(tap_lo)[0] / v(VOUT)[0] * out_half
let mid_half = v(tap_mid)[0] / v(VOUT)[0] * out_half
let hi_half = v(tap_hi)[0] / v(VOUT)[0] * out_half
meas tran t_out_fall when v(VOUT) = out_half fall=1
meas tran t_lo_fall when v(tap_lo) = lo_half fall=1
meas tran t_mid_fall when v(tap_mid) = mid_half fall=1
meas tran t_hi_fall when v(tap_hi) = hi_half fall=1
meas tran t_out_rise when v(VOUT) = out_half rise=1
meas tran t_lo_rise when v(tap_lo) = lo_half rise=1
meas tran t_mid_rise when v(tap_mid) = mid_half rise=1
meas tran t_hi_rise when v(tap_hi) = hi_half rise=1
let lo_lag_fall_ns = (t_lo_fall - t_out_fall) * 1e9
let mid_lag_fall_ns = (t_mid_fall - t_out_fall) * 1e9
let hi_lag_fall_ns = (t_hi_fall - t_out_fall) * 1e9
let lo_lag_rise_ns = (t_lo_rise - t_out_rise) * 1e9
let mid_lag_rise_ns = (t_mid_rise - t_out_rise) * 1e9
let hi_lag_rise_ns = (t_hi_rise - t_out_rise) * 1e9
print lo_lag_fall_ns mid_lag_fall_ns hi_lag_fall_ns lo_lag_rise_ns mid_lag_rise_ns hi_lag_rise_ns
* the largest of the six, early or late, taken pairwise so that a failed measurement leaves no figure
let lo_lag = (abs(lo_lag_fall_ns) + abs(lo_lag_rise_ns) + abs(abs(lo_lag_fall_ns) - abs(lo_lag_rise_ns))) / 2
let mid_lag = (abs(mid_lag_fall_ns) + abs(mid_lag_rise_ns) + abs(abs(mid_lag_fall_ns) - abs(mid_lag_rise_ns))) / 2
let hi_lag = (abs(hi_lag_fall_ns) + abs(hi_lag_rise_ns) + abs(abs(hi_lag_fall_ns) - abs(hi_lag_rise_ns))) / 2
let outer_lag = (lo_lag + hi_lag + abs(lo_lag - hi_lag)) / 2
let tap_lag_ns = (outer_lag + mid_lag + abs(outer_lag - mid_lag)) / 2
print tap_lag_ns

* fast ratio: each tap's share of the fall 1 ns after the edge, against its resistive share
meas tran out_before find v(VOUT) at=99n
meas tran lo_before find v(tap_lo) at=99n
meas tran mid_before find v(tap_mid) at=99n
meas tran hi_before find v(tap_hi) at=99n
meas tran out_after find v(VOUT) at=101.1n
meas tran lo_after find v(tap_lo) at=101.1n
meas tran mid_after find v(tap_mid) at=101.1n
meas tran hi_after find v(tap_hi) at=101.1n
let lo_fast_error_pct = ((lo_after - lo_before) / (out_after - out_before) / (lo_before / out_before) - 1) * 100
let mid_fast_error_pct = ((mid_after - mid_before) / (out_after - out_before) / (mid_before / out_before) - 1) * 100
let hi_fast_error_pct = ((hi_after - hi_before) / (out_after - out_before) / (hi_before / out_before) - 1) * 100
print lo_fast_error_pct mid_fast_error_pct hi_fast_error_pct

* what is left 20 ns after the fall, about one controller clock, in mV at the tap
meas tran out_late find v(VOUT) at=120.1n
meas tran lo_late find v(tap_lo) at=120.1n
meas tran mid_late find v(tap_mid) at=120.1n
meas tran hi_late find v(tap_hi) at=120.1n
let lo_error_20ns_mv = (lo_late - out_late * lo_before / out_before) * 1000
let mid_error_20ns_mv = (mid_late - out_late * mid_before / out_before) * 1000
let hi_error_20ns_mv = (hi_late - out_late * hi_before / out_before) * 1000
print lo_error_20ns_mv mid_error_20ns_mv hi_error_20ns_mv
.endc

.end

model frozen: divider taps, sink gate and output capacitance against vout, and the sink's gm/I, at the light load

.param iload=2e-4
.option method=gear reltol=1e-4
.include tb/frozen_core.inc

* the top level joins the ota input to the mid tap
vfb tap_mid fb 0

* sink meter: a bench copy of the sink whose gate, source and drain follow the sink's own nets
emeter_g meter_g 0 xcore.xsink.gate 0 1
emeter_s meter_s 0 xcore.xsink.src 0 1
emeter_d meter_d 0 VOUT 0 1
xmeter meter_d meter_g meter_s 0 sg13_lv_nmos w=80u l=2u ng=8

* small-signal current into the output
iprobe 0 VOUT dc 0 ac 1

.control
.include tb/code_search.inc
echo "code = $frozen"
let vout_v = v(VOUT)
let sink_ua = i(emeter_d)*1e6
let gate_v = v(xcore.xsink.gate)
let i_first = i(emeter_d)
let g_first = v(xcore.xsink.gate)
let iload_second = @iload[dc] + 0.5*i_first
set i_first = "$&i_first"
set g_first = "$&g_first"
set iload_second = "$&iload_second"
print vout_v sink_ua gate_v

* taps and sink gate against vout
ac dec 20 1k 1g
let h_lo = v(xcore.tap_lo)/v(VOUT)
let h_mid = v(tap_mid)/v(VOUT)
let h_hi = v(xcore.tap_hi)/v(VOUT)
let h_gate = v(xcore.xsink.gate)/v(VOUT)
let y_out = 1/v(VOUT)
* points at 1 kHz, 1 MHz, 10 MHz and 1 GHz of the 20-a-decade sweep
let k_lo = real(h_lo[0])
let k_mid = real(h_mid[0])
let k_hi = real(h_hi[0])
let lag_lo_ns = -1e9*imag(h_lo[60])/(k_lo*2*pi*real(frequency[60]))
let lag_mid_ns = -1e9*imag(h_mid[60])/(k_mid*2*pi*real(frequency[60]))
let lag_hi_ns = -1e9*imag(h_hi[60])/(k_hi*2*pi*real(frequency[60]))
let fast_lo = real(h_lo[120])/k_lo
let fast_mid = real(h_mid[120])/k_mid
let fast_hi = real(h_hi[120])/k_hi
let gate_coupling = real(h_gate[80])
let cout_pf = 1e12*imag(y_out[80])/(2*pi*real(frequency[80]))
let f_check = real(frequency[0] + frequency[60] + frequency[80] + frequency[120])
print k_lo k_mid k_hi lag_lo_ns lag_mid_ns lag_hi_ns fast_lo fast_mid fast_hi gate_coupling cout_pf f_check

* gm/I of the sink from a second operating point with half its current
alterparam iload = $iload_second
reset
op
let gm_over_i_per_v = ln($i_first/i(emeter_d))/($g_first - v(xcore.xsink.gate))
print gm_over_i_per_v
.endc
.end

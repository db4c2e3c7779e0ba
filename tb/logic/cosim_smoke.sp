ldo_ctrl cosim smoke: code climbs by one coarse step per clock with below held

.param vdd=0.9
vsupply supply 0 {vdd}

* 50 MHz clock and reset through a source resistance into the bridge input
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_src 0 pwl(0 0 25n 0 25.1n {vdd})
vbelow below_src 0 {vdd}
vlow low_src 0 {vdd}
vabove above_src 0 0
vflags flags_src 0 0
vhigh high_src 0 {vdd}
rclk clk_src clk 100
rrst rst_src rst_n 100
rbelow below_src below 100
rlow low_src low 100
rabove above_src above 100
rstarved flags_src starved 100
rover flags_src over 100
cclk clk 0 5f
crst rst_n 0 5f
cbelow below 0 5f
clow low 0 5f
cabove above 0 5f
cstarved starved 0 5f
cover over 0 5f

* SLEW = 16 set on its own bit, RESUME low, RESUME_CODE = 0xa5 to show a pin out of place
rslew high_src slew4 100
rlow_pins flags_src low_pins 100
rcode high_src code_high 100

* decisions in, msb first: din[23:16] resume_code, din[15] resume, din[14:7] slew, din[6] over, din[5] starved,
* din[4] above ... din[0] clk
aadc [clk rst_n below low above starved over slew4 low_pins code_high]
+ [d_clk d_rst_n d_below d_low d_above d_starved d_over d_slew4 d_low_pins d_code_high] adc_in
.model adc_in adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=50p fall_delay=50p)

actrl [d_code_high d_low_pins d_code_high d_low_pins d_low_pins d_code_high d_low_pins d_code_high
+  d_low_pins
+  d_low_pins d_low_pins d_low_pins d_slew4 d_low_pins d_low_pins d_low_pins d_low_pins
+  d_over d_starved d_above d_low d_below d_rst_n d_clk]
+ [d_run d_park d_sink_en
+  d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+  d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ctrl
.model ctrl d_cosim(simulation="build/cosim/ldo_ctrl_cosim.so" delay=50p)

adac [d_run d_park d_sink_en
+  d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10
+  d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+  d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [run park sink_en f19 f18 f17 f16 f15 f14 f13 f12 f11 f10
+  f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 c7 c6 c5 c4 c3 c2 c1 c0] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* each output sees roughly one inverter input
cload_c0 c0 0 2f
cload_f0 f0 0 2f

.control
set num_threads=1
tran 20p 280n

let coarse_units = (v(c0)+v(c1)+v(c2)+v(c3)+v(c4)+v(c5)+v(c6)+v(c7))/v(supply)
let fine_units = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)+v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19))/v(supply)
let code = 16*coarse_units + fine_units

* reset acts before the first clock edge at 10 ns
meas tran run_at_reset_v find v(run) at=5n
meas tran park_at_reset_v find v(park) at=5n

* reset releases after the edges at 30 and 50 ns, the first move is at 70 ns
meas tran code_before_release find code at=65n
meas tran code_clock1 find code at=80n
meas tran code_clock2 find code at=100n
meas tran code_clock3 find code at=120n
meas tran code_clock4 find code at=140n
meas tran coarse_units_clock2 find coarse_units at=100n
meas tran fine_units_clock2 find fine_units at=100n
meas tran code_clock10 find code at=260n

* bit order: fine fills from f0 and coarse from c0
meas tran f15_clock1_v find v(f15) at=80n
meas tran f16_clock1_v find v(f16) at=80n
meas tran c0_clock2_v find v(c0) at=100n
meas tran c1_clock2_v find v(c1) at=100n

meas tran run_v find v(run) at=260n
meas tran park_v find v(park) at=260n
meas tran sink_en_v find v(sink_en) at=260n

let climb = floor((code_clock4 - code_clock1)/3 + 0.5)
echo "climb_lsb_per_clock = $&climb"
.endc
.end

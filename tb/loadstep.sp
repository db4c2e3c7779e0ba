loadstep: 0.2 to 1.2 mA in 5 ns from a resume at the frozen code, placed at the worst sampling phase, and back

.param ilow=0.2m
.param ihigh=1.2m
.param thold=3.2u
.param step_edge=120
* xspice devices cut trtol to 1, which doubles the time points; the default 7 is kept
.option method=gear xtrtol=7

* tb/warm.py sets resume_code from an operating-point code search at ilow, and the controller resumes
* frozen at it on its first clocks after reset, onto an output that the initial condition holds at
* 0.6 V; the load waits for the resumed code to reach the array
.param tload=50n

* the step is placed from the slope (ihigh - ilow)/cout: on a fast fall the lower tap, through the
* divider's compensation and the preamp's lag, crosses when vout is about 34 mV below 0.6 v (extracted
* core at ss_cold and ff_hot), and the step is timed for that
* crossing to come 2.5 ns after a sampling edge; the measurement checks the phase that it really got
.param cout_est='200p * cap_carea / 1.5e-15'
.param tcross_est='2.5n + 0.034 * cout_est / (ihigh - ilow)'
.param tedge='5.2n + step_edge * 20n'
.param tstep='tedge + 2.5n - tcross_est'

vdd VDD 0 {vdd}
vrst rst_s 0 PWL(0 0 2n 0 2.1n {vdd})
rrst rst_s RST_N 1k
.ic v(VOUT)=0.6

vdd_bench VDDB 0 {vdd}
vclk clk_s 0 PULSE(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk_r 200
xclkdrv CLK clk_r VDDB 0 sg13g2_buf_4

vref vref_s 0 0.3
rref vref_s VREF 10k
cref VREF 0 1p
ibias VDDB IBIAS 1u
rbias VDDB IBIAS 100meg

* lsb unit at the array's bias on the bench supply, for the sink in lsb
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDDB VDDB sg13_lv_pmos w=1u l=0.13u

* step time and hold as node voltages, for the measurement
vmark_step mark_step 0 {tstep}
vmark_hold mark_hold 0 {thold}

* load step with 5 ns edges, and the return step after thold
* fading out below 0.1 V so that a discharged output is not driven negative
vwave wave 0 PWL(0 0 {tload} 0 {tload + 5n} {ilow} {tstep} {ilow} {tstep + 5n} {ihigh} {tstep + thold} {ihigh} {tstep + thold + 5n} {ilow})
bload VOUT 0 I=v(wave) * tanh(max(v(VOUT), 0) / 0.05)

* sink meter: a bench copy of the sink whose gate, source and drain follow the sink's own nets,
* because the sink's fingers are renumbered in its extraction
emeter_g meter_g 0 xdut.xcore.xsink.gate 0 1
emeter_s meter_s 0 xdut.xcore.xsink.src 0 1
emeter_d meter_d 0 VOUT 0 1
xmeter meter_d meter_g meter_s 0 sg13_lv_nmos w=80u l=2u ng=8

.include tb/regulator.inc

.control
save v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold) i(vlsb_d) i(emeter_d)
* the step comes near 2.4 us, so the run ends 0.5 us after the return step
tran 2n 6.1u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loadstep.dat v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold) i(vlsb_d) i(emeter_d)
.endc
.end

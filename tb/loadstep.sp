loadstep: 0.2 to 1.2 mA in 5 ns from the frozen state, placed at the worst sampling phase, and back

.param ilow=0.2m ihigh=1.2m thold=3.2u
* xspice devices cut trtol to 1, which doubles the time points; the default 7 is kept
.option method=gear xtrtol=7

* the controller model keeps state across a reset, so the deck runs one transient and places the step
* from the slope (ihigh - ilow)/cout: on a fast fall the lower tap, through its feed-forward capacitor,
* crosses when vout is about 28 mV below 0.6 v, and the step is timed for that crossing to come 2.5 ns
* after a sampling edge; the measurement checks the phase that it really got
.param cout_est='200p * cap_carea / 1.5e-15'
.param tcross_est='2.5n + 0.028 * cout_est / (ihigh - ilow)'
.param tedge='5.2n + 225 * 20n'
.param tstep='tedge + 2.5n - tcross_est'

vdd VDD 0 PWL(0 0 1u {vdd})
* the controller's bridges take their levels from the final vdd, so during this ramp the kit cells
* see a logic high up to 0.2 V away from their own supply
vrst rst_s 0 PWL(0 0 1.1u 0 1.101u {vdd})
rrst rst_s RST_N 1k

vdd_bench VDDB 0 {vdd}
vclk clk_s 0 PULSE(0 {vdd} 5n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk_r 200
xclkdrv CLK clk_r VDDB 0 sg13g2_buf_4

vref vref_s 0 0.3
rref vref_s VREF 10k
cref VREF 0 1p
ibias VDDB IBIAS 1u
rbias VDDB IBIAS 100meg

* step time and hold as node voltages, for the measurement
vmark_step mark_step 0 {tstep}
vmark_hold mark_hold 0 {thold}

* load step with 5 ns edges, and the return step after thold
* fading out below 0.1 V so that the ramp does not drive the output negative
vwave wave 0 PWL(0 {ilow} {tstep} {ilow} {tstep + 5n} {ihigh} {tstep + thold} {ihigh} {tstep + thold + 5n} {ilow})
bload VOUT 0 I=v(wave) * tanh(max(v(VOUT), 0) / 0.05)

.include spice/spur_sink.spice
xdut VDD 0 VOUT VREF IBIAS CLK RST_N spur_sink
.model ldo_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=50p

.control
save v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold)
tran 2n 8.2u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loadstep.dat v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold)
.endc
.end

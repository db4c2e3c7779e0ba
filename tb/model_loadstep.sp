model loadstep: 0.2 to 1.2 mA in 5 ns from the frozen state at the worst sampling phase, 1 us after it

.param ilow=0.2m ihigh=1.2m thold=1u
* xspice devices cut trtol to 1, which doubles the time points; the default 7 is kept
.option method=gear xtrtol=7

* step time from the model bench, which places it at the cycle model's worst sampling phase; the
* controller freezes well before it at every corner
.param tstep=4.5u

vdd VDD 0 PWL(0 0 1u {vdd})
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

vmark_step mark_step 0 {tstep}
vmark_hold mark_hold 0 {thold}

* load step, fading out below 0.1 V so that the supply ramp does not drive the output negative
vwave wave 0 PWL(0 {ilow} {tstep} {ilow} {tstep + 5n} {ihigh})
bload VOUT 0 I=v(wave) * tanh(max(v(VOUT), 0) / 0.05)

.include spice/spur_sink.spice
xdut VDD 0 VOUT VREF IBIAS CLK RST_N spur_sink
.model ldo_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/ldo_ctrl_cosim.so" delay=50p

.control
save v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold)
* the step comes between 4.505 and 4.545 us, so the run ends at least 1 us after it
tran 2n 5.56u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_loadstep.dat v(VOUT) v(xdut.clk_b) v(xdut.xcore.tap_lo) v(xdut.sink_en) v(mark_step) v(mark_hold)
.endc
.end

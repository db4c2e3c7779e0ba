line: a resume at the frozen code at 0.8 V, then the supply ramped to 1.0 V and back while frozen, at iload

.param iload=1m
.param vlow=0.8
.param vhigh=1.0
.param tup=2.4u
.param tramp=0.5u
.param thold=1.25u
* xspice devices cut trtol to 1, which doubles the time points; the default 7 is kept
.option method=gear xtrtol=7

* the supply runs from vlow to vhigh whatever the corner's vdd, which sets only the bench's clock and
* the controller's bridges, so the kit cells see a logic high up to 0.2 V away from their own supply
vdd VDD 0 PWL(0 {vlow} {tup} {vlow} {tup + tramp} {vhigh} {tup + tramp + thold} {vhigh} {tup + 2 * tramp + thold} {vlow})

* tb/warm.py sets resume_code from an operating-point code search at iload and vlow, and the controller
* resumes frozen at it on its first clocks after reset, onto an output that the initial condition holds
* at 0.6 V; the load waits for the resumed code to reach the array
.param tload=50n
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

* lsb unit at the array's bias on the ramped supply, for the sink in lsb
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDD VDD sg13_lv_pmos w=1u l=0.13u

* ramp start and the time from one ramp's start to the next as node voltages, for the measurement
vmark_up mark_up 0 {tup}
vmark_hold mark_hold 0 {tramp + thold}

vwave wave 0 PWL(0 0 {tload} 0 {tload + 5n} {iload})
bload VOUT 0 I=v(wave) * tanh(max(v(VOUT), 0) / 0.05)

* sink meter: a bench copy of the sink whose gate, source and drain follow the sink's own nets,
* because the sink's fingers are renumbered in its extraction
emeter_g meter_g 0 xdut.xcore.xsink.gate 0 1
emeter_s meter_s 0 xdut.xcore.xsink.src 0 1
emeter_d meter_d 0 VOUT 0 1
xmeter meter_d meter_g meter_s 0 sg13_lv_nmos w=80u l=2u ng=8

.include tb/regulator.inc

.control
save v(VOUT) v(VDD) i(vlsb_d) v(xdut.sink_en) v(mark_up) v(mark_hold) i(emeter_d)
tran 2n 5.91u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata line.dat v(VOUT) v(VDD) i(vlsb_d) v(xdut.sink_en) v(mark_up) v(mark_hold) i(emeter_d)
.endc
.end

resume: a resume at the frozen code onto a discharged output, which the controller must treat as a wake

.param iload=1m
* xspice devices cut trtol to 1, which doubles the time points; the default 7 is kept
.option method=gear xtrtol=7

* tb/warm.py sets resume_code from an operating-point code search at iload; the output starts from the
* operating point with the controller in reset and the array off, so it is discharged
vdd VDD 0 {vdd}
vrst rst_s 0 PWL(0 0 2n 0 2.1n {vdd})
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

* lsb unit at the array's bias on the bench supply, for sink_lsb
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDDB VDDB sg13_lv_pmos w=1u l=0.13u

* load, fading out below 0.1 V so that the discharged output is not driven negative
bload VOUT 0 I=iload * tanh(max(v(VOUT), 0) / 0.05)

* sink meter: a bench copy of the sink whose gate, source and drain follow the sink's own nets,
* because the sink's fingers are renumbered in its extraction
emeter_g meter_g 0 xdut.xcore.xsink.gate 0 1
emeter_s meter_s 0 xdut.xcore.xsink.src 0 1
emeter_d meter_d 0 VOUT 0 1
xmeter meter_d meter_g meter_s 0 sg13_lv_nmos w=80u l=2u ng=8

.include tb/regulator.inc

.control
save v(VOUT) i(vdd) i(vlsb_d) v(xdut.sink_en) i(emeter_d)
tran 2n 6u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata resume.dat v(VOUT) i(vdd) i(vlsb_d) v(xdut.sink_en) i(emeter_d)
.endc
.end

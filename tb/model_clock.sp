model clock: comparator clock to controller clock and to the array gates, from reset with the output low

.param iload=0.2m
.option method=gear xtrtol=7

vdd VDD 0 PWL(0 0 50n {vdd})
vrst rst_s 0 PWL(0 0 150n 0 151n {vdd})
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

bload VOUT 0 I=iload * tanh(max(v(VOUT), 0) / 0.05)

.include tb/regulator.inc

.control
save v(VDD) v(VOUT) v(xdut.clk_b) v(xdut.clk_ctl) v(xdut.xcore.gc0) v(xdut.xcore.gc1) v(xdut.xcore.gc2) v(xdut.xcore.gc3) v(xdut.xcore.gc4) v(xdut.xcore.gc5) v(xdut.xcore.gc6) v(xdut.xcore.gc7) v(xdut.xcore.gf0) v(xdut.xcore.gf1) v(xdut.xcore.gf2) v(xdut.xcore.gf3) v(xdut.xcore.gf4) v(xdut.xcore.gf5) v(xdut.xcore.gf6) v(xdut.xcore.gf7) v(xdut.xcore.gf8) v(xdut.xcore.gf9) v(xdut.xcore.gf10) v(xdut.xcore.gf11) v(xdut.xcore.gf12) v(xdut.xcore.gf13) v(xdut.xcore.gf14) v(xdut.xcore.gf15) v(xdut.xcore.gf16) v(xdut.xcore.gf17) v(xdut.xcore.gf18) v(xdut.xcore.gf19)
tran 20p 400n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_clock.dat v(VDD) v(VOUT) v(xdut.clk_b) v(xdut.clk_ctl) v(xdut.xcore.gc0) v(xdut.xcore.gc1) v(xdut.xcore.gc2) v(xdut.xcore.gc3) v(xdut.xcore.gc4) v(xdut.xcore.gc5) v(xdut.xcore.gc6) v(xdut.xcore.gc7) v(xdut.xcore.gf0) v(xdut.xcore.gf1) v(xdut.xcore.gf2) v(xdut.xcore.gf3) v(xdut.xcore.gf4) v(xdut.xcore.gf5) v(xdut.xcore.gf6) v(xdut.xcore.gf7) v(xdut.xcore.gf8) v(xdut.xcore.gf9) v(xdut.xcore.gf10) v(xdut.xcore.gf11) v(xdut.xcore.gf12) v(xdut.xcore.gf13) v(xdut.xcore.gf14) v(xdut.xcore.gf15) v(xdut.xcore.gf16) v(xdut.xcore.gf17) v(xdut.xcore.gf18) v(xdut.xcore.gf19)
.endc
.end

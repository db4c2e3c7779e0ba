* frozen regulator for the operating-point and ac testbenches: code and sink state set by parameters
* code = 16 coarse + fine, coarse filled first up to 8 units; live = 1 releases the sink, 0 parks it

.param code=0 live=0
.param ncoarse='min(8, floor(code/16))'
.param nfine='code - 16*ncoarse'

vdd VDD 0 {vdd}
vdd_bench VDDB 0 {vdd}

* reference and bias with their source impedance
vref vref_s 0 0.3
rref vref_s VREF 10k
cref VREF 0 1p
ibias VDDB IBIAS 1u
rbias VDDB IBIAS 100meg

* comparator clocks held low through a source resistance
vclk clk_s 0 0
rclk clk_s clk 1k

* code and sink control through 1 kOhm, as a logic output would drive them
vc0 c0_s 0 {(0 < ncoarse) ? vdd : 0}
rc0 c0_s c0 1k
vc1 c1_s 0 {(1 < ncoarse) ? vdd : 0}
rc1 c1_s c1 1k
vc2 c2_s 0 {(2 < ncoarse) ? vdd : 0}
rc2 c2_s c2 1k
vc3 c3_s 0 {(3 < ncoarse) ? vdd : 0}
rc3 c3_s c3 1k
vc4 c4_s 0 {(4 < ncoarse) ? vdd : 0}
rc4 c4_s c4 1k
vc5 c5_s 0 {(5 < ncoarse) ? vdd : 0}
rc5 c5_s c5 1k
vc6 c6_s 0 {(6 < ncoarse) ? vdd : 0}
rc6 c6_s c6 1k
vc7 c7_s 0 {(7 < ncoarse) ? vdd : 0}
rc7 c7_s c7 1k
vf0 f0_s 0 {(0 < nfine) ? vdd : 0}
rf0 f0_s f0 1k
vf1 f1_s 0 {(1 < nfine) ? vdd : 0}
rf1 f1_s f1 1k
vf2 f2_s 0 {(2 < nfine) ? vdd : 0}
rf2 f2_s f2 1k
vf3 f3_s 0 {(3 < nfine) ? vdd : 0}
rf3 f3_s f3 1k
vf4 f4_s 0 {(4 < nfine) ? vdd : 0}
rf4 f4_s f4 1k
vf5 f5_s 0 {(5 < nfine) ? vdd : 0}
rf5 f5_s f5 1k
vf6 f6_s 0 {(6 < nfine) ? vdd : 0}
rf6 f6_s f6 1k
vf7 f7_s 0 {(7 < nfine) ? vdd : 0}
rf7 f7_s f7 1k
vf8 f8_s 0 {(8 < nfine) ? vdd : 0}
rf8 f8_s f8 1k
vf9 f9_s 0 {(9 < nfine) ? vdd : 0}
rf9 f9_s f9 1k
vf10 f10_s 0 {(10 < nfine) ? vdd : 0}
rf10 f10_s f10 1k
vf11 f11_s 0 {(11 < nfine) ? vdd : 0}
rf11 f11_s f11 1k
vf12 f12_s 0 {(12 < nfine) ? vdd : 0}
rf12 f12_s f12 1k
vf13 f13_s 0 {(13 < nfine) ? vdd : 0}
rf13 f13_s f13 1k
vf14 f14_s 0 {(14 < nfine) ? vdd : 0}
rf14 f14_s f14 1k
vf15 f15_s 0 {(15 < nfine) ? vdd : 0}
rf15 f15_s f15 1k
vf16 f16_s 0 {(16 < nfine) ? vdd : 0}
rf16 f16_s f16 1k
vf17 f17_s 0 {(17 < nfine) ? vdd : 0}
rf17 f17_s f17 1k
vf18 f18_s 0 {(18 < nfine) ? vdd : 0}
rf18 f18_s f18 1k
vf19 f19_s 0 {(19 < nfine) ? vdd : 0}
rf19 f19_s f19 1k
ven en_s 0 {live * vdd}
ren en_s sink_en 1k
vpark park_s 0 {(1 - live) * vdd}
rpark park_s park 1k

* load
iload VOUT 0 {iload}

.include spice/spur_sink.spice
xcore VDD 0 VOUT VREF IBIAS clk clk c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 sink_en park below low above tap_mid fb starved over spur_sink_core

* spur_sink: hybrid ldo top level

* analog core with the array code, sink control and decisions as logic-level ports
* the ota input (fb) is a port of its own so that a testbench can break the loop there
.subckt spur_sink_core VDD VSS VOUT VREF IBIAS clk_dz clk_mid c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 sink_en park below low above tap_mid fb starved over

* gate drivers, one kit inverter per unit; a coarse gate is 16 times a fine one
xdc0 gc0 c0 VDD VSS sg13g2_inv_2
xdc1 gc1 c1 VDD VSS sg13g2_inv_2
xdc2 gc2 c2 VDD VSS sg13g2_inv_2
xdc3 gc3 c3 VDD VSS sg13g2_inv_2
xdc4 gc4 c4 VDD VSS sg13g2_inv_2
xdc5 gc5 c5 VDD VSS sg13g2_inv_2
xdc6 gc6 c6 VDD VSS sg13g2_inv_2
xdc7 gc7 c7 VDD VSS sg13g2_inv_2
xdf0 gf0 f0 VDD VSS sg13g2_inv_1
xdf1 gf1 f1 VDD VSS sg13g2_inv_1
xdf2 gf2 f2 VDD VSS sg13g2_inv_1
xdf3 gf3 f3 VDD VSS sg13g2_inv_1
xdf4 gf4 f4 VDD VSS sg13g2_inv_1
xdf5 gf5 f5 VDD VSS sg13g2_inv_1
xdf6 gf6 f6 VDD VSS sg13g2_inv_1
xdf7 gf7 f7 VDD VSS sg13g2_inv_1
xdf8 gf8 f8 VDD VSS sg13g2_inv_1
xdf9 gf9 f9 VDD VSS sg13g2_inv_1
xdf10 gf10 f10 VDD VSS sg13g2_inv_1
xdf11 gf11 f11 VDD VSS sg13g2_inv_1
xdf12 gf12 f12 VDD VSS sg13g2_inv_1
xdf13 gf13 f13 VDD VSS sg13g2_inv_1
xdf14 gf14 f14 VDD VSS sg13g2_inv_1
xdf15 gf15 f15 VDD VSS sg13g2_inv_1
xdf16 gf16 f16 VDD VSS sg13g2_inv_1
xdf17 gf17 f17 VDD VSS sg13g2_inv_1
xdf18 gf18 f18 VDD VSS sg13g2_inv_1
xdf19 gf19 f19 VDD VSS sg13g2_inv_1

* array
xarr VDD VOUT gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gf8 gf9 gf10 gf11 gf12 gf13 gf14 gf15 gf16 gf17 gf18 gf19 power_array

* output capacitor, 16 cap_cmim of 12.5 pF (91.3 um square at 1.5 fF/um2)
xcout0 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout1 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout2 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout3 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout4 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout5 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout6 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout7 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout8 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout9 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout10 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout11 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout12 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout13 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout14 VOUT VSS cap_cmim w=91.3u l=91.3u
xcout15 VOUT VSS cap_cmim w=91.3u l=91.3u

* divider and comparators
xdiv VOUT VSS tap_lo tap_mid tap_hi divider
xcmp_lo VDD VSS VREF tap_lo clk_dz vbp below below_n comparator
xcmp_mid VDD VSS VREF tap_mid clk_mid vbp low low_n comparator
xcmp_hi VDD VSS tap_hi VREF clk_dz vbp above above_n comparator

* sinking loop and bias
xbuf_en sink_en_b sink_en VDD VSS sg13g2_buf_1
xbuf_park park_b park VDD VSS sg13g2_buf_1
xinv_park park_n park VDD VSS sg13g2_inv_1
xsink VDD VSS VOUT fb VREF vbp sink_en_b park_b park_n st ov sink_loop

* window flags
xinv_st st_n st VDD VSS sg13g2_inv_1
xinv_st2 starved st_n VDD VSS sg13g2_inv_1
xinv_ov over ov VDD VSS sg13g2_inv_1
xbias VDD VSS IBIAS vbp bias

* estimated wire loads
cw_vout VOUT VSS 0.5p
cw_vref VREF VSS 40f
cw_vbp vbp VSS 30f
cw_gc0 gc0 VSS 8f
cw_gc1 gc1 VSS 8f
cw_gc2 gc2 VSS 8f
cw_gc3 gc3 VSS 8f
cw_gc4 gc4 VSS 8f
cw_gc5 gc5 VSS 8f
cw_gc6 gc6 VSS 8f
cw_gc7 gc7 VSS 8f
cw_gf0 gf0 VSS 3f
cw_gf1 gf1 VSS 3f
cw_gf2 gf2 VSS 3f
cw_gf3 gf3 VSS 3f
cw_gf4 gf4 VSS 3f
cw_gf5 gf5 VSS 3f
cw_gf6 gf6 VSS 3f
cw_gf7 gf7 VSS 3f
cw_gf8 gf8 VSS 3f
cw_gf9 gf9 VSS 3f
cw_gf10 gf10 VSS 3f
cw_gf11 gf11 VSS 3f
cw_gf12 gf12 VSS 3f
cw_gf13 gf13 VSS 3f
cw_gf14 gf14 VSS 3f
cw_gf15 gf15 VSS 3f
cw_gf16 gf16 VSS 3f
cw_gf17 gf17 VSS 3f
cw_gf18 gf18 VSS 3f
cw_gf19 gf19 VSS 3f

.ends spur_sink_core

* whole regulator with the controller in d_cosim
.subckt spur_sink VDD VSS VOUT VREF IBIAS CLK RST_N RESUME SLEW7 SLEW6 SLEW5 SLEW4 SLEW3 SLEW2 SLEW1 SLEW0 RESUME_CODE7 RESUME_CODE6 RESUME_CODE5 RESUME_CODE4 RESUME_CODE3 RESUME_CODE2 RESUME_CODE1 RESUME_CODE0

* clock buffer, comparator clocks
xckb clk_b CLK VDD VSS sg13g2_buf_2
xckmid clk_mid clk_b run VDD VSS sg13g2_lgcp_1

* controller clock, gated while frozen
* seven delay cells put the controller's edge 7.9 ns after clk_b at ss_cold, 0.8 V, where a 0.5 mV
* decision of the mid comparator resolves 5.5 ns after it, so the routed controller has 2.4 ns to take it
xdly0 dly0 clk_b VDD VSS sg13g2_dlygate4sd3_1
xdly1 dly1 dly0 VDD VSS sg13g2_dlygate4sd3_1
xdly2 dly2 dly1 VDD VSS sg13g2_dlygate4sd3_1
xdly3 dly3 dly2 VDD VSS sg13g2_dlygate4sd3_1
xdly4 dly4 dly3 VDD VSS sg13g2_dlygate4sd3_1
xdly5 dly5 dly4 VDD VSS sg13g2_dlygate4sd3_1
xdly6 dly6 dly5 VDD VSS sg13g2_dlygate4sd3_1
* a window flag opens the gate as a zone decision does
xflag flag starved over VDD VSS sg13g2_or2_1
xwake wake run below above flag VDD VSS sg13g2_or4_1
xckctl clk_ctl dly6 wake VDD VSS sg13g2_lgcp_1

xcore VDD VSS VOUT VREF IBIAS clk_b clk_mid c0 c1 c2 c3 c4 c5 c6 c7 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 sink_en park below low above tap_mid tap_mid starved over spur_sink_core

* controller
* vlnggen reorders ports, so the wrapper takes one input and one output vector, listed msb first
abr_in [RESUME_CODE7 RESUME_CODE6 RESUME_CODE5 RESUME_CODE4 RESUME_CODE3 RESUME_CODE2 RESUME_CODE1 RESUME_CODE0 RESUME SLEW7 SLEW6 SLEW5 SLEW4 SLEW3 SLEW2 SLEW1 SLEW0 over starved above low below RST_N clk_ctl] [d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_resume d_slew7 d_slew6 d_slew5 d_slew4 d_slew3 d_slew2 d_slew1 d_slew0 d_over d_starved d_above d_low d_below d_rst_n d_clk] bridge_in
actl [d_rc7 d_rc6 d_rc5 d_rc4 d_rc3 d_rc2 d_rc1 d_rc0 d_resume d_slew7 d_slew6 d_slew5 d_slew4 d_slew3 d_slew2 d_slew1 d_slew0 d_over d_starved d_above d_low d_below d_rst_n d_clk] [d_run d_park d_sink_en d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ldo_ctrl_cosim
abr_out [d_run d_park d_sink_en d_f19 d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [run park sink_en f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 c7 c6 c5 c4 c3 c2 c1 c0] bridge_out
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

cw_clk clk_b VSS 20f
cw_ctl clk_ctl VSS 10f

.ends spur_sink

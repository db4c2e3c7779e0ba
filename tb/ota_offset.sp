ota_offset: input offset of the sinking loop's ota, closed loop with the sink at 1.5 lsb

.option method=gear reltol=1e-4

vdd VDD 0 {vdd}

* lsb unit at the array's bias, a sixteenth of a coarse-sized unit as in the sink_window bench
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16

* array stand-in feeding 1.5 lsb, which the sink takes up
bfeed VDD VOUT I = 1.5 * i(vlsb_d) / 16
vsense VOUT vout_pin 0

* feedback at half the output through the kit's resistors, as in the divider
xrtop VOUT fb 0 rppd w=1u l=460u
xrbottom fb 0 0 rppd w=1u l=460u

vref vref_s 0 0.3
rref vref_s vref 10k
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* sink live, park replica off
ven en_s 0 {vdd}
ren en_s sink_en 1k
vpark park_s 0 0
rpark park_s park 1k
vpark_n park_n_s 0 {vdd}
rpark_n park_n_s park_n 1k

xdut VDD 0 vout_pin fb vref vbp sink_en park park_n st ov sink_loop
xinv_st st_n st VDD 0 sg13g2_inv_1
xinv_ov ov_n ov VDD 0 sg13g2_inv_1

.control
op
let offset_mv = (v(fb) - v(vref)) * 1e3
let sink_lsb = 16 * i(vsense) / i(vlsb_d)
echo "offset_mv = $&offset_mv"
echo "sink_lsb = $&sink_lsb"
.endc

.end

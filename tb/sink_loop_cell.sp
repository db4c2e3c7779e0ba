sink_loop: window edges of the sinking loop alone, in lsb, from a sweep of the current fed to its output

.param ifeed=100u
.option method=gear reltol=1e-4

vdd VDD 0 {vdd}

* array stand-in and output capacitor
ifeed VDD VOUT {ifeed}
xcout1 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout2 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout3 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout4 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout5 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout6 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout7 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout8 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout9 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout10 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout11 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout12 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout13 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout14 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout15 VOUT 0 cap_cmim w=91.3u l=91.3u
xcout16 VOUT 0 cap_cmim w=91.3u l=91.3u

* sink current sensed at the output pin
vsense VOUT vout_pin 0

* feedback at half the output, 240 kOhm as in the divider
xrtop VOUT fb 0 rppd w=1u l=460u
xrbottom fb 0 0 rppd w=1u l=460u

* reference through its source resistance, bias diode
vref vref_s 0 0.3
rref vref_s vref 10k
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* sink live, park replica off, through 1 kOhm as a logic output would drive them
ven en_s 0 {vdd}
ren en_s sink_en 1k
vpark park_s 0 0
rpark park_s park 1k
vpark_n park_n_s 0 {vdd}
rpark_n park_n_s park_n 1k

xdut VDD 0 vout_pin fb vref vbp sink_en park park_n st ov sink_loop

* flag inputs, as in the top level
xinv_st st_n st VDD 0 sg13g2_inv_1
xinv_ov ov_n ov VDD 0 sg13g2_inv_1

* lsb unit at the array's bias
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDD VDD sg13_lv_pmos w=1u l=0.13u

.control
op
let lsb = i(vlsb_d)
let half = v(VDD) / 2
let base = @ifeed[dc] - i(vsense)
let first = base
let last = base + 3.5 * lsb
let increment = lsb / 200
set lsb = "$&lsb"
set half = "$&half"
set first = "$&first"
set last = "$&last"
set increment = "$&increment"

* the loop holds vout, so the sink takes every change of the fed current
dc ifeed $first $last $increment
meas dc sink_starved find i(vsense) when v(st) = $half fall = 1
meas dc sink_over find i(vsense) when v(ov) = $half fall = 1
let starved_edge_lsb = sink_starved / $lsb
let over_edge_lsb = sink_over / $lsb
let lsb_ua = $lsb * 1e6
echo "starved_edge_lsb = $&starved_edge_lsb"
echo "over_edge_lsb = $&over_edge_lsb"
echo "lsb_ua = $&lsb_ua"
.endc

.end

comparator: preamp gain, bandwidth, input capacitance and noise estimate

.option method=gear reltol=1e-4

vsup VDD 0 {vdd}

* bias block output stage
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* clock held low, so the strongarm loads the preamp as it does just before a sample
vclk clk_src 0 0
xck0 clk_b clk_src VDD 0 sg13g2_inv_1
xck1 clk clk_b VDD 0 sg13g2_inv_2

* divider tap models, resistors silent so that only the comparator's own noise is counted
vinn src_n 0 0.3
rinn src_n inn 60k noisy=0
cinn inn 0 0.5p
vinp src_p 0 dc 0.3 ac 1
rinp src_p inp 60k noisy=0
cinp inp 0 0.5p

xdut VDD 0 inp inn clk vbp outp outn comparator

* next stages
xload_p0 load_p0 outp VDD 0 sg13g2_inv_1
xload_p1 load_p1 outp VDD VDD 0 sg13g2_nand2_1
xload_n0 load_n0 outn VDD 0 sg13g2_inv_1
xload_n1 load_n1 outn VDD VDD 0 sg13g2_nand2_1

* estimated wire loads outside the comparator, whose own wiring comes from its extraction
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_clk clk 0 5f

.ic v(outp)=0 v(outn)={vdd}

.control
op
let pre_cm_v = (v(xdut.amp_p) + v(xdut.amp_n))/2
let tail_v = v(xdut.tail)

* gain from the comparator's pins, so the tap model's own pole is left out
ac dec 50 1k 10g
let gain = (v(xdut.amp_p) - v(xdut.amp_n))/(v(inp) - v(inn))
let gain_mag = mag(gain)
meas ac pre_gain find gain_mag at=1k
let corner_gain = pre_gain/sqrt(2)
meas ac pre_f3db when gain_mag=$&corner_gain fall=1
let pre_f3db_mhz = pre_f3db/1e6
let pre_tau_ns = 1e9/(2*pi*pre_f3db)
* input capacitance at 1 MHz, less the tap model's 0.5 pF
let i_in = (v(src_p) - v(inp))/60k
let susceptance = imag(i_in/v(inp))
meas ac y_in find susceptance at=1meg
let cin_ff = 1e15*y_in/(2*pi*1meg) - 500

* the strongarm samples the preamp's output, so all of its noise counts
* the strongarm's own noise while clocked is not simulated, so the result is an estimate
noise v(xdut.amp_p, xdut.amp_n) vinp dec 20 1k 10g
setplot noise2
let out_rms = onoise_total
let noise_in_uv = 1e6*out_rms/ac1.pre_gain
if (out_rms le 0) | (noise_in_uv ne noise_in_uv)
  let noise_in_uv = 1e9
end

* spot density at 1 MHz, the 61st point of the sweep
setplot noise1
let density = inoise_spectrum[60]
if abs(frequency[60] - 1meg) gt 1k
  let density = 1
end
let noise_nv_rthz = 1e9*density
let noise_in_uv = noise2.noise_in_uv
let pre_cm_v = op1.pre_cm_v
let tail_v = op1.tail_v
let pre_gain = ac1.pre_gain
let pre_f3db_mhz = ac1.pre_f3db_mhz
let pre_tau_ns = ac1.pre_tau_ns
let cin_ff = ac1.cin_ff
print pre_cm_v tail_v pre_gain pre_f3db_mhz pre_tau_ns cin_ff noise_in_uv noise_nv_rthz
.endc
.end

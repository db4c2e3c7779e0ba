model comparator: preamp transfer and decision delay against input, 50 mV down to 0.5 mV

.param dvin=5m
.option method=gear reltol=1e-4

vsup VDD 0 {vdd}

* bias block output stage
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* clock, 50 MHz, low during the dc sweep
vclk clk_src 0 pulse(0 {vdd} 9n 100p 100p 9.9n 20n)
xck0 clk_b clk_src VDD 0 sg13g2_inv_1
xck1 clk clk_b VDD 0 sg13g2_inv_2

* divider tap models
vinn src_n 0 0.3
rinn src_n inn 60k
cinn inn 0 0.5p
vinp src_p 0 {0.3 + dvin}
rinp src_p inp 60k
cinp inp 0 0.5p

xdut VDD 0 inp inn clk vbp outp outn comparator

* next stages
xload_p0 load_p0 outp VDD 0 sg13g2_inv_1
xload_p1 load_p1 outp VDD VDD 0 sg13g2_nand2_1
xload_n0 load_n0 outn VDD 0 sg13g2_inv_1
xload_n1 load_n1 outn VDD VDD 0 sg13g2_nand2_1

* estimated wire loads outside the comparator
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_clk clk 0 5f

.ic v(outp)={dvin > 0 ? 0 : vdd} v(outn)={dvin > 0 ? vdd : 0}

.control
save v(clk) v(outp) v(outn) v(xdut.amp_p) v(xdut.amp_n) v(VDD) v(src_p)

* preamp output against input, clock low
dc vinp 0.15 0.45 1m
let pre_out = v(xdut.amp_p) - v(xdut.amp_n)
* points at -1, +1 mV and at -150, +150 mV about 0.3 V
let pre_gain_dc = (pre_out[151] - pre_out[149])/2m
let pre_swing_v = (pre_out[300] - pre_out[0])/2
let pre_center_v = v(src_p)[150]
print pre_gain_dc pre_swing_v pre_center_v

* decision delay, worst of both signs at each size
foreach size 50m 5m 0.5m
  set worst = 0
  foreach sign 1 -1
    let dv = $size*$sign
    alterparam dvin=$&dv
    reset
    tran 10p 30n
    meas tran vsupply avg v(VDD) from=1n to=2n
    let vh = vsupply/2
    let t_clk = -1
    let t_p = -1
    let t_n = -1
    meas tran t_clk when v(clk)=$&vh rise=1
    meas tran t_p when v(outp)=$&vh cross=1
    meas tran t_n when v(outn)=$&vh cross=1
    let delay = 99n
    if (t_clk gt 0) & (t_p gt 0) & (t_n gt 0)
      let delay = (t_p gt t_n)*t_p + (t_p le t_n)*t_n - t_clk
    end
    let w = $worst
    let w = (w gt delay)*w + (w le delay)*delay
    set worst = "$&w"
  end
  echo "decision at $size: $worst"
end
.endc
.end

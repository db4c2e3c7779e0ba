comparator: decision delay, correctness and supply current

.param dvin=5m
.option method=gear reltol=1e-4

* supply, the comparator's own current through vmeas
vsup VDD 0 {vdd}
vmeas VDD vdd_cmp 0

* bias block output stage
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* clock, 50 MHz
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

xdut vdd_cmp 0 inp inn clk vbp outp outn comparator

* next stages
xload_p0 load_p0 outp VDD 0 sg13g2_inv_1
xload_p1 load_p1 outp VDD VDD 0 sg13g2_nand2_1
xload_n0 load_n0 outn VDD 0 sg13g2_inv_1
xload_n1 load_n1 outn VDD VDD 0 sg13g2_nand2_1

* estimated wire loads outside the comparator, whose own wiring comes from its extraction
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_clk clk 0 5f

* the rs latch starts opposite to the expected decision, so the first edge must flip it
.ic v(outp)={dvin > 0 ? 0 : vdd} v(outn)={dvin > 0 ? vdd : 0}

.control
save v(clk) v(outp) v(outn) v(inp) v(inn) v(VDD) i(vmeas)
set small = ( )
set large = ( )
set correct_small = ( )
set correct_large = ( )
set supply = ( )
set quiet = ( )
set kick_diff = ( )
set kick_cm = ( )

foreach dv 5m -5m 50m -50m
  alterparam dvin=$dv
  reset
  tran 10p 70n
  meas tran vsupply avg v(VDD) from=1n to=2n
  let vh = vsupply/2
  let sign = $dv/abs($dv)

  * clock edge at the comparator's pin, and the rs latch outputs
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

  * start state, then the decision held to the end of the run, through the strongarm's reset
  let t_held = t_clk + 4n
  meas tran p_start find v(outp) at=1n
  meas tran n_start find v(outn) at=1n
  meas tran p_low min v(outp) from=$&t_held to=70n
  meas tran p_high max v(outp) from=$&t_held to=70n
  meas tran n_low min v(outn) from=$&t_held to=70n
  meas tran n_high max v(outn) from=$&t_held to=70n
  let ok = (t_clk gt 0) & (delay lt 20n)
  if sign gt 0
    let ok = ok & (p_start lt 0.1*vh) & (n_start gt 1.9*vh) & (p_low gt 1.8*vh) & (n_high lt 0.2*vh)
  else
    let ok = ok & (n_start lt 0.1*vh) & (p_start gt 1.9*vh) & (n_low gt 1.8*vh) & (p_high lt 0.2*vh)
  end

  * two whole periods after the decision, and a quiet stretch of the precharge phase
  meas tran i_cycle avg i(vmeas) from=25n to=65n
  meas tran i_quiet avg i(vmeas) from=44n to=48n

  * kickback seen at the tap models
  let v_diff = v(inp) - v(inn) - $dv
  let v_cm = (v(inp) + v(inn))/2 - 0.3 - $dv/2
  meas tran d_max max v_diff from=5n to=70n
  meas tran d_min min v_diff from=5n to=70n
  meas tran c_max max v_cm from=5n to=70n
  meas tran c_min min v_cm from=5n to=70n
  let k_diff = (d_max gt -d_min)*d_max + (d_max le -d_min)*(-d_min)
  let k_cm = (c_max gt -c_min)*c_max + (c_max le -c_min)*(-c_min)

  set supply = ( $supply $&i_cycle )
  set quiet = ( $quiet $&i_quiet )
  if abs($dv) lt 10m
    set small = ( $small $&delay )
    set correct_small = ( $correct_small $&ok )
    set kick_diff = ( $kick_diff $&k_diff )
    set kick_cm = ( $kick_cm $&k_cm )
  else
    set large = ( $large $&delay )
    set correct_large = ( $correct_large $&ok )
  end
end

* worst of both signs
let delay_5mv_ns = 0
foreach x $small
  let delay_5mv_ns = (delay_5mv_ns gt $x*1e9)*delay_5mv_ns + (delay_5mv_ns le $x*1e9)*$x*1e9
end
let delay_50mv_ns = 0
foreach x $large
  let delay_50mv_ns = (delay_50mv_ns gt $x*1e9)*delay_50mv_ns + (delay_50mv_ns le $x*1e9)*$x*1e9
end
let correct_5mv = 1
foreach x $correct_small
  let correct_5mv = correct_5mv & $x
end
let correct_50mv = 1
foreach x $correct_large
  let correct_50mv = correct_50mv & $x
end
let iq_ua = 0
foreach x $supply
  let iq_ua = (iq_ua gt $x*1e6)*iq_ua + (iq_ua le $x*1e6)*$x*1e6
end
let ipre_ua = 0
foreach x $quiet
  let ipre_ua = (ipre_ua gt $x*1e6)*ipre_ua + (ipre_ua le $x*1e6)*$x*1e6
end
let kick_diff_uv = 0
foreach x $kick_diff
  let kick_diff_uv = (kick_diff_uv gt $x*1e6)*kick_diff_uv + (kick_diff_uv le $x*1e6)*$x*1e6
end
let kick_cm_uv = 0
foreach x $kick_cm
  let kick_cm_uv = (kick_cm_uv gt $x*1e6)*kick_cm_uv + (kick_cm_uv le $x*1e6)*$x*1e6
end
print delay_5mv_ns delay_50mv_ns correct_5mv correct_50mv iq_ua ipre_ua kick_diff_uv kick_cm_uv
.endc
.end

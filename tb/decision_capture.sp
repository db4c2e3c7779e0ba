decision capture: 0.5 mV decisions against the controller's clock edge through the top level's clock tree

.param dvin=0.5m
.option method=gear reltol=1e-4

vsup VDD 0 {vdd}

* bias block output stage
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* clock tree of the top level: buffer, mid comparator's gate, seven delay cells, controller's gate
vclk clk_src 0 pulse(0 {vdd} 9n 100p 100p 9.9n 20n)
xshape clk_in clk_src VDD 0 sg13g2_buf_1
xckb clk_b clk_in VDD 0 sg13g2_buf_2
xckmid clk_mid clk_b VDD VDD 0 sg13g2_lgcp_1
xdly0 dly0 clk_b VDD 0 sg13g2_dlygate4sd3_1
xdly1 dly1 dly0 VDD 0 sg13g2_dlygate4sd3_1
xdly2 dly2 dly1 VDD 0 sg13g2_dlygate4sd3_1
xdly3 dly3 dly2 VDD 0 sg13g2_dlygate4sd3_1
xdly4 dly4 dly3 VDD 0 sg13g2_dlygate4sd3_1
xdly5 dly5 dly4 VDD 0 sg13g2_dlygate4sd3_1
xdly6 dly6 dly5 VDD 0 sg13g2_dlygate4sd3_1
xckctl clk_ctl dly6 VDD VDD 0 sg13g2_lgcp_1
cw_clk clk_b 0 20f
cw_ctl clk_ctl 0 10f

* divider tap models
vinn src_n 0 0.3
rinn src_n inn 60k
cinn inn 0 0.5p
vinp src_p 0 {0.3 + dvin}
rinp src_p inp 60k
cinp inp 0 0.5p

* a zone comparator on the buffered clock and the mid comparator behind its gate
xzone VDD 0 inp inn clk_b vbp zone_p zone_n comparator
xmid VDD 0 inp inn clk_mid vbp mid_p mid_n comparator

* the controller's input bridge and the wake gate
xzone_wake zone_wake zone_p 0 0 0 VDD 0 sg13g2_or4_1
xzone_load zone_load zone_n VDD 0 sg13g2_inv_1
xmid_load0 mid_load0 mid_p VDD 0 sg13g2_inv_1
xmid_load1 mid_load1 mid_n VDD 0 sg13g2_inv_1
cw_zone_p zone_p 0 5f
cw_zone_n zone_n 0 5f
cw_mid_p mid_p 0 5f
cw_mid_n mid_n 0 5f

* the rs latches start opposite to the expected decision, so the first edge must flip them
.ic v(zone_p)={dvin > 0 ? 0 : vdd} v(zone_n)={dvin > 0 ? vdd : 0}
+ v(mid_p)={dvin > 0 ? 0 : vdd} v(mid_n)={dvin > 0 ? vdd : 0}

.control
save v(clk_b) v(clk_ctl) v(zone_p) v(zone_n) v(mid_p) v(mid_n)
set zone = ( )
set mid = ( )
set edge = ( )

foreach dv 0.5m -0.5m
  alterparam dvin=$dv
  reset
  tran 10p 30n
  meas tran vsupply avg v(VDD) from=1n to=2n
  let vh = vsupply/2

  * a failed measure keeps its old value, so each is cleared and checked
  let t_clk = -1
  let t_ctl = -1
  let t_zp = -1
  let t_zn = -1
  let t_mp = -1
  let t_mn = -1
  meas tran t_clk when v(clk_b)=$&vh rise=1
  meas tran t_ctl when v(clk_ctl)=$&vh rise=1
  meas tran t_zp when v(zone_p)=$&vh cross=1
  meas tran t_zn when v(zone_n)=$&vh cross=1
  meas tran t_mp when v(mid_p)=$&vh cross=1
  meas tran t_mn when v(mid_n)=$&vh cross=1
  if (t_clk le 0) | (t_ctl le 0) | (t_zp le 0) | (t_zn le 0) | (t_mp le 0) | (t_mn le 0)
    echo "error: a decision or a clock edge was not found for $dv"
    quit 1
  end

  * a decision has resolved once both of its latch outputs have crossed
  let zone_ns = ((t_zp gt t_zn)*t_zp + (t_zp le t_zn)*t_zn - t_clk) * 1e9
  let mid_ns = ((t_mp gt t_mn)*t_mp + (t_mp le t_mn)*t_mn - t_clk) * 1e9
  let edge_ns = (t_ctl - t_clk) * 1e9
  set zone = ( $zone $&zone_ns )
  set mid = ( $mid $&mid_ns )
  set edge = ( $edge $&edge_ns )
end

* worst of both signs
let resolve_zone_ns = 0
foreach x $zone
  let resolve_zone_ns = (resolve_zone_ns gt $x)*resolve_zone_ns + (resolve_zone_ns le $x)*$x
end
let resolve_mid_ns = 0
foreach x $mid
  let resolve_mid_ns = (resolve_mid_ns gt $x)*resolve_mid_ns + (resolve_mid_ns le $x)*$x
end
let controller_edge_ns = 1e3
foreach x $edge
  let controller_edge_ns = (controller_edge_ns lt $x)*controller_edge_ns + (controller_edge_ns ge $x)*$x
end
let margin_zone_ns = controller_edge_ns - resolve_zone_ns
let margin_mid_ns = controller_edge_ns - resolve_mid_ns
print resolve_zone_ns resolve_mid_ns controller_edge_ns margin_zone_ns margin_mid_ns
.endc
.end

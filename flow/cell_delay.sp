sg13g2 standard-cell delay at 0.8 V against 1.08 V, ss, -20 C

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp -20
.param supply = 1.08

vdd vdd 0 {supply}
vin in 0 pulse(0 {supply} 1n 100p 100p 9.9n 20n)

* inverter with a fan-out of 4, behind a shaping stage
xshape inv_in in vdd 0 sg13g2_inv_1
xinv inv_out inv_in vdd 0 sg13g2_inv_1
xload1 load1 inv_out vdd 0 sg13g2_inv_1
xload2 load2 inv_out vdd 0 sg13g2_inv_1
xload3 load3 inv_out vdd 0 sg13g2_inv_1
xload4 load4 inv_out vdd 0 sg13g2_inv_1

* flip-flop clock to q, d toggled every cycle, fan-out of 4
xclk clk in vdd 0 sg13g2_buf_1
xdff q clk qn vdd vdd 0 sg13g2_dfrbpq_1
xback qn q vdd 0 sg13g2_inv_1
xqload1 qload1 q vdd 0 sg13g2_inv_1
xqload2 qload2 q vdd 0 sg13g2_inv_1
xqload3 qload3 q vdd 0 sg13g2_inv_1

* controller clock path of the top level: buffer, seven delay cells and the open clock gate
xckb clk_b in vdd 0 sg13g2_buf_2
xdly0 dly0 clk_b vdd 0 sg13g2_dlygate4sd3_1
xdly1 dly1 dly0 vdd 0 sg13g2_dlygate4sd3_1
xdly2 dly2 dly1 vdd 0 sg13g2_dlygate4sd3_1
xdly3 dly3 dly2 vdd 0 sg13g2_dlygate4sd3_1
xdly4 dly4 dly3 vdd 0 sg13g2_dlygate4sd3_1
xdly5 dly5 dly4 vdd 0 sg13g2_dlygate4sd3_1
xdly6 dly6 dly5 vdd 0 sg13g2_dlygate4sd3_1
xgate clk_ctl dly6 vdd vdd 0 sg13g2_lgcp_1
cctl clk_ctl 0 10f

.control
set num_threads = 1
option method = gear reltol = 1e-4

* runs: 1.08 V at -20 C, 0.8 V at -20 C, and 1.08 V at 125 C as in the slow Liberty
foreach run 1 2 3
  if $run = 2
    alterparam supply = 0.8
  end
  if $run = 3
    alterparam supply = 1.08
  end
  reset
  if $run = 3
    option temp = 125
  end
  tran 5p 60n
  let half = v(vdd)[0] / 2

  * a failed measure keeps its old value, so clear them and check each one
  let inv_fall = 0
  let inv_rise = 0
  let dff_first = 0
  let dff_second = 0
  let path_rise = 0
  let buffer_rise = 0
  let delay_rise = 0
  meas tran inv_fall trig v(inv_in) val=half rise=2 targ v(inv_out) val=half fall=2
  meas tran inv_rise trig v(inv_in) val=half fall=2 targ v(inv_out) val=half rise=2
  meas tran dff_first trig v(clk) val=half rise=2 targ v(q) val=half td=20n cross=1
  meas tran dff_second trig v(clk) val=half rise=3 targ v(q) val=half td=40n cross=1
  meas tran path_rise trig v(in) val=half rise=2 targ v(clk_ctl) val=half rise=2
  meas tran buffer_rise trig v(in) val=half rise=2 targ v(clk_b) val=half rise=2
  meas tran delay_rise trig v(clk_b) val=half rise=2 targ v(dly6) val=half rise=2
  if inv_fall <= 0 | inv_rise <= 0 | dff_first <= 0 | dff_second <= 0 | path_rise <= 0 | buffer_rise <= 0 | delay_rise <= 0
    echo "error: a delay of run $run was not measured"
    quit 1
  end
  let inv = (inv_fall + inv_rise) / 2
  let dff = (dff_first + dff_second) / 2
  set inv_{$run} = "$&inv"
  set dff_{$run} = "$&dff"
  set path_{$run} = "$&path_rise"
  set buffer_{$run} = "$&buffer_rise"
  set delay_{$run} = "$&delay_rise"
end

echo "inv_fo4_s = $inv_1 $inv_2 $inv_3"
echo "dff_clk_q_s = $dff_1 $dff_2 $dff_3"
echo "clock_path_s = $path_1 $path_2 $path_3"
echo "clock_buffer_s = $buffer_1 $buffer_2 $buffer_3"
echo "delay_cells_s = $delay_1 $delay_2 $delay_3"
let inv_ratio = $inv_2 / $inv_1
let dff_ratio = $dff_2 / $dff_1
let path_ratio = $path_2 / $path_1
let inv_ratio_liberty = $inv_2 / $inv_3
let dff_ratio_liberty = $dff_2 / $dff_3
print inv_ratio dff_ratio path_ratio inv_ratio_liberty dff_ratio_liberty
.endc

.end

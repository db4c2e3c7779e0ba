comparator: trip point by bisection, from either latch state

.param dvin=0
.param start_high=0
.option method=gear reltol=1e-4

vsup VDD 0 {vdd}

* bias block output stage
ibias vbp 0 1u
xbias vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

* one rising edge at 9 ns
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

* estimated wire loads outside the comparator, whose own wiring comes from its extraction
cw_outp outp 0 5f
cw_outn outn 0 5f
cw_clk clk 0 5f

.ic v(outp)={start_high > 0 ? vdd : 0} v(outn)={start_high > 0 ? 0 : vdd}

.control
save v(outp) v(VDD)
set trips = ( )

* each trial starts from an operating point, so the result holds no memory of the trial before
foreach state 0 1
  alterparam start_high=$state
  let low = -10m
  let high = 10m
  let step = 0
  while step lt 11
    let middle = (low + high)/2
    alterparam dvin=$&middle
    reset
    tran 20p 19n
    meas tran vsupply avg v(VDD) from=1n to=2n
    meas tran decision find v(outp) at=18.5n
    if decision gt vsupply/2
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip = (low + high)/2
  set trips = ( $trips $&trip )
end

* a trip at either end of the search range means the search did not bracket it
let trip_0 = 0
let trip_1 = 0
let index = 0
foreach x $trips
  if index eq 0
    let trip_0 = $x
  else
    let trip_1 = $x
  end
  let index = index + 1
end
let offset_mv = 1e3*(trip_0 + trip_1)/2
let hysteresis_mv = 1e3*(trip_0 - trip_1)
if (abs(trip_0) gt 9.9m) | (abs(trip_1) gt 9.9m)
  let offset_mv = 99
end
print offset_mv hysteresis_mv
.endc
.end

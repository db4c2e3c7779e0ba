power_array dc: array current against code and vout

* gate drive as the kit inverters give it, low turns a unit on
vdd VDD 0 {vdd}
von gon 0 0
voff goff VDD 0
rdon gon_d gon 100
rdoff goff_d goff 100

* output forced by a swept source, one ammeter per array copy
vout vo 0 0.6
vm0 o0 vo 0
vm1 o1 vo 0
vm16 o16 vo 0
vm20 o20 vo 0
vm36 o36 vo 0
vm148 o148 vo 0

* every unit off
x0 VDD o0 goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d power_array

* one fine unit
x1 VDD o1 goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d gon_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d power_array

* one coarse unit
x16 VDD o16 gon_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d power_array

* all fine units
x20 VDD o20 goff_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d power_array

* one coarse unit and all fine units
x36 VDD o36 gon_d goff_d goff_d goff_d goff_d goff_d goff_d goff_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d power_array

* full scale
x148 VDD o148 gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d gon_d power_array

.control
dc vout 0 1.0 0.01
let vmax = v(VDD)[0]

* unit currents with the off-state leakage taken out
let leak = i(vm0)
let ilsb = (i(vm1) - leak)*1e6
let icoarse = (i(vm16) - leak)*1e6

* table on a 50 mv grid up to the supply
let idx = 0
foreach tag 0p00 0p05 0p10 0p15 0p20 0p25 0p30 0p35 0p40 0p45 0p50 0p55 0p60 0p65 0p70 0p75 0p80 0p85 0p90 0p95 1p00
  let vpoint = idx*0.05
  if vpoint < vmax + 1e-3
    let j = idx*5
    let a = ilsb[j]
    let b = icoarse[j]
    let c = leak[j]*1e9
    echo "lsb_ua_$tag = $&a"
    echo "coarse_ua_$tag = $&b"
    echo "leak_na_$tag = $&c"
  end
  let idx = idx + 1
end

* totals at 0.6 v and 0.4 v
let f20 = i(vm20)[60]*1e6
let f36 = i(vm36)[60]*1e6
let f148 = i(vm148)[60]*1e3
let f148low = i(vm148)[40]*1e3
let coarse_ratio = icoarse[60]/(16*ilsb[60])
let total_ratio = (f148*1e3 - leak[60]*1e6)/(148*ilsb[60])
echo "code20_ua_0p60 = $&f20"
echo "code36_ua_0p60 = $&f36"
echo "code148_ma_0p60 = $&f148"
echo "code148_ma_0p40 = $&f148low"
echo "coarse_ratio_0p60 = $&coarse_ratio"
echo "code148_ratio_0p60 = $&total_ratio"

* output conductance at 0.6 v by central difference
let glsb = (ilsb[59] - ilsb[61])/0.02
let gcoarse = (icoarse[59] - icoarse[61])/0.02
echo "lsb_gds_us_0p60 = $&glsb"
echo "coarse_gds_us_0p60 = $&gcoarse"
.endc
.end

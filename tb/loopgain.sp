loopgain: code search, then the sinking loop's gain with the loop broken at the ota input

.param iload=2e-4
.option method=gear reltol=1e-4
.include tb/frozen_core.inc

* loop break, closed at dc and open at ac
lbreak tap_mid fb 1g
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

.control
* lowest code that holds 0.6 v with the sink parked
set lo = 0
set hi = 148
let span = $hi - $lo
while span > 1
  let middle = floor(($lo + $hi) / 2)
  set mid = "$&middle"
  alterparam code = $mid
  reset
  op
  if v(VOUT) >= 0.6
    set hi = $mid
  else
    set lo = $mid
  end
  let span = $hi - $lo
end
let frozen_code = $hi + 1
set frozen = "$&frozen_code"
alterparam code = $frozen
alterparam live = 1
reset
op
let vout_op = v(VOUT)
echo "code = $frozen"
echo "vout_v = $&vout_op"

ac dec 40 100 100meg
let gain = db(v(tap_mid) / v(fb))
let phase = 180 + 180 / pi * cph(-v(tap_mid) / v(fb))
meas ac ugf_hz when gain = 0 fall = 1
meas ac pm_deg find phase at = ugf_hz
meas ac gain_db find gain at = 100
.endc
.end

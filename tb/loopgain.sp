loopgain: code search, then the sinking loop's gain with the loop broken at the ota input

.param iload=2e-4
.option method=gear reltol=1e-4
.include tb/frozen_core.inc

* loop break, closed at dc and open at ac
lbreak tap_mid fb 1g
cbreak fb inject 1
vinject inject 0 dc 0 ac 1

.control
.include tb/code_search.inc
let vout_op = v(VOUT)
echo "code = $frozen"
echo "vout_v = $&vout_op"
let starved_v = v(starved)
let over_v = v(over)
echo "starved_v = $&starved_v"
echo "over_v = $&over_v"

ac dec 40 100 100meg
let gain = db(v(tap_mid) / v(fb))
let phase = 180 + 180 / pi * cph(-v(tap_mid) / v(fb))
meas ac ugf_hz when gain = 0 fall = 1
meas ac pm_deg find phase at = ugf_hz
meas ac gain_db find gain at = 100
wrdata loopgain.dat gain phase
.endc
.end

sink_window: starved and overloaded edges of the sink's window, in lsb, from a load sweep at the frozen code

.param iload=1e-3
.option method=gear reltol=1e-4
.include tb/frozen_core.inc
rfb tap_mid fb 1

* sink meter: a bench copy of the sink whose gate, source and drain follow the sink's own nets,
* because the sink's fingers are renumbered in its extraction
emeter_g meter_g 0 xcore.xsink.gate 0 1
emeter_s meter_s 0 xcore.xsink.src 0 1
emeter_d meter_d 0 VOUT 0 1
xmeter meter_d meter_g meter_s 0 sg13_lv_nmos w=80u l=2u ng=8

* lsb at the array's bias, as a sixteenth of a coarse-sized unit, so that one finger's mismatch does not
* move the edges in mismatch runs
vlsb_d lsb_d 0 0.6
xlsb lsb_d 0 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16

.control
.include tb/code_search.inc
let lsb = i(vlsb_d) / 16
set lsb = "$&lsb"
let half = v(VDD) / 2
set half = "$&half"
let frozen_load = @iload[dc]
let frozen_sink = abs(i(emeter_d))
set frozen_sink = "$&frozen_sink"
set frozen_load = "$&frozen_load"

* the sink takes up whatever the load leaves, so a load sweep moves it across both edges
let first = frozen_load - 3 * lsb
let last = frozen_load + 2 * lsb
let increment = lsb / 200
set first = "$&first"
set last = "$&last"
set increment = "$&increment"
dc iload $first $last $increment
meas dc load_starved when v(starved) = $half rise = 1
meas dc load_over when v(over) = $half fall = 1

* the loop holds vout, so the array's current stays put and the sink takes the load's change one for one
let starved_edge_lsb = ($frozen_sink - (load_starved - $frozen_load)) / $lsb
let over_edge_lsb = ($frozen_sink - (load_over - $frozen_load)) / $lsb
let frozen_sink_lsb = $frozen_sink / $lsb
echo "starved_edge_lsb = $&starved_edge_lsb"
echo "over_edge_lsb = $&over_edge_lsb"
echo "frozen_sink_lsb = $&frozen_sink_lsb"
let lsb_ua = $lsb * 1e6
echo "lsb_ua = $&lsb_ua"
.endc
.end

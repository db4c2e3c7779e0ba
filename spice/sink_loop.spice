* sink_loop: pmos-input current-mirror ota driving an nmos sink, miller-compensated at the sink gate
.subckt sink_loop VDD VSS VOUT fb vref vbp sink_en park park_n st ov

* ota tail from a replica of the lsb unit, so gm_ota and the mirror's vgs follow the sink across corners
* minimum-width unit, about 0.15 lsb, divided by 8 into the tail
* two diodes hold its drain near 0.6 v, so it sees the array's vsd
xpl lsb VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xnl0 lsb lsb lmid VSS sg13_lv_nmos w=8u l=2u
xnl1 lmid lmid VSS VSS sg13_lv_nmos w=8u l=2u
xnm pt lmid VSS VSS sg13_lv_nmos w=1u l=2u
xpm pt pt VDD VDD sg13_lv_pmos w=4u l=1u
xpt tail pt VDD VDD sg13_lv_pmos w=4u l=1u
* fixed 0.5 uA beside it, because the replica alone swings the crossover more than the second pole moves
xpb tail vbp VDD VDD sg13_lv_pmos w=2u l=2u

* input pair, fb = vout/2 against vref
* w/l 29 at 0.5 uA each sits near 17 nA/sq, so vsg stays near 0.4 v and the tail keeps 0.1 v at ss_cold
* l 1.66u rather than 0.83u doubles the output resistance, which sets the error at 2 mA
xp1 d1 fb tail tail sg13_lv_pmos w=48u l=1.66u ng=4
xp2 gate vref tail tail sg13_lv_pmos w=48u l=1.66u ng=4

* mirror load, 20 um2 each for matching
* w/l 0.45 runs at the current density of the sink at 1.5 lsb at tt, so the diode sits near the sink gate
* and the systematic offset stays small
* two fingers each, drawn apart as a common centroid
xn1 d1 d1 VSS VSS sg13_lv_nmos w=2.4u l=8u ng=2
xn2 gate d1 VSS VSS sg13_lv_nmos w=2.4u l=8u ng=2

* miller capacitor, gate to vout; 3.3 pF sets the crossover near 300 kHz at ss_cold
xcc VOUT gate cap_cmim w=47u l=47u

* sink, 300 uA at vgs 0.45 v at ss_cold, inside the ota swing
* l 2u like the mirror load, so its vgs follows the ota's diode across corners and the systematic offset stays small
xsink VOUT gate src VSS sg13_lv_nmos w=80u l=2u ng=8
* source switch; an nmos at the drain would see only 0.2 v of vgs at 0.8 v
xsw src sink_en VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4

* park replica, a copy of the sink as a diode fed by a scaled lsb unit
* the diode is full size so that the ota, which still drives the gate while parked, moves the park current little
* the diode's gate stays on the sink gate and only its drain is switched, so the switch drop sits in vds
* the unit's drain sits near 0.3 v rather than the array's 0.6 v, hence less than 1.5 lsb of width
xpr rep park_n VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xnd rep gate srd VSS sg13_lv_nmos w=80u l=2u ng=8
xswd srd VDD VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtgn rep park gate VSS sg13_lv_nmos w=4u l=0.13u
xtgp rep park_n gate VDD sg13_lv_pmos w=8u l=0.13u

* window copies, one sink finger each, sharing the sink's gate and switch, so each carries an eighth of the sink
* st rises when the sink carries under 0.5 lsb, ov falls when it carries over 2.5 lsb
xcst st gate src VSS sg13_lv_nmos w=10u l=2u
xcov ov gate src VSS sg13_lv_nmos w=10u l=2u

* window references, strings of narrow lsb units; at the inverter threshold a 0.3u unit carries 0.3 lsb
* five in series give 0.067 lsb against the copy's eighth, an edge of 0.4 to 0.6 lsb over the corners
* 0.3u rather than minimum width, for 0.09 lsb of edge mismatch at three sigma (40 samples at tt)
xrst1 rst1 VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xrst2 rst2 VSS rst1 VDD sg13_lv_pmos w=0.3u l=0.13u
xrst3 rst3 VSS rst2 VDD sg13_lv_pmos w=0.3u l=0.13u
xrst4 rst4 VSS rst3 VDD sg13_lv_pmos w=0.3u l=0.13u
xrst5 st VSS rst4 VDD sg13_lv_pmos w=0.3u l=0.13u
* four strings of four 0.27u units give 0.31 lsb, an edge of 2.2 to 3.3 lsb over the corners at 0.8 and 1.0 v
* sixteen units rather than one, for 0.25 lsb of edge mismatch at three sigma (40 samples at tt)
xrov11 rov11 VSS VDD VDD sg13_lv_pmos w=0.27u l=0.13u
xrov12 rov12 VSS rov11 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov13 rov13 VSS rov12 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov14 ov VSS rov13 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov21 rov21 VSS VDD VDD sg13_lv_pmos w=0.27u l=0.13u
xrov22 rov22 VSS rov21 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov23 rov23 VSS rov22 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov24 ov VSS rov23 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov31 rov31 VSS VDD VDD sg13_lv_pmos w=0.27u l=0.13u
xrov32 rov32 VSS rov31 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov33 rov33 VSS rov32 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov34 ov VSS rov33 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov41 rov41 VSS VDD VDD sg13_lv_pmos w=0.27u l=0.13u
xrov42 rov42 VSS rov41 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov43 rov43 VSS rov42 VDD sg13_lv_pmos w=0.27u l=0.13u
xrov44 ov VSS rov43 VDD sg13_lv_pmos w=0.27u l=0.13u
.ends sink_loop

* comparator: pmos-input preamp, strongarm latch and nand rs latch
.subckt comparator VDD VSS inp inn clk vbp outp outn

* preamp tail
* four fingers of the 4u/2u bias diode, about 4 uA; 2 uA left a 12 ns preamp lag in the controller's loop
xtail tail vbp VDD VDD sg13_lv_pmos w=16u l=2u ng=4

* preamp input pair, amp_p rises with inp
* w/l 133 keeps 15 nA/sq, so vsg is 0.38 V and the tail keeps 0.12 V at ss_cold
* 48 um2 each, so the pair's offset stays near 0.5 mV
xin_p amp_n inp tail tail sg13_lv_pmos w=80u l=0.6u ng=8
xin_n amp_p inn tail tail sg13_lv_pmos w=80u l=0.6u ng=8

* preamp load
* w/l 0.167 puts the output common mode at 0.51 V at ss_cold, 140 mV over the strongarm's vth
* l 3u rather than 6u halves the load's gate capacitance, for a 6 ns time constant
xload_p amp_p amp_p VSS VSS sg13_lv_nmos w=0.5u l=3u
xload_n amp_n amp_n VSS VSS sg13_lv_nmos w=0.5u l=3u
* cross-coupled pair at a fifth of the diode's w/l, for a gain near 5
* minimum width, so the ratio is taken in l
xcross_p amp_p amp_n VSS VSS sg13_lv_nmos w=0.15u l=4.5u
xcross_n amp_n amp_p VSS VSS sg13_lv_nmos w=0.15u l=4.5u

* strongarm, evaluates while clk is high
* foot sized so that it adds little to the input pair's source resistance
xfoot foot clk VSS VSS sg13_lv_nmos w=2u l=0.13u
* 2 um2 each, because at 1 um2 the strongarm gave 1.2 of the 1.5 mV offset sigma
xsa_p int_p amp_p foot VSS sg13_lv_nmos w=4u l=0.5u
xsa_n int_n amp_n foot VSS sg13_lv_nmos w=4u l=0.5u
* regeneration, l 0.2u for matching while still resolving 5 mV in 2.6 ns at ss_cold
xlatn_p lat_p lat_n int_p VSS sg13_lv_nmos w=1.5u l=0.2u
xlatn_n lat_n lat_p int_n VSS sg13_lv_nmos w=1.5u l=0.2u
xlatp_p lat_p lat_n VDD VDD sg13_lv_pmos w=1.5u l=0.2u
xlatp_n lat_n lat_p VDD VDD sg13_lv_pmos w=1.5u l=0.2u

* precharge while clk is low, small to keep clock load and kickback down
* the inner nodes are precharged too, so that no decision is remembered into the next one
xpre_p lat_p clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre_n lat_n clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre_ip int_p clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xpre_in int_n clk VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* buffers
* the latch nodes drive equal inverters, because a nand input's load depends on the rs latch's state
* and gave 0.5 mV of hysteresis when driven directly
xbuf_p0 buf_p lat_p VDD VSS sg13g2_inv_1
xbuf_n0 buf_n lat_n VDD VSS sg13g2_inv_1
xbuf_p1 set_n buf_p VDD VSS sg13g2_inv_1
xbuf_n1 reset_n buf_n VDD VSS sg13g2_inv_1

* rs latch, holds while both strongarm outputs are precharged high
xrs_p outp set_n outn VDD VSS sg13g2_nand2_1
xrs_n outn reset_n outp VDD VSS sg13g2_nand2_1

.ends comparator

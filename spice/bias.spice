* bias: mirrors the 1 uA input into the pmos gate bias shared by the preamps and the ota
.subckt bias VDD VSS IBIAS vbp

* input diode
* l 2u for matching, w 2u keeps vgs near 0.45 v at ss_cold with 1 uA
xn0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=2u
* 1:1 into the pmos diode
xn1 vbp IBIAS VSS VSS sg13_lv_nmos w=2u l=2u

* pmos diode, the unit that every tail copies
* w 4u l 2u, 1 uA; tails use the same l so the ratio holds across corners
xp0 vbp vbp VDD VDD sg13_lv_pmos w=4u l=2u

.ends bias

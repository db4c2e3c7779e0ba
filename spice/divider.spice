* divider: rppd string from VOUT with the three comparator taps
.subckt divider VOUT VSS tap_lo tap_mid tap_hi

* 24 units of 10 kOhm (w 2u l 77u, 38.5 sq at 260 Ohm/sq), 240 kOhm and 2.5 uA at 0.6 V
* tap_lo = 13/24 (trips at 0.554 V), tap_mid = 12/24, tap_hi = 11/24 (trips at 0.655 V)
xr1 VOUT n1 VSS rppd w=2u l=77u
xr2 n1 n2 VSS rppd w=2u l=77u
xr3 n2 n3 VSS rppd w=2u l=77u
xr4 n3 n4 VSS rppd w=2u l=77u
xr5 n4 n5 VSS rppd w=2u l=77u
xr6 n5 n6 VSS rppd w=2u l=77u
xr7 n6 n7 VSS rppd w=2u l=77u
xr8 n7 n8 VSS rppd w=2u l=77u
xr9 n8 n9 VSS rppd w=2u l=77u
xr10 n9 n10 VSS rppd w=2u l=77u
xr11 n10 tap_lo VSS rppd w=2u l=77u
xr12 tap_lo tap_mid VSS rppd w=2u l=77u
xr13 tap_mid tap_hi VSS rppd w=2u l=77u
xr14 tap_hi n14 VSS rppd w=2u l=77u
xr15 n14 n15 VSS rppd w=2u l=77u
xr16 n15 n16 VSS rppd w=2u l=77u
xr17 n16 n17 VSS rppd w=2u l=77u
xr18 n17 n18 VSS rppd w=2u l=77u
xr19 n18 n19 VSS rppd w=2u l=77u
xr20 n19 n20 VSS rppd w=2u l=77u
xr21 n20 n21 VSS rppd w=2u l=77u
xr22 n21 n22 VSS rppd w=2u l=77u
xr23 n22 n23 VSS rppd w=2u l=77u
xr24 n23 VSS VSS rppd w=2u l=77u

* compensation
* each segment's capacitor goes as the inverse of its resistance (c, 11c, 11c, c with c = 0.4 pF),
* so the string divides by capacitance as it does by resistance and no tap waits on its units
* The taps' own loads are fed from VOUT: 0.2 pF of preamp gate on each tap, 0.18 pF of ota gate on
* tap_mid, and half of each segment's rppd body capacitance (0.1 pF on tap_lo and tap_hi).
* Each feed is about 10 % over its load, so that at ff_hot, where cap_cmim is 10 % low, the taps still
* lead a ramp of VOUT rather than lag it.
* bottom plates on VOUT, VSS and tap_mid, so the plates' 1 % to the substrate stays off the outer taps
* c and 13/11 of the tap_lo load
xc_upper tap_lo VOUT cap_cmim w=90u l=6.1u
* 11c each, 90 um wide like the feeds so that the column stays near the row's height
xc_lo_mid tap_lo tap_mid cap_cmim w=90u l=32.51u
xc_mid_hi tap_hi tap_mid cap_cmim w=90u l=32.51u
* c less the tap_hi load
xc_lower tap_hi VSS cap_cmim w=5.4u l=5.4u
* tap_mid's load, with the two bottom plates on it
xc_mid_feed tap_mid VOUT cap_cmim w=90u l=3.95u

.ends divider

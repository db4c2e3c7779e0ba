* power_array: coarse-fine PMOS switch array
.subckt power_array VDD VOUT gc0 gc1 gc2 gc3 gc4 gc5 gc6 gc7 gf0 gf1 gf2 gf3 gf4 gf5 gf6 gf7 gf8 gf9 gf10 gf11 gf12 gf13 gf14 gf15 gf16 gf17 gf18 gf19

* coarse units, 16 lsb each
* w 16u as 16 fingers of 1u, the fine unit's own finger, so the unit is exactly sixteen lsb
xc0 VOUT gc0 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc1 VOUT gc1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc2 VOUT gc2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc3 VOUT gc3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc4 VOUT gc4 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc5 VOUT gc5 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc6 VOUT gc6 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16
xc7 VOUT gc7 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=16

* fine units, one lsb each
* w 1u l 0.13u gives 22 to 123 uA across corners at vout 0.6
xf0 VOUT gf0 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf1 VOUT gf1 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf2 VOUT gf2 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf3 VOUT gf3 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf4 VOUT gf4 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf5 VOUT gf5 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf6 VOUT gf6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf7 VOUT gf7 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf8 VOUT gf8 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf9 VOUT gf9 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf10 VOUT gf10 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf11 VOUT gf11 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf12 VOUT gf12 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf13 VOUT gf13 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf14 VOUT gf14 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf15 VOUT gf15 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf16 VOUT gf16 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf17 VOUT gf17 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf18 VOUT gf18 VDD VDD sg13_lv_pmos w=1u l=0.13u
xf19 VOUT gf19 VDD VDD sg13_lv_pmos w=1u l=0.13u

.ends power_array

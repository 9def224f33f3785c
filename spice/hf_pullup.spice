* hf_pullup binary-weighted read current

.subckt hf_pullup VDD S PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5
* Each unit finger is 0.33 um by 9 um for about 1.3 uA at the trip point (typ). The long
* channel stays saturated there, so a grounded S draws only 1 to 2% more. Bit k is one
* device of 2^k such fingers, so its mismatch scales with the total gate area. The width
* centres the calibrated code in 20 to 63 over the corners and their crossings (20 at ff
* with wcs passives, 58 at ss with bcs passives).

* bit 0, 1 unit
xu0 S PU_B0 VDD VDD sg13_lv_pmos w=0.33u l=9u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u

* bit 1, 2 units
xu1 S PU_B1 VDD VDD sg13_lv_pmos w=0.66u l=9u ng=2 as=0.1683p ad=0.1683p ps=2.01u pd=2.01u

* bit 2, 4 units
xu2 S PU_B2 VDD VDD sg13_lv_pmos w=1.32u l=9u ng=4 as=0.2805p ad=0.2805p ps=3.35u pd=3.35u

* bit 3, 8 units
xu3 S PU_B3 VDD VDD sg13_lv_pmos w=2.64u l=9u ng=8 as=0.5049p ad=0.5049p ps=6.03u pd=6.03u

* bit 4, 16 units
xu4 S PU_B4 VDD VDD sg13_lv_pmos w=5.28u l=9u ng=16 as=0.9537p ad=0.9537p ps=11.39u pd=11.39u

* bit 5, 32 units
xu5 S PU_B5 VDD VDD sg13_lv_pmos w=10.56u l=9u ng=32 as=1.851p ad=1.851p ps=22.11u pd=22.11u
.ends hf_pullup

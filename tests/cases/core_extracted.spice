* extracted core stand-in for the core-view test
.subckt hf_core BL_REP BL0 VDD VSS
X0 BL0 PU_B5 VDD VDD sg13_lv_pmos w=0.33u l=9u pre_layout=0
X1 BL_REP PU_B5 VDD VDD sg13_lv_pmos w=0.33u l=9u pre_layout=0
C0 BL0 VSS 1f
.ends

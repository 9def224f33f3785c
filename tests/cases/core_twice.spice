* two definitions of the core, as when the schematic follows the extracted netlist
.subckt hf_core BL_REP BL0 VDD VSS
X0 BL0 PU_B5 VDD VDD sg13_lv_pmos w=0.33u l=9u pre_layout=0
.ends
.subckt hf_core BL_REP BL0 VDD VSS
xrsw0 BL0 s0 rden VSS hf_rsw
.ends

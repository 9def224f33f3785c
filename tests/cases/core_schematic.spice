* schematic core stand-in for the core-view test
.subckt hf_core BL_REP BL0 VDD VSS
xrsw_rep BL_REP s_rep rden VSS hf_rsw
xrsw0 BL0 s0 rden VSS hf_rsw
.ends

* hayfuse top level

.subckt hf_top VDD VPP VSS CLK RDEN_C REP_C WWL_C PREOFF_C EXTEND_C READY_C ROW_C0
+ ROW_C1 ROW_C2 ROW_C3 ROW_C4 ROW_C5 ROW_C6 ROW_C7 ROW_C8 ROW_C9 ROW_C10 ROW_C11 ROW_C12
+ ROW_C13 ROW_C14 ROW_C15 PSEL_C0 PSEL_C1 PSEL_C2 PSEL_C3 PSEL_C4 PSEL_C5 PSEL_C6
+ PSEL_C7 CB_C0 CB_C1 CB_C2 CB_C3 CB_C4 CB_C5 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q_REP

* read phases and row gating
xphase CLK T1 T2 RDEN_C REP_C WWL_C PREOFF_C EXTEND_C READY_C ROW_C0 ROW_C1 ROW_C2
+ ROW_C3 ROW_C4 ROW_C5 ROW_C6 ROW_C7 ROW_C8 ROW_C9 ROW_C10 ROW_C11 ROW_C12 ROW_C13
+ ROW_C14 ROW_C15 PSEL_C0 PSEL_C1 PSEL_C2 PSEL_C3 PSEL_C4 PSEL_C5 PSEL_C6 PSEL_C7 CB_C0
+ CB_C1 CB_C2 CB_C3 CB_C4 CB_C5 DLY_IN PRE SRST SAEN_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4
+ PU_B5 WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9
+ WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15 RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3
+ RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13
+ RWL_IN14 RWL_IN15 RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2 PSEL_IN3 PSEL_IN4
+ PSEL_IN5 PSEL_IN6 PSEL_IN7 VDD VSS hf_phase
xdly DLY_IN T1 T2 VDD VSS hf_dly

* level shifters
xrow WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9
+ WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15 RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3
+ RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13
+ RWL_IN14 RWL_IN15 RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2 PSEL_IN3 PSEL_IN4
+ PSEL_IN5 PSEL_IN6 PSEL_IN7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 RWL_REP RDEN PSEL_B0 PSEL_B1 PSEL_B2 PSEL_B3 PSEL_B4
+ PSEL_B5 PSEL_B6 PSEL_B7 VDD VPP VSS hf_rowdrv

* fuse array
xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL_REP WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8
+ WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL_REP VSS hf_array

* replica and column 0: read paths in the drawn core, precharge and program switches beside it
xcore BL_REP BL0 S_REP S0 RDEN SRST SAEN_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 DREP D0
+ VDD VSS hf_core
xpre_rep BL_REP PRE VSS hf_pre
xpsw_rep VPPR VPPR BL_REP hf_psw
xpre0 BL0 PRE VSS hf_pre
xpsw0 VPPR PSEL_B0 BL0 hf_psw

* columns 1 to 7
xcol1 BL1 PRE SRST SAEN_B RDEN PSEL_B1 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D1 VDD VPPR
+ VSS hf_colio
xcol2 BL2 PRE SRST SAEN_B RDEN PSEL_B2 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D2 VDD VPPR
+ VSS hf_colio
xcol3 BL3 PRE SRST SAEN_B RDEN PSEL_B3 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D3 VDD VPPR
+ VSS hf_colio
xcol4 BL4 PRE SRST SAEN_B RDEN PSEL_B4 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D4 VDD VPPR
+ VSS hf_colio
xcol5 BL5 PRE SRST SAEN_B RDEN PSEL_B5 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D5 VDD VPPR
+ VSS hf_colio
xcol6 BL6 PRE SRST SAEN_B RDEN PSEL_B6 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D6 VDD VPPR
+ VSS hf_colio
xcol7 BL7 PRE SRST SAEN_B RDEN PSEL_B7 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D7 VDD VPPR
+ VSS hf_colio

* output buffers to the controller
xbrep Q_REP DREP VDD VSS sg13g2_buf_1
xbq0 Q0 D0 VDD VSS sg13g2_buf_1
xbq1 Q1 D1 VDD VSS sg13g2_buf_1
xbq2 Q2 D2 VDD VSS sg13g2_buf_1
xbq3 Q3 D3 VDD VSS sg13g2_buf_1
xbq4 Q4 D4 VDD VSS sg13g2_buf_1
xbq5 Q5 D5 VDD VSS sg13g2_buf_1
xbq6 Q6 D6 VDD VSS sg13g2_buf_1
xbq7 Q7 D7 VDD VSS sg13g2_buf_1

* VPP feed to the program switches and shifters
rvpp VPP VPPR 5

.ends hf_top

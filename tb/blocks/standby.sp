* hayfuse standby current by supply and block

.include sg13g2_stdcell.spice
.include $ROOT/spice/hf_top.spice
.include $ROOT/spice/hf_phase.spice
.include $ROOT/spice/hf_rowdrv.spice
.include $ROOT/spice/hf_core.spice
.include $ROOT/spice/hf_colio.spice
.include $ROOT/spice/hf_array.spice
.options method=gear reltol=1e-4

* Copy of the body of hf_top with every block on its own supply pins, so that the
* deck can put an ammeter in each. Keep it in step with spice/hf_top.spice. The deck
* also runs hf_top itself and prints both totals, which must agree.
.subckt standby_top VDD_PHASE VDD_DLY VDD_ROW VPP_ROW VDD_CORE VPP_CORE VDD_COL VPP_COL
+ VDD_OUT VSS_ARR VSS CLK RDEN_C REP_C WWL_C PREOFF_C ROW_C0 ROW_C1 ROW_C2 ROW_C3
+ ROW_C4 ROW_C5 ROW_C6 ROW_C7 ROW_C8 ROW_C9 ROW_C10 ROW_C11 ROW_C12 ROW_C13 ROW_C14
+ ROW_C15 PSEL_C0 PSEL_C1 PSEL_C2 PSEL_C3 PSEL_C4 PSEL_C5 PSEL_C6 PSEL_C7 CB_C0 CB_C1
+ CB_C2 CB_C3 CB_C4 CB_C5 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q_REP

xphase CLK T1 T2 RDEN_C REP_C WWL_C PREOFF_C ROW_C0 ROW_C1 ROW_C2 ROW_C3 ROW_C4 ROW_C5
+ ROW_C6 ROW_C7 ROW_C8 ROW_C9 ROW_C10 ROW_C11 ROW_C12 ROW_C13 ROW_C14 ROW_C15 PSEL_C0
+ PSEL_C1 PSEL_C2 PSEL_C3 PSEL_C4 PSEL_C5 PSEL_C6 PSEL_C7 CB_C0 CB_C1 CB_C2 CB_C3 CB_C4
+ CB_C5 DLY_IN PRE SRST SAEN_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 WWL_IN0 WWL_IN1
+ WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9 WWL_IN10 WWL_IN11
+ WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15 RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5
+ RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13 RWL_IN14 RWL_IN15
+ RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2 PSEL_IN3 PSEL_IN4 PSEL_IN5 PSEL_IN6
+ PSEL_IN7 VDD_PHASE VSS hf_phase
xdly DLY_IN T1 T2 VDD_DLY VSS hf_dly

xrow WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7 WWL_IN8 WWL_IN9
+ WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15 RWL_IN0 RWL_IN1 RWL_IN2 RWL_IN3
+ RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11 RWL_IN12 RWL_IN13
+ RWL_IN14 RWL_IN15 RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2 PSEL_IN3 PSEL_IN4
+ PSEL_IN5 PSEL_IN6 PSEL_IN7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10
+ WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 RWL_REP RDEN PSEL_B0 PSEL_B1 PSEL_B2 PSEL_B3 PSEL_B4
+ PSEL_B5 PSEL_B6 PSEL_B7 VDD_ROW VPP_ROW VSS hf_rowdrv

xarr BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL_REP WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8
+ WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8
+ RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL_REP VSS_ARR hf_array

xcore BL_REP BL0 S_REP S0 RDEN SRST SAEN_B PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 DREP D0
+ VDD_CORE VSS hf_core
xpre_rep BL_REP PRE VSS hf_pre
xpsw_rep VPP_CORE VPP_CORE BL_REP hf_psw
xpre0 BL0 PRE VSS hf_pre
xpsw0 VPP_CORE PSEL_B0 BL0 hf_psw
cs_rep S_REP VSS 30f
cs0 S0 VSS 30f

xcol1 BL1 PRE SRST SAEN_B RDEN PSEL_B1 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D1 VDD_COL
+ VPP_COL VSS hf_colio
xcol2 BL2 PRE SRST SAEN_B RDEN PSEL_B2 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D2 VDD_COL
+ VPP_COL VSS hf_colio
xcol3 BL3 PRE SRST SAEN_B RDEN PSEL_B3 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D3 VDD_COL
+ VPP_COL VSS hf_colio
xcol4 BL4 PRE SRST SAEN_B RDEN PSEL_B4 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D4 VDD_COL
+ VPP_COL VSS hf_colio
xcol5 BL5 PRE SRST SAEN_B RDEN PSEL_B5 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D5 VDD_COL
+ VPP_COL VSS hf_colio
xcol6 BL6 PRE SRST SAEN_B RDEN PSEL_B6 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D6 VDD_COL
+ VPP_COL VSS hf_colio
xcol7 BL7 PRE SRST SAEN_B RDEN PSEL_B7 PU_B0 PU_B1 PU_B2 PU_B3 PU_B4 PU_B5 D7 VDD_COL
+ VPP_COL VSS hf_colio

xbrep Q_REP DREP VDD_OUT VSS sg13g2_buf_1
xbq0 Q0 D0 VDD_OUT VSS sg13g2_buf_1
xbq1 Q1 D1 VDD_OUT VSS sg13g2_buf_1
xbq2 Q2 D2 VDD_OUT VSS sg13g2_buf_1
xbq3 Q3 D3 VDD_OUT VSS sg13g2_buf_1
xbq4 Q4 D4 VDD_OUT VSS sg13g2_buf_1
xbq5 Q5 D5 VDD_OUT VSS sg13g2_buf_1
xbq6 Q6 D6 VDD_OUT VSS sg13g2_buf_1
xbq7 Q7 D7 VDD_OUT VSS sg13g2_buf_1
.ends standby_top

* supplies, 100 ns ramps
vvdd vdd_src 0 pwl(0 0 100n {vdd})
rvdd vdd_src vdd 0.5
vvpp vpp_src 0 pwl(0 0 100n {vpp})
rvpp vpp_src vpp 0.5

* Run four clock cycles before the clock stops low, so that the code and RDEN latches in
* hf_phase take their idle state instead of whatever the supply ramp left in them.
vclk clk_src 0 pulse(0 {vdd} 250n 0.5n 0.5n 49.5n 100n 4)
rclk_top clk_src clk_top 100
cclk_top clk_top 0 5f
rclk_split clk_src clk_split 100
cclk_split clk_split 0 5f

* every controller input low through its bench resistor
ridle_top idle_top 0 1k
ridle_split idle_split 0 1k

* hf_top as it stands, for the totals
vdd_top vdd vdd_top 0
vpp_top vpp vpp_top 0
xtop vdd_top vpp_top 0 clk_top idle_top idle_top idle_top idle_top idle_top idle_top
+ idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top
+ idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top
+ idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top idle_top
+ idle_top q0_top q1_top q2_top q3_top q4_top q5_top q6_top q7_top qrep_top hf_top

* the split copy, one ammeter a block and supply
vdd_phase vdd vdd_phase 0
vdd_dly vdd vdd_dly 0
vdd_row vdd vdd_row 0
vpp_row vpp vpp_row 0
vdd_core vdd vdd_core 0
vdd_col vdd vdd_col 0
vdd_out vdd vdd_out 0
rvppr vpp vppr 5
vpp_core vppr vpp_core 0
vpp_col vppr vpp_col 0
vss_arr vss_arr 0 0
xsplit vdd_phase vdd_dly vdd_row vpp_row vdd_core vpp_core vdd_col vpp_col vdd_out
+ vss_arr 0 clk_split idle_split idle_split idle_split idle_split idle_split idle_split
+ idle_split idle_split idle_split idle_split idle_split idle_split idle_split
+ idle_split idle_split idle_split idle_split idle_split idle_split idle_split
+ idle_split idle_split idle_split idle_split idle_split idle_split idle_split
+ idle_split idle_split idle_split idle_split idle_split idle_split idle_split q0_split
+ q1_split q2_split q3_split q4_split q5_split q6_split q7_split qrep_split standby_top

.save i(vdd_top) i(vpp_top) i(vdd_phase) i(vdd_dly) i(vdd_row) i(vpp_row) i(vdd_core)
+ i(vdd_col) i(vdd_out) i(vpp_core) i(vpp_col) i(vss_arr)

.control
set num_threads=1
echo "standby: supplies up, four clock cycles, then 3.3 us with the clock low"
tran 1n 4u

* average the last microsecond
echo "standby: averaging 3 to 4 us"
meas tran top_vdd avg i(vdd_top) from=3u to=4u
meas tran top_vpp avg i(vpp_top) from=3u to=4u
meas tran phase_vdd avg i(vdd_phase) from=3u to=4u
meas tran dly_vdd avg i(vdd_dly) from=3u to=4u
meas tran rowdrv_vdd avg i(vdd_row) from=3u to=4u
meas tran rowdrv_vpp avg i(vpp_row) from=3u to=4u
meas tran core_vdd avg i(vdd_core) from=3u to=4u
meas tran columns_vdd avg i(vdd_col) from=3u to=4u
meas tran outbuf_vdd avg i(vdd_out) from=3u to=4u
meas tran psw_core_vpp avg i(vpp_core) from=3u to=4u
meas tran psw_columns_vpp avg i(vpp_col) from=3u to=4u
meas tran array_vss avg i(vss_arr) from=3u to=4u

* print in nA, each supply positive into the chip
let top_vdd_na = 1e9 * top_vdd
let top_vpp_na = 1e9 * top_vpp
let top_total_na = top_vdd_na + top_vpp_na
let phase_vdd_na = 1e9 * phase_vdd
let dly_vdd_na = 1e9 * dly_vdd
let rowdrv_vdd_na = 1e9 * rowdrv_vdd
let rowdrv_vpp_na = 1e9 * rowdrv_vpp
let core_vdd_na = 1e9 * core_vdd
let columns_vdd_na = 1e9 * columns_vdd
let outbuf_vdd_na = 1e9 * outbuf_vdd
let psw_vpp_na = 1e9 * (psw_core_vpp + psw_columns_vpp)
let array_vss_na = 1e9 * array_vss
let split_vdd_na = phase_vdd_na + dly_vdd_na + rowdrv_vdd_na + core_vdd_na + columns_vdd_na + outbuf_vdd_na
let split_vpp_na = rowdrv_vpp_na + psw_vpp_na
echo "top_vdd_na = $&top_vdd_na"
echo "top_vpp_na = $&top_vpp_na"
echo "top_total_na = $&top_total_na"
echo "split_vdd_na = $&split_vdd_na"
echo "split_vpp_na = $&split_vpp_na"
echo "phase_vdd_na = $&phase_vdd_na"
echo "dly_vdd_na = $&dly_vdd_na"
echo "rowdrv_vdd_na = $&rowdrv_vdd_na"
echo "rowdrv_vpp_na = $&rowdrv_vpp_na"
echo "core_vdd_na = $&core_vdd_na"
echo "columns_vdd_na = $&columns_vdd_na"
echo "outbuf_vdd_na = $&outbuf_vdd_na"
echo "psw_vpp_na = $&psw_vpp_na"
echo "array_vss_na = $&array_vss_na"
.endc

.end

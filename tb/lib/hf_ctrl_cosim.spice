* hf_ctrl in d_cosim with its bridges

.subckt hf_ctrl_cosim CLK RST_N RD ADDR0 ADDR1 ADDR2 ADDR3 MARGIN PGM PCOL0 PCOL1 PCOL2
+ RECAL Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q_REP DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ READY CAL_FAIL BUSY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5
+ ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 REP RDEN WWL PREOFF EXTEND
+ PSEL0 PSEL1 PSEL2 PSEL3 PSEL4 PSEL5 PSEL6 PSEL7 CB0 CB1 CB2 CB3 CB4 CB5

* Inputs to digital
* Both thresholds sit at VDD/2, so a bridge never reports an unknown level.
ain [ CLK RST_N RD ADDR3 ADDR2 ADDR1 ADDR0 MARGIN PGM PCOL2 PCOL1 PCOL0 RECAL Q7 Q6 Q5
+ Q4 Q3 Q2 Q1 Q0 Q_REP ]
+ [ d_clk d_rst_n d_rd d_addr3 d_addr2 d_addr1 d_addr0 d_margin d_pgm d_pcol2 d_pcol1
+ d_pcol0 d_recal d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_q_rep ] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* Controller
* red_fail is held low at 16 rows, so its event node is left without a bridge.
* The vvp image lists its ports in declaration order, with every vector MSB first.
actrl [ d_clk d_rst_n d_rd d_addr3 d_addr2 d_addr1 d_addr0 d_margin d_pgm d_pcol2
+ d_pcol1 d_pcol0 d_recal d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_q_rep ]
+ [ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ready d_cal_fail
+ d_busy d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_row15 d_row14 d_row13 d_row12
+ d_row11 d_row10 d_row9 d_row8 d_row7 d_row6 d_row5 d_row4 d_row3 d_row2 d_row1 d_row0
+ d_rep d_rden d_wwl d_preoff d_extend d_psel7 d_psel6 d_psel5 d_psel4 d_psel3 d_psel2
+ d_psel1 d_psel0 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 d_red_fail ] ctrl_rtl
* delay: fastest clock-to-output of routed hf_ctrl, psel[2] at 0.364 ns (extend 0.353 ns after
* the falling edge), fast Liberty, OpenSTA (doc/design_notes.rst)
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hf_ctrl.vvp"] delay=0.36n

* Outputs to analog
aout [ d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_ready
+ d_cal_fail d_busy d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_row15 d_row14
+ d_row13 d_row12 d_row11 d_row10 d_row9 d_row8 d_row7 d_row6 d_row5 d_row4 d_row3
+ d_row2 d_row1 d_row0 d_rep d_rden d_wwl d_preoff d_extend d_psel7 d_psel6 d_psel5
+ d_psel4 d_psel3 d_psel2 d_psel1 d_psel0 d_cb5 d_cb4 d_cb3 d_cb2 d_cb1 d_cb0 ]
+ [ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 READY CAL_FAIL BUSY CODE5 CODE4
+ CODE3 CODE2 CODE1 CODE0 ROW15 ROW14 ROW13 ROW12 ROW11 ROW10 ROW9 ROW8 ROW7 ROW6 ROW5
+ ROW4 ROW3 ROW2 ROW1 ROW0 REP RDEN WWL PREOFF EXTEND PSEL7 PSEL6 PSEL5 PSEL4 PSEL3
+ PSEL2 PSEL1 PSEL0 CB5 CB4 CB3 CB2 CB1 CB0 ] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

.ends hf_ctrl_cosim

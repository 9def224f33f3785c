* hf_phase read-phase logic

.subckt hf_phase CLK T1 T2 RDEN_C REP_C WWL_C PREOFF_C EXTEND_C READY_C ROW_C0 ROW_C1
+ ROW_C2 ROW_C3 ROW_C4 ROW_C5 ROW_C6 ROW_C7 ROW_C8 ROW_C9 ROW_C10 ROW_C11 ROW_C12
+ ROW_C13 ROW_C14 ROW_C15 PSEL_C0 PSEL_C1 PSEL_C2 PSEL_C3 PSEL_C4 PSEL_C5 PSEL_C6
+ PSEL_C7 CB_C0 CB_C1 CB_C2 CB_C3 CB_C4 CB_C5 DLY_IN PRE SRST SAEN_B PU_B0 PU_B1 PU_B2
+ PU_B3 PU_B4 PU_B5 WWL_IN0 WWL_IN1 WWL_IN2 WWL_IN3 WWL_IN4 WWL_IN5 WWL_IN6 WWL_IN7
+ WWL_IN8 WWL_IN9 WWL_IN10 WWL_IN11 WWL_IN12 WWL_IN13 WWL_IN14 WWL_IN15 RWL_IN0 RWL_IN1
+ RWL_IN2 RWL_IN3 RWL_IN4 RWL_IN5 RWL_IN6 RWL_IN7 RWL_IN8 RWL_IN9 RWL_IN10 RWL_IN11
+ RWL_IN12 RWL_IN13 RWL_IN14 RWL_IN15 RWLREP_IN RDEN_IN PSEL_IN0 PSEL_IN1 PSEL_IN2
+ PSEL_IN3 PSEL_IN4 PSEL_IN5 PSEL_IN6 PSEL_IN7 VDD VSS

* Clock
xclk clkb CLK VDD VSS sg13g2_buf_2           $ three phase gates and a short wire

* Read-phase delay input, gated
* hf_dly draws about 45 uA while its input is high. Outside reads and calibration it is
* cut once T2 has come, so standby does not depend on where the clock stops. t2_seen is
* set by T2 and cleared while clk is low. DLY_IN still rises with every edge, so the
* read timing does not move.
xt2seen t2_seen VDD T2 clkb VDD VSS sg13g2_dlhrq_1 $ one gate input
xdlyidle dly_idle rden rdenq VDD VSS sg13g2_nor2_1 $ one gate input
xdlyen dly_en dly_idle READY_C t2_seen VDD VSS sg13g2_nand3_1 $ one gate input
xdlyin DLY_IN CLK dly_en VDD VSS sg13g2_and2_2 $ one buffer input in hf_dly

* Controller inputs with a wide fan-out
xrden rden RDEN_C VDD VSS sg13g2_buf_1       $ five gate inputs
xwwl wwl WWL_C VDD VSS sg13g2_buf_4          $ 16 gate inputs

* Program selects
xpsel0 PSEL_IN0 PSEL_C0 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel1 PSEL_IN1 PSEL_C1 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel2 PSEL_IN2 PSEL_C2 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel3 PSEL_IN3 PSEL_C3 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel4 PSEL_IN4 PSEL_C4 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel5 PSEL_IN5 PSEL_C5 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel6 PSEL_IN6 PSEL_C6 VDD VSS sg13g2_buf_1 $ one level-shifter input
xpsel7 PSEL_IN7 PSEL_C7 VDD VSS sg13g2_buf_1 $ one level-shifter input

* Evaluation window, from T2 to the next rising edge of a read cycle
* eval takes the raw rden, so PRE is on under reset before any T1 has run. rden changes
* only at an edge, where hold_n is already falling. Its fall at the end of a burst only
* closes the window earlier, still after the edge. A clock-to-output under about 0.1 ns
* can lift eval for less than that at the start of a burst, while no word line is on
* and no byte is taken.
xhold hold_n T2 clkb VDD VSS sg13g2_nand2b_1  $ low from the edge until T2
* A margin read evaluates over two cycles. The controller holds EXTEND_C high from the
* falling edge of its first cycle to that of the second, so eval does not fall at the
* edge between them.
xevalor eval_hold hold_n EXTEND_C VDD VSS sg13g2_or2_1 $ one gate input
xeval eval rden eval_hold VDD VSS sg13g2_and2_2 $ two gate inputs
xph phase eval VDD VSS sg13g2_inv_2          $ one buffer input

* Precharge, sense reset and latch enable
xpregate pre_n eval PREOFF_C VDD VSS sg13g2_nor2_1 $ one buffer input
* A weak buffer shapes PRE's edges to 2 ns or more (10 to 90% at fast), because PRE
* turns on while the old word line still holds MR on, and a fast edge sends its channel
* charge through the selected fuse.
xpre PRE pre_n VDD VSS sg13g2_buf_1          $ nine hf_pre gates, about 0.65 pF
* SRST grounds S only while RDEN is off. In a read, PRE holds S through the read switch,
* so a column that read '1' is discharged at PRE's slow edge. A fast reset of S in seven
* such columns pulls RDEN and the pull-up gates down through their gate capacitance and
* kicks a selected intact column by tens of uA.
* SRST falls with rden at the edge that starts a burst, while no word line is on and the
* code is off, and rises at T1 after the burst.
xsrst SRST rden rdenq VDD VSS sg13g2_nor2_2  $ nine reset gates and the wire
xsaen SAEN_B phase VDD VSS sg13g2_buf_4      $ nine latch enables and the wire

* Pull-up code and read switch, switched only while no read word line is on
* The code is taken at T1, after the old word line has fallen and before the new one
* rises. RDEN rises at the edge that starts a read, when no word line was on, and falls
* at T1 of the first cycle that is not a read.
xcbl0 cbq0 CB_C0 T1 VDD VSS sg13g2_dlhq_1    $ one inverter input
xcbl1 cbq1 CB_C1 T1 VDD VSS sg13g2_dlhq_1    $ one inverter input
xcbl2 cbq2 CB_C2 T1 VDD VSS sg13g2_dlhq_1    $ one inverter input
xcbl3 cbq3 CB_C3 T1 VDD VSS sg13g2_dlhq_1    $ one inverter input
xcbl4 cbq4 CB_C4 T1 VDD VSS sg13g2_dlhq_1    $ one inverter input
xcbl5 cbq5 CB_C5 T1 VDD VSS sg13g2_dlhq_1    $ two inverter inputs
xpu0 PU_B0 cbq0 VDD VSS sg13g2_inv_2         $ 9 unit gates, about 0.23 pF
xpu1 PU_B1 cbq1 VDD VSS sg13g2_inv_2         $ 18 unit gates, about 0.45 pF
xpu2 PU_B2 cbq2 VDD VSS sg13g2_inv_4         $ 36 unit gates, about 0.9 pF
xpu3 PU_B3 cbq3 VDD VSS sg13g2_inv_8         $ 72 unit gates, about 1.8 pF
xpu4 PU_B4 cbq4 VDD VSS sg13g2_inv_16        $ 144 unit gates, about 3.6 pF
xpu5 PU_B5 cbq5 VDD VSS sg13g2_inv_16        $ 288 unit gates, about 7.3 pF
xpu5b PU_B5 cbq5 VDD VSS sg13g2_inv_16       $ in parallel, to settle before MR turns on
xrdl rdenq rden T1 VDD VSS sg13g2_dlhq_1     $ four gate inputs
xrdenout RDEN_IN rden rdenq VDD VSS sg13g2_or2_2 $ one level-shifter input

* Read word-line window, from T1 until PRE has risen after the next rising edge
* The old word line falls only once PRE has started to turn on, so the selected intact
* fuse no longer carries the whole read current when MR's gate charge leaves through it.
xwlpre wl_stop_n clkb PRE VDD VSS sg13g2_nand2_1 $ one gate input
xwlgate wl_on T1 wl_stop_n VDD VSS sg13g2_or2_1 $ one gate input
* The window takes the read enable latched at T1, so it stays open past the edge that
* ends a burst and stays shut through a program, where PRE may be held off and wl_on high.
xwlen wl_en_n wl_on rdenq VDD VSS sg13g2_nand2_2 $ 17 gate inputs

* Held row and replica selects
* Each select is set while T1 is high from the row that the controller settled after the
* edge, and its own feedback holds it until the window closes. The word lines therefore
* move only with T1 and PRE, for any clock-to-output from 0 to well under T1. A kit
* latch with reset would do the same with 20 devices a row against these 10.
* Like the code and RDEN latches, the selects take their idle state at the first T1
* after power-up or reset, so the clock must run while rst_n is low.
xt1row t1_row T1 VDD VSS sg13g2_buf_2        $ 17 gate inputs, off hf_dly's output
xsel0 sel_n0 ROW_C0 t1_row RWL_IN0 VDD VSS sg13g2_a21oi_1
xrwl0 RWL_IN0 sel_n0 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel1 sel_n1 ROW_C1 t1_row RWL_IN1 VDD VSS sg13g2_a21oi_1
xrwl1 RWL_IN1 sel_n1 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel2 sel_n2 ROW_C2 t1_row RWL_IN2 VDD VSS sg13g2_a21oi_1
xrwl2 RWL_IN2 sel_n2 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel3 sel_n3 ROW_C3 t1_row RWL_IN3 VDD VSS sg13g2_a21oi_1
xrwl3 RWL_IN3 sel_n3 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel4 sel_n4 ROW_C4 t1_row RWL_IN4 VDD VSS sg13g2_a21oi_1
xrwl4 RWL_IN4 sel_n4 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel5 sel_n5 ROW_C5 t1_row RWL_IN5 VDD VSS sg13g2_a21oi_1
xrwl5 RWL_IN5 sel_n5 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel6 sel_n6 ROW_C6 t1_row RWL_IN6 VDD VSS sg13g2_a21oi_1
xrwl6 RWL_IN6 sel_n6 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel7 sel_n7 ROW_C7 t1_row RWL_IN7 VDD VSS sg13g2_a21oi_1
xrwl7 RWL_IN7 sel_n7 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel8 sel_n8 ROW_C8 t1_row RWL_IN8 VDD VSS sg13g2_a21oi_1
xrwl8 RWL_IN8 sel_n8 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel9 sel_n9 ROW_C9 t1_row RWL_IN9 VDD VSS sg13g2_a21oi_1
xrwl9 RWL_IN9 sel_n9 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel10 sel_n10 ROW_C10 t1_row RWL_IN10 VDD VSS sg13g2_a21oi_1
xrwl10 RWL_IN10 sel_n10 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel11 sel_n11 ROW_C11 t1_row RWL_IN11 VDD VSS sg13g2_a21oi_1
xrwl11 RWL_IN11 sel_n11 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel12 sel_n12 ROW_C12 t1_row RWL_IN12 VDD VSS sg13g2_a21oi_1
xrwl12 RWL_IN12 sel_n12 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel13 sel_n13 ROW_C13 t1_row RWL_IN13 VDD VSS sg13g2_a21oi_1
xrwl13 RWL_IN13 sel_n13 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel14 sel_n14 ROW_C14 t1_row RWL_IN14 VDD VSS sg13g2_a21oi_1
xrwl14 RWL_IN14 sel_n14 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xsel15 sel_n15 ROW_C15 t1_row RWL_IN15 VDD VSS sg13g2_a21oi_1
xrwl15 RWL_IN15 sel_n15 wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback
xselrep sel_nrep REP_C t1_row RWLREP_IN VDD VSS sg13g2_a21oi_1
xrwlrep RWLREP_IN sel_nrep wl_en_n VDD VSS sg13g2_nor2_1 $ one level-shifter input and the feedback

* Program word lines
* ROW_C and WWL_C rise together at the edge after a program starts and fall together at
* the edge after PRE is back on, a cycle away from PRE_OFF and PSEL and while rden is low,
* so these gates need no holding.
xwwl0 WWL_IN0 ROW_C0 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl1 WWL_IN1 ROW_C1 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl2 WWL_IN2 ROW_C2 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl3 WWL_IN3 ROW_C3 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl4 WWL_IN4 ROW_C4 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl5 WWL_IN5 ROW_C5 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl6 WWL_IN6 ROW_C6 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl7 WWL_IN7 ROW_C7 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl8 WWL_IN8 ROW_C8 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl9 WWL_IN9 ROW_C9 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl10 WWL_IN10 ROW_C10 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl11 WWL_IN11 ROW_C11 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl12 WWL_IN12 ROW_C12 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl13 WWL_IN13 ROW_C13 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl14 WWL_IN14 ROW_C14 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input
xwwl15 WWL_IN15 ROW_C15 wwl VDD VSS sg13g2_and2_1 $ one level-shifter input

.ends hf_phase

* hf_ctrl cosimulation with the read-phase logic

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/tb/lib/hf_ctrl_cosim.spice
.include $ROOT/spice/hf_phase.spice
.options method=gear reltol=1e-4

* Supply and clock
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 49.5n 100n)
rclk clk_src clk 1k

* Reset until 300 ns, then reads of rows 1 and 2 at the edges of 1505 and 1605 ns
vrst rst_src 0 pwl(0 0 300n 0 300.5n {vdd})
rrst rst_src rst_n 1k
vrd rd_src 0 pwl(0 0 1460n 0 1460.5n {vdd} 1660n {vdd} 1660.5n 0)
rrd rd_src rd 1k
vaddr0 addr0_src 0 pwl(0 0 1460n 0 1460.5n {vdd} 1560n {vdd} 1560.5n 0)
raddr0 addr0_src addr0 1k
vaddr1 addr1_src 0 pwl(0 0 1560n 0 1560.5n {vdd} 1660n {vdd} 1660.5n 0)
raddr1 addr1_src addr1 1k
vlow low 0 0
raddr2 low addr2 1k
raddr3 low addr3 1k
rmargin low margin 1k
rpgm low pgm 1k
rpcol0 low pcol0 1k
rpcol1 low pcol1 1k
rpcol2 low pcol2 1k
rrecal low recal 1k

* Replica stand-in, reads '1' from code 35 up
bqrep qrep_src 0 v={vdd}*u( u(v(cb0)-{vdd/2}) + 2*u(v(cb1)-{vdd/2}) +
+ 4*u(v(cb2)-{vdd/2}) + 8*u(v(cb3)-{vdd/2}) + 16*u(v(cb4)-{vdd/2}) +
+ 32*u(v(cb5)-{vdd/2}) - 34.5)
rqrep qrep_src q_rep 1k
cqrep q_rep 0 0.5p

* Data stand-in, a checkerboard on the selected row
bq0 q0_src 0 v={vdd}*min(1, u(v(row1)-{vdd/2}) + u(v(row3)-{vdd/2}) + u(v(row5)-{vdd/2})
+ + u(v(row7)-{vdd/2}) + u(v(row9)-{vdd/2}) + u(v(row11)-{vdd/2}) + u(v(row13)-{vdd/2})
+ + u(v(row15)-{vdd/2}))
rq0 q0_src q0 1k
cq0 q0 0 0.5p
bq1 q1_src 0 v={vdd}*min(1, u(v(row0)-{vdd/2}) + u(v(row2)-{vdd/2}) + u(v(row4)-{vdd/2})
+ + u(v(row6)-{vdd/2}) + u(v(row8)-{vdd/2}) + u(v(row10)-{vdd/2}) + u(v(row12)-{vdd/2})
+ + u(v(row14)-{vdd/2}))
rq1 q1_src q1 1k
cq1 q1 0 0.5p
bq2 q2_src 0 v={vdd}*min(1, u(v(row1)-{vdd/2}) + u(v(row3)-{vdd/2}) + u(v(row5)-{vdd/2})
+ + u(v(row7)-{vdd/2}) + u(v(row9)-{vdd/2}) + u(v(row11)-{vdd/2}) + u(v(row13)-{vdd/2})
+ + u(v(row15)-{vdd/2}))
rq2 q2_src q2 1k
cq2 q2 0 0.5p
bq3 q3_src 0 v={vdd}*min(1, u(v(row0)-{vdd/2}) + u(v(row2)-{vdd/2}) + u(v(row4)-{vdd/2})
+ + u(v(row6)-{vdd/2}) + u(v(row8)-{vdd/2}) + u(v(row10)-{vdd/2}) + u(v(row12)-{vdd/2})
+ + u(v(row14)-{vdd/2}))
rq3 q3_src q3 1k
cq3 q3 0 0.5p
bq4 q4_src 0 v={vdd}*min(1, u(v(row1)-{vdd/2}) + u(v(row3)-{vdd/2}) + u(v(row5)-{vdd/2})
+ + u(v(row7)-{vdd/2}) + u(v(row9)-{vdd/2}) + u(v(row11)-{vdd/2}) + u(v(row13)-{vdd/2})
+ + u(v(row15)-{vdd/2}))
rq4 q4_src q4 1k
cq4 q4 0 0.5p
bq5 q5_src 0 v={vdd}*min(1, u(v(row0)-{vdd/2}) + u(v(row2)-{vdd/2}) + u(v(row4)-{vdd/2})
+ + u(v(row6)-{vdd/2}) + u(v(row8)-{vdd/2}) + u(v(row10)-{vdd/2}) + u(v(row12)-{vdd/2})
+ + u(v(row14)-{vdd/2}))
rq5 q5_src q5 1k
cq5 q5 0 0.5p
bq6 q6_src 0 v={vdd}*min(1, u(v(row1)-{vdd/2}) + u(v(row3)-{vdd/2}) + u(v(row5)-{vdd/2})
+ + u(v(row7)-{vdd/2}) + u(v(row9)-{vdd/2}) + u(v(row11)-{vdd/2}) + u(v(row13)-{vdd/2})
+ + u(v(row15)-{vdd/2}))
rq6 q6_src q6 1k
cq6 q6 0 0.5p
bq7 q7_src 0 v={vdd}*min(1, u(v(row0)-{vdd/2}) + u(v(row2)-{vdd/2}) + u(v(row4)-{vdd/2})
+ + u(v(row6)-{vdd/2}) + u(v(row8)-{vdd/2}) + u(v(row10)-{vdd/2}) + u(v(row12)-{vdd/2})
+ + u(v(row14)-{vdd/2}))
rq7 q7_src q7 1k
cq7 q7 0 0.5p

* Controller
xctrl clk rst_n rd addr0 addr1 addr2 addr3 margin pgm pcol0 pcol1 pcol2 recal q0 q1 q2
+ q3 q4 q5 q6 q7 q_rep dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 ready cal_fail
+ busy code0 code1 code2 code3 code4 code5 row0 row1 row2 row3 row4 row5 row6 row7 row8
+ row9 row10 row11 row12 row13 row14 row15 rep rden wwl preoff extend psel0 psel1 psel2
+ psel3 psel4 psel5 psel6 psel7 cb0 cb1 cb2 cb3 cb4 cb5 hf_ctrl_cosim

* Read-phase logic and its delay
xphase clk t1 t2 rden rep wwl preoff extend ready row0 row1 row2 row3 row4 row5 row6
+ row7 row8 row9 row10 row11 row12 row13 row14 row15 psel0 psel1 psel2 psel3 psel4 psel5
+ psel6 psel7 cb0 cb1 cb2 cb3 cb4 cb5 dly_in pre srst saen_b pu_b0 pu_b1 pu_b2 pu_b3
+ pu_b4 pu_b5 wwl_in0 wwl_in1 wwl_in2 wwl_in3 wwl_in4 wwl_in5 wwl_in6 wwl_in7 wwl_in8
+ wwl_in9 wwl_in10 wwl_in11 wwl_in12 wwl_in13 wwl_in14 wwl_in15 rwl_in0 rwl_in1 rwl_in2
+ rwl_in3 rwl_in4 rwl_in5 rwl_in6 rwl_in7 rwl_in8 rwl_in9 rwl_in10 rwl_in11 rwl_in12
+ rwl_in13 rwl_in14 rwl_in15 rwlrep_in rden_in psel_in0 psel_in1 psel_in2 psel_in3
+ psel_in4 psel_in5 psel_in6 psel_in7 vdd 0 hf_phase
xdly dly_in t1 t2 vdd 0 hf_dly

* Column and level-shifter loads
cpre pre 0 0.6p
csrst srst 0 0.1p
csaen saen_b 0 0.1p
cpu0 pu_b0 0 0.2p
cpu1 pu_b1 0 0.4p
cpu2 pu_b2 0 0.8p
cpu3 pu_b3 0 1.7p
cpu4 pu_b4 0 3.3p
cpu5 pu_b5 0 6.6p
cwwl_in0 wwl_in0 0 70f
cwwl_in1 wwl_in1 0 70f
cwwl_in2 wwl_in2 0 70f
cwwl_in3 wwl_in3 0 70f
cwwl_in4 wwl_in4 0 70f
cwwl_in5 wwl_in5 0 70f
cwwl_in6 wwl_in6 0 70f
cwwl_in7 wwl_in7 0 70f
cwwl_in8 wwl_in8 0 70f
cwwl_in9 wwl_in9 0 70f
cwwl_in10 wwl_in10 0 70f
cwwl_in11 wwl_in11 0 70f
cwwl_in12 wwl_in12 0 70f
cwwl_in13 wwl_in13 0 70f
cwwl_in14 wwl_in14 0 70f
cwwl_in15 wwl_in15 0 70f
crwl_in0 rwl_in0 0 70f
crwl_in1 rwl_in1 0 70f
crwl_in2 rwl_in2 0 70f
crwl_in3 rwl_in3 0 70f
crwl_in4 rwl_in4 0 70f
crwl_in5 rwl_in5 0 70f
crwl_in6 rwl_in6 0 70f
crwl_in7 rwl_in7 0 70f
crwl_in8 rwl_in8 0 70f
crwl_in9 rwl_in9 0 70f
crwl_in10 rwl_in10 0 70f
crwl_in11 rwl_in11 0 70f
crwl_in12 rwl_in12 0 70f
crwl_in13 rwl_in13 0 70f
crwl_in14 rwl_in14 0 70f
crwl_in15 rwl_in15 0 70f
crwlrep_in rwlrep_in 0 70f
crden_in rden_in 0 70f
cpsel_in0 psel_in0 0 70f
cpsel_in1 psel_in1 0 70f
cpsel_in2 psel_in2 0 70f
cpsel_in3 psel_in3 0 70f
cpsel_in4 psel_in4 0 70f
cpsel_in5 psel_in5 0 70f
cpsel_in6 psel_in6 0 70f
cpsel_in7 psel_in7 0 70f

.save clk rst_n ready rden rep pre srst saen_b t1 t2 rwl_in0 rwl_in1 rwl_in2 rwlrep_in
+ pu_b0 pu_b5 code0 code1 code2 code3 code4 code5 dout0 dout1 dout2 dout3 dout4 dout5
+ dout6 dout7 cal_fail q_rep
.csparam vsupply={vdd}

.control
set num_threads=1
tran 0.5n 1800n
let half = vsupply / 2

* Report the calibrated code and the edges it took
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  meas tran level find v(code$bit) at=1800n
  let code = code + weight * (level gt half)
  let weight = weight * 2
end
meas tran t_ready when v(ready)=$&half rise=1
let cal_edges = floor((t_ready - 305n) / 100n) + 1
meas tran fail_level find v(cal_fail) at=1800n
let cal_fail = fail_level gt half

* Read back both bytes at the edges that end the reads
let dout_row1 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(dout$bit) at=1612n
  let dout_row1 = dout_row1 + weight * (level gt half)
  let weight = weight * 2
end
let dout_row2 = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  meas tran level find v(dout$bit) at=1712n
  let dout_row2 = dout_row2 + weight * (level gt half)
  let weight = weight * 2
end

* Time the phases of the first read from its edge at 1505 ns
meas tran t_t1 when v(t1)=$&half rise=1 from=1505n
meas tran t_rwl when v(rwl_in1)=$&half rise=1 from=1505n
meas tran t_pre when v(pre)=$&half fall=1 from=1505n
meas tran t_saen when v(saen_b)=$&half fall=1 from=1505n
meas tran t_pu when v(pu_b5)=$&half fall=1 from=1505n
let rwl_ns = (t_rwl - 1505n) * 1e9
let pre_off_ns = (t_pre - 1505n) * 1e9
let pu_on_ns = (t_pu - 1505n) * 1e9

* Time the change of row at the edge of 1605 ns
meas tran t_t1_next when v(t1)=$&half rise=1 from=1605n
meas tran t_pre_on when v(pre)=$&half rise=1 from=1605n
meas tran t_rwl_off when v(rwl_in1)=$&half fall=1 from=1605n
meas tran t_rwl_next when v(rwl_in2)=$&half rise=1 from=1605n
let rwl_off_ns = (t_rwl_off - 1605n) * 1e9
let pre_on_ns = (t_pre_on - 1605n) * 1e9

* The new row rises only at T1, the old one falls only once PRE has risen, the code
* moves only at T1 and the latch opens after the word line has risen
let order_ok = (t_rwl ge t_t1) and (t_rwl_next ge t_t1_next) and (t_rwl_off gt t_pre_on) and (t_pu ge t_t1 - 0.2n) and (t_saen gt t_rwl)

* Look for pulses on the next row before T1, and on an unread row at any time
let quiet_end = t_t1_next - 0.5n
meas tran rwl_next_max max v(rwl_in2) from=1605n to=$&quiet_end
meas tran rwl0_max max v(rwl_in0) from=0 to=1800n
let glitch_ok = (rwl_next_max lt 0.1 * vsupply) and (rwl0_max lt 0.1 * vsupply)

echo "code = $&code"
echo "cal_edges = $&cal_edges"
echo "cal_fail = $&cal_fail"
echo "dout_row1 = $&dout_row1"
echo "dout_row2 = $&dout_row2"
echo "rwl_ns = $&rwl_ns"
echo "pre_off_ns = $&pre_off_ns"
echo "pu_on_ns = $&pu_on_ns"
echo "rwl_off_ns = $&rwl_off_ns"
echo "pre_on_ns = $&pre_on_ns"
echo "order_ok = $&order_ok"
echo "glitch_ok = $&glitch_ok"
.endc

.end

* hayfuse program pulse into cell (15, 7)

.include $ROOT/tb/lib/hf_benchfuse.spice
.include $ROOT/tb/lib/hf_array_bench.spice
.include $ROOT/spice/hf_rowdrv.spice

.param pre_keep=0

* supplies and wire estimates
* The VPP feed, bitline and row rail make 15 Ohm to the farthest cell with the shared VSS return.
vdd vdd 0 {vdd}
vpp vpp 0 {vpp}
rfeed vpp vppf 5.0
rreturn vssr 0 0.4

* bench fuses all intact
vpa fuse_pa 0 0
vpb fuse_pb 0 0
vpx fuse_px 0 0
vrs ref_short 0 0
vro ref_open 0 0

* control inputs through kit buffers
* Columns 0 to 6 take their precharge from pre_other, which pre_keep can hold on through the pulse.
vsrcwwl src_wwl 0 pwl(0 0 50n 0 51n {vdd} 1400n {vdd} 1401n 0)
vsrcpre src_pre 0 pwl(0 {vdd} 150n {vdd} 151n 0 1300n 0 1301n {vdd})
vsrcoth src_oth 0 pwl(0 {vdd} 150n {vdd} 151n {vdd*pre_keep} 1300n {vdd*pre_keep} 1301n {vdd})
vsrcpsel src_psel 0 pwl(0 0 200n 0 201n {vdd} 1200n {vdd} 1201n 0)
xbwwl wwl_in15 src_wwl vdd 0 sg13g2_buf_1
xbpre pre_sel src_pre vdd 0 sg13g2_buf_1
xboth pre_other src_oth vdd 0 sg13g2_buf_1
xbpsel psel_in7 src_psel vdd 0 sg13g2_buf_1
xbidle idle 0 vdd 0 sg13g2_buf_1

* drivers and array
xdrv idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle 
+ wwl_in15 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle 
+ idle idle idle idle idle idle idle idle idle idle psel_in7 wwl0 wwl1 wwl2 wwl3 wwl4 
+ wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl_rep rden psel_b0 
+ psel_b1 psel_b2 psel_b3 psel_b4 psel_b5 psel_b6 psel_b7 vdd vpp vssr hf_rowdrv
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl_rep wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl_rep vssr hf_array

* column periphery
xpre0 bl0 pre_other vssr hf_pre
xpre1 bl1 pre_other vssr hf_pre
xpre2 bl2 pre_other vssr hf_pre
xpre3 bl3 pre_other vssr hf_pre
xpre4 bl4 pre_other vssr hf_pre
xpre5 bl5 pre_other vssr hf_pre
xpre6 bl6 pre_other vssr hf_pre
xpre7 bl7 pre_sel vssr hf_pre
xprerep bl_rep pre_other vssr hf_pre
xpsw0 vppf psel_b0 bl0 hf_psw
xpsw1 vppf psel_b1 bl1 hf_psw
xpsw2 vppf psel_b2 bl2 hf_psw
xpsw3 vppf psel_b3 bl3 hf_psw
xpsw4 vppf psel_b4 bl4 hf_psw
xpsw5 vppf psel_b5 bl5 hf_psw
xpsw6 vppf psel_b6 bl6 hf_psw
xpsw7 vppf psel_b7 bl7 hf_psw

.options method=gear reltol=1e-4
.save @b.xarr.xf0_0.bprog[i] @b.xarr.xf0_1.bprog[i] @b.xarr.xf0_2.bprog[i] @b.xarr.xf0_3.bprog[i]
+ @b.xarr.xf0_4.bprog[i] @b.xarr.xf0_5.bprog[i] @b.xarr.xf0_6.bprog[i] @b.xarr.xf0_7.bprog[i]
+ @b.xarr.xf1_0.bprog[i] @b.xarr.xf1_1.bprog[i] @b.xarr.xf1_2.bprog[i] @b.xarr.xf1_3.bprog[i]
+ @b.xarr.xf1_4.bprog[i] @b.xarr.xf1_5.bprog[i] @b.xarr.xf1_6.bprog[i] @b.xarr.xf1_7.bprog[i]
+ @b.xarr.xf2_0.bprog[i] @b.xarr.xf2_1.bprog[i] @b.xarr.xf2_2.bprog[i] @b.xarr.xf2_3.bprog[i]
+ @b.xarr.xf2_4.bprog[i] @b.xarr.xf2_5.bprog[i] @b.xarr.xf2_6.bprog[i] @b.xarr.xf2_7.bprog[i]
+ @b.xarr.xf3_0.bprog[i] @b.xarr.xf3_1.bprog[i] @b.xarr.xf3_2.bprog[i] @b.xarr.xf3_3.bprog[i]
+ @b.xarr.xf3_4.bprog[i] @b.xarr.xf3_5.bprog[i] @b.xarr.xf3_6.bprog[i] @b.xarr.xf3_7.bprog[i]
+ @b.xarr.xf4_0.bprog[i] @b.xarr.xf4_1.bprog[i] @b.xarr.xf4_2.bprog[i] @b.xarr.xf4_3.bprog[i]
+ @b.xarr.xf4_4.bprog[i] @b.xarr.xf4_5.bprog[i] @b.xarr.xf4_6.bprog[i] @b.xarr.xf4_7.bprog[i]
+ @b.xarr.xf5_0.bprog[i] @b.xarr.xf5_1.bprog[i] @b.xarr.xf5_2.bprog[i] @b.xarr.xf5_3.bprog[i]
+ @b.xarr.xf5_4.bprog[i] @b.xarr.xf5_5.bprog[i] @b.xarr.xf5_6.bprog[i] @b.xarr.xf5_7.bprog[i]
+ @b.xarr.xf6_0.bprog[i] @b.xarr.xf6_1.bprog[i] @b.xarr.xf6_2.bprog[i] @b.xarr.xf6_3.bprog[i]
+ @b.xarr.xf6_4.bprog[i] @b.xarr.xf6_5.bprog[i] @b.xarr.xf6_6.bprog[i] @b.xarr.xf6_7.bprog[i]
+ @b.xarr.xf7_0.bprog[i] @b.xarr.xf7_1.bprog[i] @b.xarr.xf7_2.bprog[i] @b.xarr.xf7_3.bprog[i]
+ @b.xarr.xf7_4.bprog[i] @b.xarr.xf7_5.bprog[i] @b.xarr.xf7_6.bprog[i] @b.xarr.xf7_7.bprog[i]
+ @b.xarr.xf8_0.bprog[i] @b.xarr.xf8_1.bprog[i] @b.xarr.xf8_2.bprog[i] @b.xarr.xf8_3.bprog[i]
+ @b.xarr.xf8_4.bprog[i] @b.xarr.xf8_5.bprog[i] @b.xarr.xf8_6.bprog[i] @b.xarr.xf8_7.bprog[i]
+ @b.xarr.xf9_0.bprog[i] @b.xarr.xf9_1.bprog[i] @b.xarr.xf9_2.bprog[i] @b.xarr.xf9_3.bprog[i]
+ @b.xarr.xf9_4.bprog[i] @b.xarr.xf9_5.bprog[i] @b.xarr.xf9_6.bprog[i] @b.xarr.xf9_7.bprog[i]
+ @b.xarr.xf10_0.bprog[i] @b.xarr.xf10_1.bprog[i] @b.xarr.xf10_2.bprog[i] @b.xarr.xf10_3.bprog[i]
+ @b.xarr.xf10_4.bprog[i] @b.xarr.xf10_5.bprog[i] @b.xarr.xf10_6.bprog[i] @b.xarr.xf10_7.bprog[i]
+ @b.xarr.xf11_0.bprog[i] @b.xarr.xf11_1.bprog[i] @b.xarr.xf11_2.bprog[i] @b.xarr.xf11_3.bprog[i]
+ @b.xarr.xf11_4.bprog[i] @b.xarr.xf11_5.bprog[i] @b.xarr.xf11_6.bprog[i] @b.xarr.xf11_7.bprog[i]
+ @b.xarr.xf12_0.bprog[i] @b.xarr.xf12_1.bprog[i] @b.xarr.xf12_2.bprog[i] @b.xarr.xf12_3.bprog[i]
+ @b.xarr.xf12_4.bprog[i] @b.xarr.xf12_5.bprog[i] @b.xarr.xf12_6.bprog[i] @b.xarr.xf12_7.bprog[i]
+ @b.xarr.xf13_0.bprog[i] @b.xarr.xf13_1.bprog[i] @b.xarr.xf13_2.bprog[i] @b.xarr.xf13_3.bprog[i]
+ @b.xarr.xf13_4.bprog[i] @b.xarr.xf13_5.bprog[i] @b.xarr.xf13_6.bprog[i] @b.xarr.xf13_7.bprog[i]
+ @b.xarr.xf14_0.bprog[i] @b.xarr.xf14_1.bprog[i] @b.xarr.xf14_2.bprog[i] @b.xarr.xf14_3.bprog[i]
+ @b.xarr.xf14_4.bprog[i] @b.xarr.xf14_5.bprog[i] @b.xarr.xf14_6.bprog[i] @b.xarr.xf14_7.bprog[i]
+ @b.xarr.xf15_0.bprog[i] @b.xarr.xf15_1.bprog[i] @b.xarr.xf15_2.bprog[i] @b.xarr.xf15_3.bprog[i]
+ @b.xarr.xf15_4.bprog[i] @b.xarr.xf15_5.bprog[i] @b.xarr.xf15_6.bprog[i] @b.xarr.xf15_7.bprog[i]
+ v(bl7) v(psel_b7) v(wwl15) v(xarr.fn15_7) v(xarr.bl7_15)

.control
set num_threads=1
tran 0.5n 1700n 0 2n

* flat top and whole pulse
let flat = (time gt 450n) * (time lt 1150n)
let pulse = (time gt 150n)

* selected fuse, lowest on the flat top
let selected = @b.xarr.xf15_7.bprog[i]
let fuse_ma = 1e3 * vecmin(selected * flat + 1 * (1 - flat))

* unselected fuses, worst current and charge
let unsel_ua = 0
let unsel_edge_pc = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7
    if $r * 8 + $c < 127
      let current = abs(@b.xarr.xf{$r}_{$c}.bprog[i])
      let peak = 1e6 * vecmax(current * flat)
      let charge = 1e12 * vecmax(integ(current * pulse))
      if peak > unsel_ua
        let unsel_ua = peak
      end
      if charge > unsel_edge_pc
        let unsel_edge_pc = charge
      end
    end
  end
end

echo "fuse_ma = $&fuse_ma"
echo "unsel_ua = $&unsel_ua"
echo "unsel_edge_pc = $&unsel_edge_pc"

* waveforms of the pulse for the datasheet plot
let ifuse = @b.xarr.xf15_7.bprog[i]
set wr_singlescale
set wr_vecnames
wrdata program.dat ifuse v(bl7) v(xarr.bl7_15) v(xarr.fn15_7) v(wwl15) v(psel_b7)
.endc
.end

* hayfuse supply sequencing with every input low

.include $ROOT/tb/lib/hf_benchfuse.spice
.include $ROOT/tb/lib/hf_array_bench.spice
.include $ROOT/spice/hf_rowdrv.spice

* supply sequences
* VPP first and VDD first with 1 us ramps, then the same with 1 ms ramps, then a VDD dip with VPP held.
vdd vdd 0 pwl(0 0 2u 0 3u {vdd} 5u {vdd} 6u 0
+ 8u 0 9u {vdd} 14u {vdd} 15u 0
+ 1020u 0 2020u {vdd} 2030u {vdd} 3030u 0
+ 4040u 0 5040u {vdd} 6050u {vdd} 6051u 0 6060u 0 6061u {vdd})
vpp vpp 0 pwl(0 0 1u {vpp} 6u {vpp} 7u 0
+ 10u 0 11u {vpp} 13u {vpp} 14u 0
+ 16u 0 1016u {vpp} 3030u {vpp} 4030u 0
+ 5040u 0 6040u {vpp})

* bench fuses all intact
vpa fuse_pa 0 0
vpb fuse_pb 0 0
vpx fuse_px 0 0
vrs ref_short 0 0
vro ref_open 0 0

* control inputs through kit buffers
* Precharge is asserted whenever VDD is present, as in reset.
xbidle idle 0 vdd 0 sg13g2_buf_1
xbpre pre vdd vdd 0 sg13g2_buf_1

* drivers and array
xdrv idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle 
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle 
+ idle idle idle idle idle idle idle idle idle wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl_rep rden psel_b0 psel_b1 psel_b2 
+ psel_b3 psel_b4 psel_b5 psel_b6 psel_b7 vdd vpp 0 hf_rowdrv
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl_rep wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl_rep 0 hf_array

* column 0 periphery
xpre0 bl0 pre 0 hf_pre
xpsw0 vpp psel_b0 bl0 hf_psw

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
+
.save v(vpp) v(rwl_rep) v(rden) v(wwl0) v(rwl0) v(wwl1) v(rwl1) v(wwl2) v(rwl2) v(wwl3) v(rwl3)
+ v(wwl4) v(rwl4) v(wwl5) v(rwl5) v(wwl6) v(rwl6) v(wwl7) v(rwl7)
+ v(wwl8) v(rwl8) v(wwl9) v(rwl9) v(wwl10) v(rwl10) v(wwl11) v(rwl11)
+ v(wwl12) v(rwl12) v(wwl13) v(rwl13) v(wwl14) v(rwl14) v(wwl15) v(rwl15)
+ v(psel_b0) v(psel_b1) v(psel_b2) v(psel_b3) v(psel_b4) v(psel_b5) v(psel_b6) v(psel_b7)

.control
set num_threads=1
tran 2n 6070u 0 1u

* largest fuse current
let fuse_peak_ua = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7
    let peak = 1e6 * vecmax(abs(@b.xarr.xf{$r}_{$c}.bprog[i]))
    if peak > fuse_peak_ua
      let fuse_peak_ua = peak
    end
  end
end

* largest word-line or select turn-on
let wwl_max_v = vecmax(v(rwl_rep))
let level = vecmax(v(rden))
if level > wwl_max_v
  let wwl_max_v = level
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = vecmax(v(wwl{$r}))
  if level > wwl_max_v
    let wwl_max_v = level
  end
  let level = vecmax(v(rwl{$r}))
  if level > wwl_max_v
    let wwl_max_v = level
  end
end
foreach c 0 1 2 3 4 5 6 7
  let level = vecmax(v(vpp) - v(psel_b{$c}))
  if level > wwl_max_v
    let wwl_max_v = level
  end
end

echo "fuse_peak_ua = $&fuse_peak_ua"
echo "wwl_max_v = $&wwl_max_v"
.endc
.end

hayfuse peak read current after a supply step
.include $ROOT/spice/hf_colio.spice

* supplies
* VDD is set by the control block, 1.08 V for calibration and 1.32 V for the read
vdd vdd 0 1.08
vpp vpp 0 {vpp}

* read mode held static
vpre pre 0 0
vsrst srst 0 0
vsaen saen_b 0 0
vrden rden 0 {vpp}
vrwl rwl 0 {vpp}

* pull-up code, set by the search
vpu0 pu_b0 0 {vdd}
vpu1 pu_b1 0 {vdd}
vpu2 pu_b2 0 {vdd}
vpu3 pu_b3 0 {vdd}
vpu4 pu_b4 0 {vdd}
vpu5 pu_b5 0 {vdd}

* replica column
xcol_rep bl_rep pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 q_rep vdd vpp 0 hf_colio
xfr0 bl_rep fnr0 0 hf_ref
xqr0 fnr0 0 rwl 0 hf_cellfet
xfr1 bl_rep fnr1 0 hf_fuse
xqr1 fnr1 0 0 0 hf_cellfet
xfr2 bl_rep fnr2 0 hf_fuse
xqr2 fnr2 0 0 0 hf_cellfet
xfr3 bl_rep fnr3 0 hf_fuse
xqr3 fnr3 0 0 0 hf_cellfet
xfr4 bl_rep fnr4 0 hf_fuse
xqr4 fnr4 0 0 0 hf_cellfet
xfr5 bl_rep fnr5 0 hf_fuse
xqr5 fnr5 0 0 0 hf_cellfet
xfr6 bl_rep fnr6 0 hf_fuse
xqr6 fnr6 0 0 0 hf_cellfet
xfr7 bl_rep fnr7 0 hf_fuse
xqr7 fnr7 0 0 0 hf_cellfet
xfr8 bl_rep fnr8 0 hf_fuse
xqr8 fnr8 0 0 0 hf_cellfet
xfr9 bl_rep fnr9 0 hf_fuse
xqr9 fnr9 0 0 0 hf_cellfet
xfr10 bl_rep fnr10 0 hf_fuse
xqr10 fnr10 0 0 0 hf_cellfet
xfr11 bl_rep fnr11 0 hf_fuse
xqr11 fnr11 0 0 0 hf_cellfet
xfr12 bl_rep fnr12 0 hf_fuse
xqr12 fnr12 0 0 0 hf_cellfet
xfr13 bl_rep fnr13 0 hf_fuse
xqr13 fnr13 0 0 0 hf_cellfet
xfr14 bl_rep fnr14 0 hf_fuse
xqr14 fnr14 0 0 0 hf_cellfet
xfr15 bl_rep fnr15 0 hf_fuse
xqr15 fnr15 0 0 0 hf_cellfet

* column 0, row 0 an intact fuse at its 200 Ohm maximum
xcol0 bl0 pre srst saen_b rden vpp pu_b0 pu_b1 pu_b2 pu_b3 pu_b4 pu_b5 dout0 vdd vpp 0 hf_colio
vam0 bl0 blb0 0
rfuse blb0 fn0_0 200
xq0_0 fn0_0 0 rwl 0 hf_cellfet
xf1_0 bl0 fn1_0 0 hf_fuse
xq1_0 fn1_0 0 0 0 hf_cellfet
xf2_0 bl0 fn2_0 0 hf_fuse
xq2_0 fn2_0 0 0 0 hf_cellfet
xf3_0 bl0 fn3_0 0 hf_fuse
xq3_0 fn3_0 0 0 0 hf_cellfet
xf4_0 bl0 fn4_0 0 hf_fuse
xq4_0 fn4_0 0 0 0 hf_cellfet
xf5_0 bl0 fn5_0 0 hf_fuse
xq5_0 fn5_0 0 0 0 hf_cellfet
xf6_0 bl0 fn6_0 0 hf_fuse
xq6_0 fn6_0 0 0 0 hf_cellfet
xf7_0 bl0 fn7_0 0 hf_fuse
xq7_0 fn7_0 0 0 0 hf_cellfet
xf8_0 bl0 fn8_0 0 hf_fuse
xq8_0 fn8_0 0 0 0 hf_cellfet
xf9_0 bl0 fn9_0 0 hf_fuse
xq9_0 fn9_0 0 0 0 hf_cellfet
xf10_0 bl0 fn10_0 0 hf_fuse
xq10_0 fn10_0 0 0 0 hf_cellfet
xf11_0 bl0 fn11_0 0 hf_fuse
xq11_0 fn11_0 0 0 0 hf_cellfet
xf12_0 bl0 fn12_0 0 hf_fuse
xq12_0 fn12_0 0 0 0 hf_cellfet
xf13_0 bl0 fn13_0 0 hf_fuse
xq13_0 fn13_0 0 0 0 hf_cellfet
xf14_0 bl0 fn14_0 0 hf_fuse
xq14_0 fn14_0 0 0 0 hf_cellfet
xf15_0 bl0 fn15_0 0 hf_fuse
xq15_0 fn15_0 0 0 0 hf_cellfet

.control
set num_threads=1

* calibrate with VDD at the bottom of its range
alter vdd dc = 1.08
set level = 1.08
op
set low = 0
foreach step 32 16 8 4 2 1
  let t = $low + $step
  set trial = "$&t"
  let b0 = t - 2 * floor(t / 2)
  let b1 = floor(t / 2) - 2 * floor(t / 4)
  let b2 = floor(t / 4) - 2 * floor(t / 8)
  let b3 = floor(t / 8) - 2 * floor(t / 16)
  let b4 = floor(t / 16) - 2 * floor(t / 32)
  let b5 = floor(t / 32) - 2 * floor(t / 64)
  alter vpu0 dc = $level * (1 - b0)
  alter vpu1 dc = $level * (1 - b1)
  alter vpu2 dc = $level * (1 - b2)
  alter vpu3 dc = $level * (1 - b3)
  alter vpu4 dc = $level * (1 - b4)
  alter vpu5 dc = $level * (1 - b5)
  op
  if v(q_rep) < 0.54
    set low = $trial
  end
end
let code = $low + 1
echo "step_code = $&code"

* read the intact fuse at that code with VDD at the top of its range
alter vdd dc = 1.32
set level = 1.32
let t = code
let b0 = t - 2 * floor(t / 2)
let b1 = floor(t / 2) - 2 * floor(t / 4)
let b2 = floor(t / 4) - 2 * floor(t / 8)
let b3 = floor(t / 8) - 2 * floor(t / 16)
let b4 = floor(t / 16) - 2 * floor(t / 32)
let b5 = floor(t / 32) - 2 * floor(t / 64)
alter vpu0 dc = $level * (1 - b0)
alter vpu1 dc = $level * (1 - b1)
alter vpu2 dc = $level * (1 - b2)
alter vpu3 dc = $level * (1 - b3)
alter vpu4 dc = $level * (1 - b4)
alter vpu5 dc = $level * (1 - b5)
op
let peak_ua = i(vam0) * 1e6
echo "step_peak_ua = $&peak_ua"
.endc
.end

* hf_pre bitline discharge on the 16-cell load

.include $ROOT/spice/hf_array.spice

vdd vdd 0 {vdd}
vcharge charge 0 1.32

* charge the bitline through the program switch, then release it
vsel src_sel 0 pwl(0 0 20n 0 21n 1.32)
rsel src_sel psel_b 1k
xpsw charge psel_b bl0 hf_psw

* precharge from the kit buffer of hf_phase, loaded by all nine columns and the wire
vpre src_pre 0 pwl(0 0 30n 0 30.2n {vdd})
xbpre pre src_pre vdd 0 sg13g2_buf_1
xpre bl0 pre 0 hf_pre
xpre1 0 pre 0 hf_pre
xpre2 0 pre 0 hf_pre
xpre3 0 pre 0 hf_pre
xpre4 0 pre 0 hf_pre
xpre5 0 pre 0 hf_pre
xpre6 0 pre 0 hf_pre
xpre7 0 pre 0 hf_pre
xpre8 0 pre 0 hf_pre
cpre pre 0 50f

xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl_rep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 
+ 0 0 0 0 0 0 0 0 0 0 0 0 hf_array

.options method=gear reltol=1e-4
.save v(pre) v(vdd) v(bl0) v(xarr.bl0_15) v(xarr.fn15_0)

.control
set num_threads=1
tran 0.05n 60n
let prehalf = v(vdd)[0] / 2
meas tran start when v(pre)=$&prehalf rise=1
meas tran settled when v(xarr.bl0_15)=10m fall=1
meas tran cellsettled when v(xarr.fn15_0)=10m fall=1

* time to 10 mV at the farthest cell, from PRE's mid-swing and from the driver's input
let pre_ns = 1e9 * (settled - start)
let pre_fn_ns = 1e9 * (cellsettled - start)
let pre_edge_ns = 1e9 * settled - 30.1
echo "pre_ns = $&pre_ns"
echo "pre_fn_ns = $&pre_fn_ns"
echo "pre_edge_ns = $&pre_edge_ns"
.endc
.end

* hf_dly tap delays, edges and supply current

.include sg13g2_stdcell.spice
.options method=gear reltol=1e-4

* supplies, the delay on its own
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* four clock cycles from a kit buffer, then the clock held low
vclk clk_src 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n 4)
rclk clk_src clk_in 1k
xclkbuf dly_in clk_in vdd 0 sg13g2_buf_2

* delay under test
xdut dly_in t1 t2 vdd_dut 0 hf_dly

* tap loads in the phase logic, three gate inputs and the wire
cwire1 t1 0 20f
xload1a n1a t1 vdd 0 sg13g2_inv_1
xload1b n1b t1 vdd 0 sg13g2_inv_1
xload1c n1c t1 vdd 0 sg13g2_inv_1
cwire2 t2 0 20f
xload2a n2a t2 vdd 0 sg13g2_inv_1
xload2b n2b t2 vdd 0 sg13g2_inv_1
xload2c n2c t2 vdd 0 sg13g2_inv_1

.save dly_in t1 t2 i(vdut)
.csparam vsupply={vdd}

.control
set num_threads=1
echo "dly: transient, four cycles then 2.5 us of standby"
tran 0.02n 3000n
let half = vsupply / 2

* time the third cycle, after the first two have set every node
meas tran edge3 when v(dly_in)=$&half rise=3
meas tran fall3 when v(dly_in)=$&half fall=3
meas tran edge4 when v(dly_in)=$&half rise=4
meas tran t1_rise trig v(dly_in) val=$&half rise=3 targ v(t1) val=$&half rise=3
meas tran t2_rise trig v(dly_in) val=$&half rise=3 targ v(t2) val=$&half rise=3
meas tran t1_fall trig v(dly_in) val=$&half fall=3 targ v(t1) val=$&half fall=3
meas tran t2_fall trig v(dly_in) val=$&half fall=3 targ v(t2) val=$&half fall=3

* check the taps while IN is low and at the next rising edge
let quiet = fall3 + 2n
meas tran t1_next find v(t1) at=$&edge4
meas tran t2_next find v(t2) at=$&edge4
meas tran t1_low_max max v(t1) from=$&quiet to=$&edge4
meas tran t2_low_max max v(t2) from=$&quiet to=$&edge4

* count rising edges over the clocked part, one a cycle
let last = length(v(t1)) - 1
let t1_high = v(t1) gt half
let t2_high = v(t2) gt half
let t1_edges = mean(t1_high[1,$&last] gt t1_high[0,$&last - 1]) * last
let t2_edges = mean(t2_high[1,$&last] gt t2_high[0,$&last - 1]) * last

* supply current over the third cycle and at the end of standby
meas tran idd_cycle avg i(vdut) from=$&edge3 to=$&edge4
meas tran idd_idle avg i(vdut) from=2700n to=3000n

let t1_rise_ns = 1e9 * t1_rise
let t2_rise_ns = 1e9 * t2_rise
let t1_fall_ns = 1e9 * t1_fall
let t2_fall_ns = 1e9 * t2_fall
let t1_next_v = t1_next
let t2_next_v = t2_next
let taps_low_max_v = t1_low_max
if t2_low_max > taps_low_max_v
  let taps_low_max_v = t2_low_max
end
let clocked_ua = -1e6 * idd_cycle
let standby_na = -1e9 * idd_idle
echo "t1_rise_ns = $&t1_rise_ns"
echo "t2_rise_ns = $&t2_rise_ns"
echo "t1_fall_ns = $&t1_fall_ns"
echo "t2_fall_ns = $&t2_fall_ns"
echo "t1_next_v = $&t1_next_v"
echo "t2_next_v = $&t2_next_v"
echo "taps_low_max_v = $&taps_low_max_v"
echo "t1_edges = $&t1_edges"
echo "t2_edges = $&t2_edges"
echo "clocked_ua = $&clocked_ua"
echo "standby_na = $&standby_na"
.endc

.end

* hf_ls delay into word-line loads

vdd vdd 0 {vdd}
vpp vpp 0 {vpp}

* input with a 1 kOhm source
vsrc src 0 pulse(0 {vdd} 10n 0.5n 0.5n 50n 100n)
rsrc src in 1k

* both shifters with 1 pF on their outputs
xls in out vdd vpp 0 hf_ls
cout out 0 1p
xlsb in outb vdd vpp 0 hf_lsb
coutb outb 0 1p

.options method=gear reltol=1e-4
.save v(in) v(out) v(outb) v(vdd) v(vpp)

.control
set num_threads=1
tran 0.05n 100n

* edges at half of each supply
let inhalf = v(vdd)[0] / 2
let outhalf = v(vpp)[0] / 2
meas tran rise trig v(in) val=$&inhalf rise=1 targ v(out) val=$&outhalf rise=1
meas tran fall trig v(in) val=$&inhalf fall=1 targ v(out) val=$&outhalf fall=1
meas tran riseb trig v(in) val=$&inhalf rise=1 targ v(outb) val=$&outhalf fall=1
meas tran fallb trig v(in) val=$&inhalf fall=1 targ v(outb) val=$&outhalf rise=1

* report the slowest edge
let ls_delay_ns = 1e9 * rise
if fall * 1e9 > ls_delay_ns
  let ls_delay_ns = 1e9 * fall
end
if riseb * 1e9 > ls_delay_ns
  let ls_delay_ns = 1e9 * riseb
end
if fallb * 1e9 > ls_delay_ns
  let ls_delay_ns = 1e9 * fallb
end
echo "ls_delay_ns = $&ls_delay_ns"
.endc
.end

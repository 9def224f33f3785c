* hf_dly read-phase delay

.subckt hf_dly IN T1 T2 VDD VSS

* input inverter
xinp inb IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ about 30 fF of gates and the kick
xinn inb IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ sinks the bias current, narrow for standby

* ramp and divider drive
xqp q inb VDD VDD sg13_lv_pmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 2 kOhm, under 1% of the loads; long for standby
xqn q inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ only discharges the divider

* Each tap times a ramp from q through its own resistor into a PMOS gate capacitor and
* trips at the fraction k of q set by the divider, so the delay is R*C*ln(1/(1-k)) and
* follows neither the supply nor the transistors. The capacitors are gate oxide, which
* moves 2 to 4% with the process, because cap_cmim would add its own 10% to that of
* rppd and no RC could then keep T2 inside its window.

* tap 1 ramp, R1*C1 about 50 ns
xh1 x1 inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ resets C1 in 1 ns while IN is low
xc1 VDD x1 VDD VDD sg13_lv_pmos w=5u l=1.5u ng=2 as=0.85p ad=0.475p ps=6.7u pd=2.88u      $ 0.09 pF, inverted down to the trip
xr1 q x1 VSS rppd w=0.5u l=740u b=0                                                        $ 385 kOhm, sets T1 with C1

* tap 2 ramp, R2*C2 about 115 ns
xh2 x2 inb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ resets C2 in 1 ns while IN is low
xc2 VDD x2 VDD VDD sg13_lv_pmos w=9u l=2u ng=4 as=1.53p ad=1.53p ps=12.4u pd=12.4u         $ 0.22 pF, inverted down to the trip
xr2 q x2 VSS rppd w=0.5u l=852u b=0                                                        $ 443 kOhm, sets T2 with C2

* trip divider, k = 0.24 of q
* The cmim pair sets the same ratio on the step, so vr is within 1% of its level 4 ns
* after q rises instead of 8 ns later. xcb allows for the 22 fF of resistor and gates.
xra q vr VSS rppd w=1u l=292u b=0                $ 76 kOhm, 12 uA in the divider at 1.2 V
xrb vr VSS VSS rppd w=1u l=92u b=0               $ 24 kOhm
xca q vr cap_cmim w=3.65u l=3.65u                $ 20 fF
xcb vr VSS cap_cmim w=5.25u l=5.25u              $ 41 fF

* comparator bias, about 3.5 uA while IN is high
* The kick capacitor pulls nb down with inb, so the tails are on within 2 ns.
xbd nb nb VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ small gate load for fast settling
xrbias nb inb VSS rhigh w=0.5u l=60u b=0          $ 163 kOhm
xkick inb nb cap_cmim w=3.5u l=3.5u               $ 18 fF, about the gate load on nb
* Hold nb at VDD while IN is low. Both ends of the bias resistor then sit at VDD, and nb
* would otherwise float on leakage, which stalled whole-chip transients.
xbr nb q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ small, off while the tails run

* comparator 1
xt1 t1n nb VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ tail, three times the bias
xa1 d1 x1 t1n VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ pair, 1 um2 for a few mV of offset
xb1 o1 vr t1n VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ pair
xm1 d1 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mirror, small to keep o1 light
xn1 o1 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mirror
xz1 o1 inb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds o1 low while IN is low
xg1 p1 o1 f1 VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ matches the mirror for zero offset
xf1 f1 q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ footer, stacks the standby leakage
xl1 p1 nb VDD VDD sg13_lv_pmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ load, half the tail
xs1 p1 q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ holds p1 high while IN is low

* tap 1 output, IN and not p1
xou1 u1 inb VDD VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u  $ 0.3 ns edges into 40 fF
xop1 T1 p1 u1 VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u    $ 0.3 ns edges into 40 fF
xon1 T1 p1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.2 ns fall
xoi1 T1 inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.2 ns fall when IN falls

* comparator 2
xt2 t2n nb VDD VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ tail, three times the bias
xa2 d2 x2 t2n VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ pair, 1 um2 for a few mV of offset
xb2 o2 vr t2n VDD sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u     $ pair
xm2 d2 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mirror, small to keep o2 light
xn2 o2 d2 VSS VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mirror
xz2 o2 inb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds o2 low while IN is low
xg2 p2 o2 f2 VSS sg13_lv_nmos w=0.3u l=0.15u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ matches the mirror for zero offset
xf2 f2 q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ footer, stacks the standby leakage
xl2 p2 nb VDD VDD sg13_lv_pmos w=0.75u l=0.5u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ load, half the tail
xs2 p2 q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ holds p2 high while IN is low

* tap 2 output, IN and not p2
xou2 u2 inb VDD VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u  $ 0.3 ns edges into 40 fF
xop2 T2 p2 u2 VDD sg13_lv_pmos w=1.5u l=0.15u ng=1 as=0.51p ad=0.51p ps=4.02u pd=4.02u    $ 0.3 ns edges into 40 fF
xon2 T2 p2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ 0.2 ns fall
xoi2 T2 inb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 0.2 ns fall when IN falls

.ends hf_dly

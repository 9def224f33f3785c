* hf_lsb inverting level shifter VDD to VPP

.subckt hf_lsb IN OUTB VDD VPP VSS

* input inverter on VDD
xip INB IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The pull-down is two devices in series, so the idle shifter (IN low) leaks a quarter
* as much from VDD. INB only has to fall before the core flips, which takes nanoseconds.
xin INB IN ins VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xins ins IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled core
* The pull-downs see only VDD on their gates, so they are made far stronger than the pull-ups to win at sf and -40 C.
* xp1 is the wider pull-up because X must rise first at power-up and it charges the preset.
xn1 X IN VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xn2 XB INB VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xp1 X XB VPP VPP sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 XB X VPP VPP sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* off-state keeper
* Pull XB weakly to ground from VPP alone, so the latch comes up and stays off while VDD is absent.
xkeep XB VPP VSS VSS sg13_hv_nmos w=0.3u l=12u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer for 1 pF
* Take OUTB from X through two stages, so the core sees one small gate.
xbn XBA X VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp XBA X VPP VPP sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xobn OUTB XBA VSS VSS sg13_hv_nmos w=8u l=0.6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xobp OUTB XBA VPP VPP sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* capacitive preset
* Couple X and OUTB to VPP, so the off state follows a fast VPP ramp before any PMOS conducts.
xpresetx X VPP cap_cmim w=6u l=6u
xpresetb OUTB VPP cap_cmim w=6u l=6u
.ends hf_lsb

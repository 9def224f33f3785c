* hf_slew word-line slew resistor

.subckt hf_slew A B VSS
* 2.8 kOhm sets a 2.2 ns time constant on a read word line (eight MR gates and wire, about
* 0.8 pF) and about 7 ns on a program word line (2.7 pF), so neither sends its channel
* charge through a selected intact fuse in a fast spike.
xres A B VSS rppd w=1u l=10.5u b=0
.ends hf_slew

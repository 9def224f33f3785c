* hf_benchfuse switchable bench fuse

.global fuse_pa fuse_pb fuse_px

.subckt hf_benchfuse BL FN CTL VSS rprog=20k
xfuse BL blown VSS hf_fuse

* programmed resistance
* CTL at 0 V gives 1 S in series with the fuse (intact), 1 V gives 1/rprog.
* It is written as a conductance linear in CTL, because the resistance 1 mOhm + rprog*V(CTL)
* reaches zero once a Newton iterate puts CTL 50 nV below ground, and the NaN ends the run.
* The intact state is 1 Ohm rather than 1 mOhm, so the matrix holds no 1 kS entry beside
* the picosiemens of the off devices. It adds 0.7% to an intact fuse.
* The fuse current is read as this source's own current (@b...bprog[i]). A zero-volt
* ammeter in series would add a branch current that must settle to abstol through 1 Ohm.
bprog blown FN I=V(blown,FN)*((1 - V(CTL)) + V(CTL)/rprog)
.ends hf_benchfuse

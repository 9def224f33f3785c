* sense latch read and hold

* supplies
vdd vdd 0 {vdd}

* S driven through 1 kOhm: a '1' at 0.8 VDD, then a '0' at 0.2 VDD
vs s_src 0 pwl(0 0 12n 0 20n {0.8*vdd} 55n {0.8*vdd} 56n 0 112n 0 120n {0.2*vdd} 155n {0.2*vdd} 156n {0.8*vdd} 200n {0.8*vdd})
rs s_src s 1k

* reset and enable, high from each edge to 10 ns after it
vsrst srst_src 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 50n 0 50.5n {vdd} 110n {vdd} 110.5n 0 150n 0 150.5n {vdd})
rsrst srst_src srst 1k
vsaen saen_src 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 50n 0 50.5n {vdd} 110n {vdd} 110.5n 0 150n 0 150.5n {vdd})
rsaen saen_src saen_b 1k

xsense s srst saen_b dout vdd 0 hf_sense

* DOUT load: a kit-sized gate and 20 fF
xln dload dout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.25p ad=0.25p ps=2.16u pd=2.16u
xlp dload dout vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u
cl dout 0 20f

.save v(s) v(dout) v(saen_b)
.tran 0.05n 200n

* figures
.meas tran read_one find v(dout) at=48n
.meas tran hold_one find v(dout) at=100n
.meas tran read_zero find v(dout) at=148n
.meas tran hold_zero find v(dout) at=200n

.control
set num_threads=1
.endc
.end

Crossings
=========

Each block's shortest bench was run once outside CI at four crossings of the corners,
beside the five sign-off corners:

* slow_cold: ss devices, 1.08 V, -40 C, wcs passives;
* fast_hot_lv: ff devices, 1.08 V, 125 C, bcs passives;
* ss_bcs: ss devices with bcs passives, 1.08 V, 125 C;
* ff_wcs: ff devices with wcs passives, 1.32 V, -40 C.

Every run is ``tclsh tb/blocks/run.tcl BENCH CORNER`` (the runner writes the corner's
models and the leaf cells and runs the bench in ``build/blocks/BENCH-CORNER``), with the
kit's default simulator options, on 2026-12-23. The core bench ran on the extracted core
(``make pex``); every other bench on the schematic. A figure "holds" where it is inside
the budget that its block has in the read or program sequence, named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 26 30

   * - Block
     - Bench
     - Crossing
     - Figure
     - Holds or not
   * - hf_dly
     - ``tb/blocks/dly.sp``
     - slow_cold
     - T1 17.78 ns, T2 38.00 ns
     - holds: T2 at or before 40 ns leaves 60 ns of evaluation (design review O4);
       T1 after the old word line has fallen (V1)
   * - hf_dly
     - ``tb/blocks/dly.sp``
     - fast_hot_lv
     - T1 14.75 ns, T2 32.22 ns
     - holds
   * - hf_dly
     - ``tb/blocks/dly.sp``
     - ss_bcs
     - T1 15.04 ns, T2 31.79 ns
     - holds
   * - hf_dly
     - ``tb/blocks/dly.sp``
     - ff_wcs
     - T1 17.23 ns, T2 38.31 ns
     - holds
   * - hf_ls, hf_lsb
     - ``tb/blocks/ls.sp``
     - slow_cold
     - 4.43 ns into 1 pF
     - holds: under the 5.7 ns that the read sequence allows (V1)
   * - hf_ls, hf_lsb
     - ``tb/blocks/ls.sp``
     - fast_hot_lv
     - 3.95 ns
     - holds
   * - hf_ls, hf_lsb
     - ``tb/blocks/ls.sp``
     - ss_bcs
     - 5.27 ns
     - holds, with 0.4 ns to spare
   * - hf_ls, hf_lsb
     - ``tb/blocks/ls.sp``
     - ff_wcs
     - 2.20 ns
     - holds
   * - hf_pre
     - ``tb/blocks/pre.sp``
     - slow_cold
     - bitline to ground in 9.90 ns; PRE edge 11.3 ns
     - holds: under the 12 ns budget, and the edge is 2 ns or slower (R1)
   * - hf_pre
     - ``tb/blocks/pre.sp``
     - fast_hot_lv
     - 6.79 ns; edge 7.82 ns
     - holds
   * - hf_pre
     - ``tb/blocks/pre.sp``
     - ss_bcs
     - 10.68 ns; edge 12.2 ns
     - holds
   * - hf_pre
     - ``tb/blocks/pre.sp``
     - ff_wcs
     - 3.15 ns; edge 3.83 ns
     - holds
   * - hf_sense
     - ``tb/blocks/sense.sp``
     - all four
     - reads '1' at VDD and '0' within 0.1 mV of ground
     - holds
   * - hf_pullup, hf_sense
     - ``tb/blocks/pullup_sense.sp``
     - slow_cold
     - trip 0.398 VDD, grounded-S ratio 1.006
     - holds: trip at or below 0.47 VDD and ratio at or below 1.15 (O2)
   * - hf_pullup, hf_sense
     - ``tb/blocks/pullup_sense.sp``
     - fast_hot_lv
     - trip 0.317 VDD, ratio 1.015
     - holds
   * - hf_pullup, hf_sense
     - ``tb/blocks/pullup_sense.sp``
     - ss_bcs
     - trip 0.350 VDD, ratio 1.008
     - holds
   * - hf_pullup, hf_sense
     - ``tb/blocks/pullup_sense.sp``
     - ff_wcs
     - trip 0.342 VDD, ratio 1.015
     - holds
   * - hf_psw, hf_cellfet
     - ``tb/program/program.sp``
     - fast_hot_lv
     - 13.41 mA in the fuse, 0.0078 uA in an unselected fuse
     - holds: at least 10 mA, under 1 uA
   * - hf_psw, hf_cellfet
     - ``tb/program/program.sp``
     - ss_bcs
     - 12.56 mA, 0.0027 uA
     - holds
   * - hf_psw, hf_cellfet
     - ``tb/program/program.sp``
     - ff_wcs
     - 22.36 mA, 0.0006 uA
     - holds
   * - hf_psw, hf_cellfet
     - ``tb/program/program.sp``
     - slow_cold
     - 16.81 mA, 1.2e-8 uA, from a copy of the run with the maximum step cut from 2 ns
       to 0.5 ns; at 2 ns ngspice stopped with "Timestep too small" at 1.40 us
     - holds
   * - hf_core
     - ``tb/core/core.tcl``
     - slow_cold
     - 43.6 uA peak in an intact fuse, code 39
     - holds: under 100 uA; code inside 20 to 63
   * - hf_core
     - ``tb/core/core.tcl``
     - fast_hot_lv
     - 43.4 uA, code 39
     - holds
   * - hf_core
     - ``tb/core/core.tcl``
     - ss_bcs
     - 44.6 uA, code 58
     - holds, with 5 codes of headroom
   * - hf_core
     - ``tb/core/core.tcl``
     - ff_wcs
     - 54.6 uA, code 20
     - holds, at the bottom of the window and 4 codes above the cal_fail guard (16)
   * - hf_core
     - ``tb/core/core.tcl``
     - fast_hot (ff, 1.32 V, 125 C, bcs)
     - 55.3 uA, code 31
     - holds

The calibrated code
-------------------

The core bench's replica search gave codes 24 (fast), 32 (sf), 33 (typ), 35 (fs) and
48 (slow) at the sign-off corners, and 20 to 58 at the crossings above. The window is
20 to 63, and cal_fail rises below 16. The highest code, 58 with ss devices and bcs
passives, leaves 5 codes; the lowest, 20 with ff devices and wcs passives, leaves 4
codes above the guard. In the ten fixed-seed mismatch samples at typ (``signoff run``,
bench ``mismatch``, schematic columns, 2026-12-23) the replica's code stayed at 33 in
every sample, and the worst column threshold lay 3.67% from the reference. With the
extracted core as the replica and column 0 the code was 32 or 33 and the worst threshold
4.02%.

No block stopped working or missed its budget at a crossing, so no crossing became a
project row.

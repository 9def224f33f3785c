Design notes
============

Each entry is a design failure met while building hayfuse, with its cause and its fix.
Figures are from runs at the corner named, on the schematic unless the extracted core is named.

Departures from the plan
------------------------

hf_fuse and hf_ref have a third port, VSS, because the kit's rsil and rppd have a bulk
terminal that must reach the substrate.

The level shifter comes in two forms. hf_ls drives the read word lines, the program word
lines and RDEN, whose off state is 0 V. hf_psw needs VPP on its gate to stay off, so
PSEL_B comes from hf_lsb, which buffers the other side of the same latch and whose off
state is VPP.

PRE turns off in every column while a fuse is programmed, not only in the programmed one.
With PRE left on in the seven other columns, about 17 mA through the selected cell raises
the row's shared VSS rail, and current flows backwards through the other intact fuses of
the row into bitlines held at ground. The program testbench at fast and 125 C measured
114 uA in an unselected fuse with PRE left on, and 0.0095 uA with PRE off.

The controller has a busy output. It is high from the first cycle of a program sequence
until PRE has held the bitline for one cycle after WWL falls, and a request is taken only
at an edge where busy is low.

Level shifter
-------------

With pull-downs six times the width of the pull-ups (6 um against 1 um at L = 0.5 um), the
level shifter never switched at sf, where a slow NMOS with 1.08 V on its gate fights a fast
PMOS on 3.63 V. The pull-downs are now 8 um against pull-ups of 0.5 um and 1 um at
L = 1 um, and each output has its own two-stage buffer, so the latch drives only a small
gate. The worst delay into 1 pF is 4.4 ns at sf.

With VPP first and no load on an output, VPP minus PSEL_B reached 0.81 V during the ramp,
because the internal node X lagged VPP and the OUTB pull-down turned on for a moment. A MIM
preset from X and from OUTB to VPP, with a wider X pull-up, holds it at 0.04 V. The worst
delay rose to 5.7 ns at slow.

Each shifter first had both output stages, so 34 of the 42 drove an unused 1 pF buffer
and carried a second MIM preset, and 8 drove an unused buffer on the other side. That was
168 transistors and 42 capacitors of the 1,814 PSP devices in the whole circuit. hf_ls now
keeps only the OUT stage and the X preset, and hf_lsb only the OUTB stage with both
presets. The lighter latch nodes shortened the worst delay into 1 pF from 5.68 ns to
5.54 ns at slow and from 5.40 ns to 5.27 ns at ss_bcs (``tb/blocks/ls.sp``, both forms),
and the power-up run gave 0.094 uA at fast, as before.

The first keeper that holds the off state from VPP alone (0.3 um by 4 um) drew 41 uA from
VPP in the on state at sf. At L = 12 um it draws 4.5 to 15 uA.

Precharge
---------

hf_pre at 16 um discharged the bitline in 8.5 ns at sf but took 11.6 ns at slow, against
the 12 ns budget. At 24 um it takes 6.1 ns at sf and 8.0 ns at slow.

Bitline load
------------

The sixteen 100 um MP drains and the 360 um program switch make about 1 pF of each bitline
by themselves, so the wire estimate in the array netlist is 18 fF a cell (0.29 pF) to keep
the bitline near the 1.3 pF budget.

In a transient read of hf_core at a fixed code, with 0.95 pF of estimated bitline wire on
top of the devices, the replica latched '0' at the code that the DC search reads as '1'.
The bitline time constant was about 22 ns, so 67 ns of evaluation left about 4.5% of the
swing unsettled, against a margin of 2.7%. The estimate was too high for a 16-cell
bitline, and with the array's own wire estimate the replica reads '1' again.

Simulation time
---------------

The first chip testbench, 85 cycles with the pull-up drawn as 63 single-finger devices a
column and `reltol=1e-4`, had not finished after 30 minutes at typ, so no chip row gave a
figure. A profile of its first 1.5 us showed three causes. d_cosim makes ngspice cut
`trtol` from 7 to 1, the 1 ns output step also capped the time step between edges, and
each Newton iteration loaded about 2,000 PSP devices at 13 to 17 ms. The deck now restores
`trtol` with `set xtrtol=7`, allowed 5 ns steps between edges (now 0.1 ns, below), and
runs at `reltol=1e-3` (1e-4 took 2.5 times as long). Each pull-up bit is now one device of 2^k fingers of the
same 0.3 um by 9 um unit, which gives the same current to 1e-5 and the same mismatch,
since the kit scales mismatch with the total gate area. The schedule was cut from 85 to
65 cycles. Together these took the first 1.5 us from 467 s to 160 s.

With every step capped at 0.1 ns, the chip bench took 1853 to 1889 s a corner, the five
corners run together on 8 cores with three calfail runs beside them at first (1889 s at
slow). calfail took 1036 to 1044 s at slow, fast and sf, and thresh's calibration run
494 to 515 s at the same corners, each beside seven other runs. Design review B5 asked for
10 minutes at slow on one core; that is missed by a factor of three and stands on the
pending list (chip_slow_time). The whole of ``.ci/run`` on a clean clone took 50 min on 8
cores (2026-12-23), against 30 min.

A third attempt kept the short steps only where the circuit switches. Pairs of 1 pF
capacitors outside the IP, driven in quadrature by behavioural sources inside the active
windows of each cycle (the rising edge, T1, T2 and the falling edge, 41 ns of 100), held
the truncation-error step near 0.15 ns there and near 0.06 ns where the controller's
outputs switch, and left it free up to 5 ns in between. On copies of the sign-off chip
deck, slow ran through in 792 s, fast at 125 C in 725 s and sf in 863 s, each beside
seven other runs, against about 1890 s with the cap. Typ, fast and fs stopped with
"Timestep too small": at a falling edge, 7 ns and 15 ns after one, and where the
controller's outputs switch. With the windows at 0.1 ns and the step capped at 0.5 ns in
between, fs stopped again, 2.5 ns before a falling edge, after 581 s. The first matrix
reported singular was twice the internal node of hf_dly's rhigh bias resistor, whose two
ends both sit at VDD while the clock is low; in the other runs it was a level-shifter
node. A failure can therefore fall anywhere the circuit moves, not only on the edges, and
the benches keep the 0.1 ns cap everywhere. The chip bench's time stays on the pending
list with these three attempts. With the model, logic and flow benches added, ``.ci/run``
on a clean clone took 45 min on 8 cores (2026-12-23), of which the specification rows
took 41 min and the four planted faults 4 min.

A fourth attempt kept the 0.1 ns cap and cut the work of each iteration instead. Matrix
loading takes about 87% of the run, and nearly all of it is the 1,814 PSP devices, of
which 672 sat in the 42 level shifters. Giving each shifter only the output stage that it
drives (section "Level shifter") removed 168 of them. On copies of the chip testbench at
slow, run as four simulations at once on 8 cores, the old netlist took 1608 s and the new
one 1451 s, 10% less. The schedule has no idle cycles left to cut: the first read that
busy permits after the program pulse is at edge 37 of the window 32 to 38, and every
other gap is one cycle. Moving each word line's AND gate into its shifter would remove
about 130 more devices (8%). Together these cannot reach the factor of 2.5 that
10 minutes at slow on one core needs, so the chip testbench's time stays on the pending
list with four attempts. The clean-clone run of ``.ci/run`` that followed took 51 min
on 8 cores, with 1656 to 1753 s for each chip corner and 915 to 934 s for each calfail
corner, beside seven other runs.

The profile below and the attempts after it were run on copies of the chip testbench in
``build/exp/``, with the whole circuit on transistors and the extracted core, each
ngspice on one thread and up to eight runs at once on 8 cores. ``.option acct`` and
``rusage all`` gave the counts.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - First 800 ns at typ
     - Time points
     - Newton iterations
     - Analysis time
     - Device load
   * - 0.1 ns cap
     - 8,104
     - 18,779
     - 213 s
     - 179 s
   * - No cap (tstep 1 ns)
     - 941
     - 4,254
     - 52 s
     - 46 s

Without the cap the same deck stopped at 865.95 ns with "Timestep too small", every
retry reporting a singular matrix down to a step of 1.25e-21 s. Sparse in place of KLU
stopped at the same time, with every node NaN. To see the failing step itself, a
Verilog-A probe compiled with OpenVAF (a zero current into one node and a
``$display`` of its voltage) was placed on every net of the periphery, so that ngspice
printed every Newton iterate inside a time window. Three failures were followed this
way.

* typ, trapezoidal, 1 ns steps. The last accepted point, 865.95 ns, lies halfway up
  T1's edge (T1 at 0.63 V, the clock inverters of the code latches at mid-rail). The
  first iterate of the next step put the code latch of bit 3 (``xcbl3``, a kit
  dlhq_1, the bit that flips at this trial) at -3.6 kV on the stack node of its input
  gate and -3.3 kV on its storage node, and T1 itself moved down by 1.4 V. Eight
  iterations later the largest node was 1e63 V.
* typ, trapezoidal, 5 ns steps allowed. At 601.5 ns, just after the eight data columns
  of a calibration cycle tripped together (their bitlines have no cell selected and
  charge from the pull-up), the first iterate of a 0.4 ns step carried the last slope
  of a sense latch's feedback node and a Q buffer over the whole step, to -8 V and
  +8 V.
* sf, Gear. At T2 of edge 13 (1389 ns) the whole cascade that T2 starts (hold_n, eval,
  phase, SAEN_B, nine sense latches, DOUT and the Q buffers, and pre_n to PRE) fell
  inside one 0.9 ns step that began while nothing moved. The iterates swung 2 to 5 V
  past the rails for 100 iterations and then diverged.

No node held only by off devices and no device outside its model's range started any of
them. Each failing step contains a cascade of logic that an analog threshold (a
comparator of hf_dly, the sense inverters, PRE's slow edge) starts after a quiet stretch
in which the truncation error let the step grow. The kit's PSP and r3_cmc models are
OSDI builds with no limiting of the voltage step between iterates, and ngspice starts
each retry of a rejected step from the last iterate, so one iterate that leaves the
rails ends the run. The 0.1 ns cap keeps every such cascade spread over many steps.

The bench fuse's ammeter was the one cause inside the circuit that the profile could
mend. The zero-volt source in series with the 1 Ohm intact state made a branch current
that had to settle to abstol through 1 Ohm, which is why the chip and calfail decks
had set abstol to 1 uA, and at 1 uA the truncation error of every femtofarad node in the
kit cells passes unseen. The fuse current is now read as the bench fuse's own source
current (``tb/lib/hf_benchfuse.spice``) and the decks keep the project's abstol of 1 nA. It
did not change the cost with the cap (219 s against 224 s for the first 800 ns).

A fifth, sixth and seventh attempt then tried to run without the cap at every corner.
Each row is the chip testbench, trapezoidal with xmu 0.45 unless Gear is named.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Settings
     - Result
   * - No cap, ammeters removed, abstol 1 nA (old hf_phase, delay 2 ns)
     - Ran through at typ (417 s), slow (388 s) and fs (413 s) with every figure as with
       the cap (typ 256 bits, 49.0 uA). Stopped at fast (864 ns, T1) and sf (652 ns, the
       word-line window closing on PRE's slow edge).
   * - No cap, Gear (old hf_phase, delay 2 ns)
     - Ran through at typ (378 s), slow (427 s), fast (450 s) and fs (451 s), 256 bits at
       each, read peak 63.0 uA at fast. Stopped at sf (656 ns).
   * - No cap, held selects and delay 0.4 ns, trapezoidal or Gear
     - Stopped at sf (889 ns, T2), fs (1151 ns, 1 ns after an edge) and fast (681 to
       881 ns).
   * - No cap, tighter truncation control: trtol 1 (ngspice's own setting with XSPICE),
       chgtol 1e-15 C, abstol 1 pA, itl4 of 5 or 10
     - Stopped at sf between 652 and 4389 ns. trtol 1 with chgtol 1e-15 C had covered
       less than half the run at sf after 15 minutes.
   * - Caps of 0.15 and 0.25 ns (trapezoidal), 0.2 and 0.5 ns (Gear)
     - The trapezoidal caps stopped at typ within 800 ns. Gear with 0.2 ns took 134 s for
       the first 800 ns (against 213 s) and stopped at fast (681 ns) and fs (864 ns).
       Gear with 0.5 ns stopped at fast (52 ns) and sf.

The 0.1 ns cap therefore stays, and the chip testbench's time stays on the pending list
with seven attempts. A deck of hf_phase and hf_dly alone, with sources in place of the
controller and capacitors in place of their loads, ran 3 us without a cap and without a
failure, so the cascades fail only with the whole circuit behind them.

Two cuts that need no change of the circuit were made beside the attempts. The calfail
testbench ran 33 cycles, four read requests after each failed calibration, for two flags
and one peak. It now makes one request after each calibration, at rows 0 and 15 so that
every address bit moves both ways, with a reset of one cycle between them, in 25 cycles
(2.55 us in place of 3.35 us). At fast it gave cal_fail 1 and 0.013 uA, as before, in
12 min beside five other runs. ``make sim`` ran the chip testbench twice at each corner,
because the standby row's extra temperature of 125 C adds a run at every corner that
``signoff sim`` is given. It now passes the corner's own temperature with ``--at``, so
one corner costs one run. The read word-line gates that the earlier attempt counted
among the 130 devices to save became the held selects of R8 (section "Row selects and the
controller's clock-to-output"), 10 devices a select in place of 6. Moving the 16 program
word-line gates into their level shifters would save about 64 of the 1,586 PSP devices,
4% of the load, against the factor of four that the cap costs, so it was not done.

A clean-clone ``.ci/run`` with the held selects, the ammeter-free bench fuses and the
shorter calfail ended in SIGNOFF PASS on both configurations in 52.9 min on 8 cores and
334 CPU-minutes (user and system time). Each chip corner took 1854 to 1907 s, each
calfail corner 731 to 759 s (915 to 934 s before), all beside other runs. An earlier
run of the same change stopped at the powerup testbench, which still read its fuse
currents through the removed ammeters, and that testbench now reads them as the chip and
program testbenches do. The chip testbench at slow alone on one core took 30.8 min
(1846 s of CPU).

The two-cycle margin read, the recalibration and the standby window with the clock
stopped high lengthened the chip testbench from 6.2 to 6.35 us, and the latch testbench
was added. A clean-clone ``.ci/run`` of 31edc90 (2026-12-24) ended in SIGNOFF PASS on both
configurations in 51.8 min on 8 cores and 334 CPU-minutes. Each chip corner took 1819 to
1874 s, each calfail corner 636 to 661 s, each latch corner 323 to 363 s and each thresh
corner 364 to 450 s, all beside other runs.

An eighth attempt tried settings that the earlier ones had not, on copies of the sign-off
chip deck in ``build/speed/`` with the corner header rewritten for each corner, each
ngspice on one thread (2026-12-24). The counts are ngspice's own; CPU is user time.

.. list-table::
   :header-rows: 1
   :widths: 44 56

   * - Settings
     - Result
   * - Gear with maxord 1, no cap
     - Stopped in the first 0.01 ns at fast and fs, and at 589 ns at sf.
   * - itl4 of 100, no cap
     - The failing step ends in a singular matrix, not at the iteration limit: fs stopped
       at 2002 ns with the same counts as without it.
   * - ``cshunt`` of 1 fF on every node (1,534 nodes, 1.5 pF in all, against about
       130 pF of the nodes' own capacitance; it more than doubles the 113 stack nodes of
       the kit cells under 1 fF), no cap
     - Ran through at sf in 470 s, but read a peak of 85.4 uA against 47.5 uA with the
       cap: from 2610 to 2652 ns one fuse carried about 80 uA where the capped run has
       41.7 uA, with every logic output and the code the same. Stopped at slow (1301 ns),
       fs (2002 ns) and fast (3381 ns).
   * - ``cshunt`` 1 fF with xtrtol 3 in place of 7, no cap
     - Stopped at sf (957 ns), fs (3764 ns), typ (4903 ns) and fast (5682 ns).
   * - ``cshunt`` 1 fF with caps of 0.25 and 0.5 ns
     - 0.25 ns ran through at typ in 921 s (256 bits, 49.15 uA against 49.46 uA) and
       stopped at fast (900 ns), fs (1602 ns) and sf (2991 ns). 0.5 ns stopped at fs
       (1465 ns) and fast (5665 ns).

A run without the cap can therefore also end with every bit right and a wrong peak
current, so passing a corner is not enough to trust it. The 0.1 ns cap stays. The capped
run at slow (64,381 time points, all accepted, 159,920 Newton iterations, 1945 s, of which
86% is the loading of the matrix at 10.4 ms an iteration) holds 1,936 OSDI instances: 1,754
PSP devices (hf_phase 546, the row drivers 504, the array 302, the core 170, columns 1 to 7
154, hf_dly 38, the Q buffers 36) and 182 r3_cmc resistors. At the same cap, the 64-row
product with about 1.8 times the devices would take about 58 min at slow for the same
6.35 us, against the 20 min that its plan sets.

Read current at the pull-up edges
---------------------------------

The first whole-chip run at typ read both patterns right but measured 174 uA through an
intact fuse, against the 100 uA limit, in spikes of about 1.5 ns at each clock edge and
each T2. The DC read current is 44 uA. The pull-up units (0.33 um by 9 um, about 1.45 pF
of gate a column) turned on at T2 and off at the clock edge while the selected cell's
read NMOS (MR) conducted, and their channel charge left through S, the bitline and the
selected fuse. PRE (370 Ohm at sf) held the bitline no more firmly than the fuse and MR
(200 to 340 Ohm), so it shielded nothing.

The read order was changed so that no pull-up gate and no RDEN edge occurs while an MR
conducts, and the edges that must occur then are slowed (see the datasheet, section
"Read cycle", and ``doc/design_review.rst``, section "Review of the revised read
sequence"). hf_phase latches the code at T1, after the old word line has fallen and
before the new one rises. RDEN rises at the edge that starts a burst and falls at T1 of
the cycle after it. Every read and program word line reaches its cells through hf_slew,
a 2.8 kOhm rppd, which gives a read word line a time constant of about 2.2 ns. Block runs
of the core with word-line and PRE edges from sources gave 62 uA at fast with a 2.7 ns
word-line constant and 2 ns PRE edges, 102 uA with 0.5 ns PRE edges, and 104 uA with 1 ns
word-line edges.

With the real drivers, the core testbench (``tb/core/core.tcl``, extracted core) then
found two more causes at fast, both at the clock edge.

* SRST was driven from the read phase through a buf_4. In a column that read '1' it
  grounded S and the bitline in 0.2 ns, and seven such columns pulled RDEN down by 0.35 V
  and the pull-up gates by 0.1 V through their gate capacitance. The selected intact
  column saw -76 uA and then +70 uA (83.5 uA peak). SRST now grounds S only while RDEN is
  off, and PRE discharges S through the read switch at PRE's slow edge (80 uA).
* The old word line fell at the edge, while PRE was still off and the whole read
  current flowed in the fuse. MR's gate charge then added about 15 uA at the start of the
  fall. The word line now falls once PRE has started to turn on (64 uA).

Row selects and the controller's clock-to-output
------------------------------------------------

hf_phase gated each row and replica select with the word-line window, ``ROW_C &
wl_en``, where wl_en = wl_on & rden stays high until PRE has risen, 1 to 2 ns after the
clock edge. The routed controller changes its outputs about 0.4 ns after the edge at the
fast corner, so at each change of row the old word line fell before PRE held the
bitline, and the new row's RWL_IN pulsed for about 1 ns onto a bitline that the last row
may have left charged. The benches hid it, because d_cosim's delay of 2 ns and the core
testbench's sources 2.5 ns after the edge put every controller output after PRE had
risen. On a copy of the controller cosimulation deck (``tb/blocks/cosim.sp``, typ,
schematic) with the outputs 0.4 ns after the edge, RWL_IN2 reached 1.21 V 3 ns after the
edge that moved the read from row 1 to row 2, and RWL_IN1 fell 1.5 ns after that edge
instead of 3.1 ns.

Each read select is now set from the controller's row while T1 is high, and its own
feedback holds it until the window closes (RWL_IN = wl_en & (RWL_IN | ROW_C & T1), an
a21oi_1 and a nor2_1). The window takes the read enable latched at T1 (rdenq) in place
of the raw rden, so it stays open past the edge that ends a burst. The word lines
therefore move only with T1 and PRE, for any clock-to-output from 0 to well under T1.
Through a program rdenq stays low, so the selected row never reaches its read word line,
even while PRE is held off and wl_on stays high. A kit latch with reset (dlhrq_1) in
place of each AND gate would do the same with 20 devices a select instead of 10.
hf_phase grew from 438 to 508 PSP devices and hf_top's schematic from 1,516 to 1,586,
where the latches would have made 1,754.

A fresh review of the change worked a reset with the clock stopped low in the middle of a
read: rdenq stays high in its closed latch and wl_on stays high while the clock is low,
so the selected word line stays on for as long as the clock is stopped, where the old
gate dropped it with rden. Taking the raw rden into the window while the clock is low
(a nand3_1 of wl_on, rdenq and rden or clk) clears the selects in reset, but with it the
core testbench stopped with "Timestep too small" at typ, fast and fs, 1.9 ns after a
falling clock edge, where its 0.5 ns step limit had been enough before. The selects
therefore keep the two-input window, and the datasheet asks that the clock run while
rst_n is low, which clears every select, RDEN and the code at the first edge and T1.

The other controller outputs need no holding.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Output
     - Reaches
     - Why its arrival does not matter
   * - cb
     - Pull-up gates
     - Latched at T1, as before.
   * - rden
     - RDEN, SRST, PRE and SAEN_B (through eval)
     - Rises at the edge that starts a burst, when no word line is on and the code is
       off. RDEN and SRST return at T1 through rdenq. At the end of a burst it only
       closes the evaluation window a little earlier, still after the edge. A
       clock-to-output under about 0.1 ns could lift eval for less than that at the
       start of a burst, while no word line is on and no byte is taken. eval keeps the
       raw rden so that PRE is on under reset before any T1.
   * - row with wwl
     - Program word lines
     - Rise together one edge after a program starts and fall together one edge after
       PRE is back on, while rden is low.
   * - pre_off, psel
     - PRE, program switches
     - Program steps, each a cycle away from the others.

The clock-to-output comes from the routed controller of ``make flow``. Its timing script
``flow/hf_ctrl_sta.tcl`` reads ``6_final.odb`` and ``6_final.spef`` with the fast Liberty
(``sg13g2_stdcell_fast_1p32V_m40C``), ``flow/hf_ctrl.sdc`` (0.02 pF on each output), the
propagated clock and the 5% derate, and writes the earliest arrival at every output into
``hf_ctrl_fast_outputs.rpt`` beside its setup and hold reports. The smallest is psel[4] at 0.366 ns, through two clock buffers, its
dfrbpq_1 and a buf_1 output buffer. Of the read selects, row[6] arrives at 0.371 ns,
rden at 0.376 ns and rep at 0.377 ns. The latest output at fast is cb[5] at 0.435 ns,
and at the slow Liberty cb[5] at 1.031 ns. Its bridges add 0.1 ns on the inputs and a
0.5 ns ramp on the outputs. With the recal input and the extend output added, the routed
controller's earliest rising output is rep at 0.362 ns, and extend comes 0.348 ns after
the falling edge (``make flow`` of 2026-12-24), so d_cosim's delay in
``tb/lib/hf_ctrl_cosim.spice`` is 0.36 ns. At 0.34 ns the chip testbench at fast stopped with
"Timestep too small" 1.14 ns after the edge of the first read after calibration (1.251 us),
while copies of that deck to 1.4 us with the delay at 0.4 ns, with hf_phase's clock buffer
shorted to its input as before, or with hf_dly's input ungated, each ran through that edge
(section "Whole-chip convergence").

With the red_fail output added to the controller (held low at 16 rows, so the flow ties it
off), the routed controller's earliest output is psel[2] at 0.364 ns and rep arrives at
0.366 ns, with extend 0.353 ns after the falling edge (``signoff sim signoff/hayfuse.toml
flow``, 2026-12-24). The delay of 0.36 ns therefore stays at or below every output.

The core testbench (``tb/core/core.tcl``) now reads a 20 kOhm programmed bench fuse in row 1
of column 0 between reads of the intact row 0, in both orders, with the controller's
outputs 0.4 ns and 2 ns after the edge. Every run read each intact fuse as '0' and the
programmed one as '1'. The table gives the peak current through the intact fuse, from
``signoff sim signoff/core.toml core`` with the extracted core (run folders
``build/race/runs/core-CORNER``). The row before the change is the same testbench on a
scratch tree holding the old hf_phase, with the extracted core of the typ run
(``build/race/runs/old-typ``).

.. list-table::
   :header-rows: 1
   :widths: 20 15 25 20 20

   * - Corner
     - Code
     - hf_phase
     - Outputs at 0.4 ns
     - Outputs at 2 ns
   * - typ
     - 33
     - before the change
     - 58.9 uA
     - 49.2 uA
   * - typ
     - 33
     - held selects
     - 49.3 uA
     - 49.2 uA
   * - slow
     - 48
     - held selects
     - 37.5 uA
     - 37.5 uA
   * - fast
     - 24
     - held selects
     - 63.9 uA
     - 63.4 uA
   * - sf
     - 32
     - held selects
     - 46.2 uA
     - 46.2 uA
   * - fs
     - 35
     - held selects
     - 51.2 uA
     - 51.0 uA

With the old hf_phase the peak came 1.6 ns after the edge that moved the read from the
intact row to the programmed one, and 57.9 uA came at the edge that ended the burst.
With the held selects the two timings differ by at most 0.5 uA. That is the testbench's
own numerical spread, because at fast the two runs give 63.6 and 63.0 uA at the edge of
350 ns, where no controller output moves.

Latched thresholds
------------------

The specification's thresholds come from DC sweeps, but a read decides at the rising edge
that closes the sense latch. The pull-up is a current source, so S settles toward its DC
level with the bitline's time constant, and near the margin threshold (about 1.5 R_ref)
that constant is 20 to 25 ns against 60 to 70 ns of evaluation. ``tb/latch/latch.tcl`` measures
the latched thresholds: it calibrates by latched trials of the drawn core's replica, then
bisects the resistance of a bench fuse in row 1 of column 0 in transient reads (four
halvings after both ends of a bracket around the DC threshold are proven, 0.3%
resolution), normal at the code and margin at floor(2c/3).

With every read over one cycle, the latched margin threshold sat 3 to 16% above the DC one
(``signoff sim signoff/hayfuse.toml latch``, extracted core, before the change):

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20 18 18

   * - Corner
     - c / m
     - Latched normal, against R_ref
     - Latched margin over DC
     - DC margin ratio
     - Latched margin ratio
   * - typ
     - 33 / 22
     - -1.16%
     - 1.068
     - 1.506
     - 1.591
   * - slow
     - 49 / 32
     - -0.96%
     - 1.158
     - 1.541
     - 1.728
   * - fast
     - 24 / 16
     - -2.04%
     - 1.029
     - 1.505
     - 1.545
   * - sf
     - 33 / 22
     - -2.04%
     - 1.116
     - 1.505
     - 1.635
   * - fs
     - 35 / 23
     - -1.46%
     - 1.041
     - 1.532
     - 1.591

A margin read now evaluates over two cycles, from T2 of its first cycle to the edge that
ends its second (160 to 170 ns). The controller raises extend from a flip-flop on the
falling clock edge, high from the middle of the first cycle to the middle of the second,
and hf_phase keeps eval high while it is (eval = rden & (hold_n | EXTEND_C)), so PRE, SRST
and the latch do not move at the edge between the cycles. extend never changes near a
rising edge, so no edge order rests on the clock-to-output. dout comes one cycle later
than for a normal read, and busy is high for the first cycle. The normal read keeps one
cycle, where the latched threshold lies within 3.3% of the DC one.

With the two-cycle read, a first run at slow gave a latched margin threshold equal to the
DC one (16.58 kOhm) and a latched margin ratio of 1.493 (a copy of the tree before the
clock buffer of hf_phase was mended). The figures of every corner are in the README.

The bench's trials use steps of at most 0.25 ns, with a clock breakpoint every 0.1 ns from
1 ns before to 3 ns after the edge that ends the read. With 0.25 ns steps through the
closing of the latch, the decisions at fast came out in no order over 0.7% of R around
the threshold. A trial that stops with "Timestep too small" is run once more at the chip
testbench's 0.1 ns, and the bench says so.

Read-phase delay gating
-----------------------

hf_dly draws about 37 uA (fast, 125 C) while its input is high, so with the clock stopped
high standby was about ten times the stretch limit. Its input is now the clock gated by
hf_phase, DLY_IN = CLK & NAND3(no read, READY_C, t2_seen), where t2_seen is a kit latch
with reset that T2 sets and the clock's low phase clears. Before ready and in every read
cycle, DLY_IN follows the clock as before. In any other cycle it rises with the edge and
falls once T2 has come, so T1 still clears the code and RDEN latches, and hf_dly then
draws only leakage at either clock level. A first cut that gated the input by rden alone
made T1 and T2 of the first read of a burst lag the edge by the clock-to-output, up to
about 1.5 ns at slow, and cut T1 short after a burst, so it was not built.

Standby current
---------------

In standby the clock is stopped, every word line, read switch and program switch is off,
PRE holds every bitline and SRST every sense node at ground, and the pull-up code is 0, so
only leakage flows. Run ``make standby-split`` to split this current by block and supply at
the standby row's corner (fast, 1.32 V, 3.63 V, bcs passives, 125 C) into
``build/standby/``. The script runs hf_top idle in a transient with the chip testbench's
array, ready high and every other controller output low through 1 kOhm, the clock run for
four cycles and then stopped low or high, and takes every node's level at 2 us. Each block
then runs alone in an operating point with its ports fed at those levels. A block's figure
includes what its inputs draw from a driver at a rail's level. The script fails when a
block's state moves more than 0.1 V from the transient's, or when the blocks' sum misses
the transient's supply current by more than 1%. Outside signoff it writes the corner header
itself from the standby row in ``signoff/hayfuse.limits.toml`` and the ``[spice]`` options
in ``signoff/hayfuse.toml``. With ``-expand hf_phase`` it splits hf_phase by kit cell.

The figures come from ``tclsh tb/standby/standby_split.tcl`` in ``build/standby/fast_temp_125/``
(2026-12-24), with the extracted core and every other block on its schematic, after the
gating of hf_dly's input and the mended clock buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 23 23

   * - Block
     - Count
     - Supply
     - Clock low (nA)
     - Clock high (nA)
   * - hf_phase kit cells
     - 1
     - VDD
     - 1919.3
     - 2012.0
   * - hf_dly
     - 1
     - VDD
     - 39.7
     - 39.7
   * - hf_ls
     - 34
     - VDD, VPP
     - 30.6, 63.5
     - 30.6, 63.5
   * - hf_lsb
     - 8
     - VDD, VPP
     - 7.2, 5.8
     - 7.2, 5.8
   * - hf_slew, array cells
     - 33, 1
     - none
     - 0.0, 0.05
     - 0.0, 0.05
   * - hf_core
     - 1
     - VDD
     - 307.2
     - 307.2
   * - hf_pre
     - 2
     - VDD
     - 0.0
     - 0.0
   * - hf_psw
     - 2
     - VPP
     - 68.9
     - 68.9
   * - hf_colio
     - 7
     - VDD, VPP
     - 1076.6, 241.2
     - 1076.6, 241.2
   * - Output buffers
     - 9
     - VDD
     - 165.6
     - 165.6
   * - Total
     -
     - VDD, VPP
     - 3546.2, 379.4
     - 3638.9, 379.4

In both clock states the blocks' sum equals the idle transient's supply current to
0.3 nA. Before the gating, hf_dly drew 37.3 uA with the clock stopped high, and the total
was 41.1 uA. With the clock stopped high the kit cells of hf_phase that see the clock
(its buffer, the phase gates and the t2_seen latch) leak 93 nA more than with it stopped
low, so the standby current is 2.4% higher there.

At ff and 125 C an off thin-oxide device leaks 45 to 50 nA for each micrometre of width,
even at L = 0.5 um, and the standby current follows the thin-oxide devices that have VDD
across them:

* hf_phase's kit cells draw 1.92 uA (49%). Before the gating they drew 1.82 uA, of which
  the seven dlhq_1 latches took 0.39 uA, the seven pull-up code drivers 0.33 uA (0.25 uA
  in the three inv_16), the 16 and2_1 program word-line gates 0.29 uA and the ten buf_1
  0.20 uA.
* The nine sense stages and their pull-ups draw 1.38 uA (35%). Of the 147 nA in a stage,
  97 nA is the sense inverter's 2 um NMOS, which is off with its input grounded by SRST.
* The nine hf_psw draw 0.31 uA from VPP (8%), 24.6 nA of channel and 9.9 nA of drain
  junction each. The output buffers draw 0.17 uA, the shifters 0.11 uA and hf_dly 0.04 uA.

The shifters, program switches, precharge, slew resistors and hf_dly were left unchanged,
because none of them leaks by a design choice. hf_psw's width over length is set by the
program current (10.72 mA at slow against 10 mA). At the same ratio, L = 0.6 um leaks
31.9 nA in place of 34.5 nA (an operating point of the device alone), at the cost of 20%
more width and drain capacitance on every bitline. hf_ls draws 0.90 nA from VDD through an
input pull-down that is already two devices in series. It draws 1.87 nA from VPP, of which
1.56 nA is the off 16 um output PMOS that sets the edge into 1 pF. With its input low,
hf_dly draws 39.7 nA, of which 12.6 nA is gate current in the two timing capacitors, which
hold VDD across their oxide while their ramps are reset.

A 2 um NMOS footer gated by SAEN under each sense inverter's NMOS would cut a stage from
147 nA to 54 nA (0.83 uA over nine stages), and raise the trip by 8 mV at fast and 3 mV at
slow, which calibration absorbs because the replica has the same stage (a copy of hf_sense
run alone on its schematic). It needs the core redrawn and was not built, because with
hf_phase's kit cells alone at 1.92 uA the stretch row cannot be met while they stay
powered in standby.

Clock buffer of hf_phase
------------------------

hf_phase buffered its clock input CLK onto an inner net named clk, which ngspice, not
telling case apart, took for the port itself. The buffer drove its own input, the phase
gates saw the raw clock, and about 30 nA of the buffer's leakage flowed into the clock pin
(found by ``make standby-split``). The inner net is now clkb.

Bench fuses after the margin read
---------------------------------

The chip testbench switches its bench fuses to the inverse pattern after the margin read.
Switched 10 ns after the edge that ends that read, a fuse of row 15 changed while the row's
word line was still falling at slow, and 85 uA went through the weak 12 kOhm cell as its
resistance dropped to the intact value. The switch now starts 25 ns after that edge, when
the word line is off and the bitline discharged.

Level-shifter leakage
---------------------

A shifter's input inverter leaked 3.4 nA from VDD in each of 42 level shifters while
idle. Its pull-down is now two devices in series, which cuts the VDD leakage of the row
drivers from 144 nA to 38 nA at fast and 125 C with unchanged delays.

Read-phase delay
----------------

The first hf_dly detected its RC nodes with a kit inverter whose VDD pin was tied to its
output, used as a bare NMOS, which is no kit cell as drawn, and its taps moved by -45% and
+60% where passives and transistors cross. The taps now come from a ramp of an rppd into
a PMOS gate capacitor, compared against a fraction of the same drive taken from an rppd
divider, so the delay is R C ln(1/(1-k)) and follows neither the supply nor the
transistors. Gate oxide replaced cap_cmim for the timing capacitors, because cmim and
rppd move together with the passive corner and no RC then fits T2's window (0.80 to 1.23
of typical against the 1.33 allowed). An NMOS gate capacitor leaked 490 nA per 100 um2 at
fast and 125 C, so the capacitors are PMOS in inversion. A resistor-loaded second stage
lagged 6 ns and was replaced by a current-source load. With T1 on the same ramp at
k = 0.11, the input pair ran out of headroom at 1.08 V, so T1 has a ramp of its own.
Left floating on leakage while IN is low, the comparator bias node stalled whole-chip
transients, so a small PMOS now holds it at VDD.

Pull-up width and the code window
---------------------------------

With 0.3 um units the calibrated code was 21 with ff devices and wcs passives and 63
with ss devices and bcs passives, by a DC search. The second has no headroom, and one
code more would raise cal_fail on a good die. The units are now 0.33 um wide, which
centres the window: 20 to 58 over the corners and their crossings (``doc/crossings.rst``).

Whole-chip convergence
----------------------

The chip, thresh and calfail testbenches stopped with "Timestep too small" at most
corners once the revised read phases were in, at times that moved with every change of
options or circuit. The block benches, the program bench at the five corners and the core bench, which hold
the same phase logic, delay and level shifters, ran through; the program bench stopped
once, at the slow_cold crossing (``doc/crossings.rst``).

What the runs showed, on copies of the sign-off decks in ``build/``:

* With ``set ngdebug``, the first sign of a failure is KLU reporting the matrix singular
  on the first attempt of the failing step; every retry at a shorter step is singular
  too, down to 6e-21 s, and the node values after it are of order 1e51 V. One Newton
  iteration that strays far from the solution leaves the start point of every retry
  there, so a single failed step ends the run.
* The failing steps fall on the circuit's fastest regenerative events: a level shifter
  flipping 1.5 ns after a clock edge (the word-line window closing once PRE rises) and at
  T1, hf_dly's comparators at T1 and T2, the sense latches at T2, the first nanoseconds after
  a falling clock edge, and the power-up ramp. Each followed a step of 0.4 to 5 ns.
* None of these removed it: the controller replaced by recorded PWL sources (same failure
  at the same time, 651.48 ns); a 1 nF decoupling capacitor on each supply (same time);
  every rppd, rsil and rhigh replaced by an ideal resistor (4 of 4 runs failed); the
  replica's dummy cells or hf_slew removed; Gear of order 1 or 2, trapezoidal with xmu
  from 0.2 to 0.5; Sparse in place of KLU; abstol from 1e-12 to 1e-6, vntol to 1e-4,
  chgtol to 1e-14, itl4 to 40, rshunt, pivrel, gmin. Each changed where the run stopped.
* Runs whose reltol differed by 1.3% from one another gave an independent draw each.
  With 5 ns steps 1 to 3 of 4 calibration runs (1.45 us) ran through; with 0.25 ns,
  7 of 8; with 0.1 ns, 7 of 7, at the three hardest corners as well. The chip bench
  (6.2 us) at 0.25 ns still stopped at typ, fast, sf and fs (slow was stopped unfinished),
  at T2 or just after a falling edge.

The fix is a maximum time step of 0.1 ns in the chip, thresh and calfail testbenches.
The chip and calfail decks first also needed abstol at 1e-6 A, because at 1e-9 A the chip
bench stopped at 2.0 us on the current of a bench fuse's ammeter, which in series with the
1 Ohm intact fuse must settle to 1 nV where the node tolerance is 10 uV. The bench fuse
now has no ammeter, and its current is read from its own source, so every deck keeps
abstol at 1e-9 A (section "Simulation time"). Node voltages keep reltol 1e-3 and vntol
10 uV.

With the cap, the chip bench read both patterns at all five corners (extracted core), and
calfail (slow, fast, sf) and the calibration run of thresh (slow, fast, sf and four
perturbed runs at typ) ran through. The cost is time (section "Simulation time").

Threshold testbench
-------------------

thresh gave no figure at any corner. It expanded ``$ROOT`` only in the deck that it wrote,
so the included controller netlist passed a literal ``$ROOT`` to ivlng, which loaded
nothing and said only "mismatched XSPICE/co-simulator input counts: 21/0". ngspice also
lower-cases quoted paths, so a clone path with capitals would fail the same way. Every
include is now copied into the run folder with ``$ROOT`` expanded, the controller image
is copied under a bare lower-case name, and that warning fails the run. Its ``wrdata``
wrote into the project root, where the corners overwrote one another, and now writes in
the run folder. ``linearize`` padded an aborted run with zeros, which would have given a
standby current of 0, so the post scripts refuse a run whose data ends early.

Drawn core
----------

The layout script met these failures on its way to a clean DRC and LVS.

* LVS found 0.33 um units in the schematic against 0.3 um in the layout after the
  pull-up was widened. The unit width is a variable at the top of the script.
* The kit generator's unused gate-contact pads (0.042 um2) broke M1.d. Sense devices
  now get only the contact that is strapped.
* The array's top VDD bar sat 0.15 um from the top dummies' gate contacts (M1.b). It is
  now placed from the unit width.
* Via-stack Metal2 pads across 0.6 um tracks left 0.2 um gaps (M2.b). The pads now lie
  along the track.
* Procedures named ``snap`` and ``port`` replaced Magic's own commands of those names.
* Magic's ``plot pnm`` draws nothing in batch mode, so the picture is rendered with
  KLayout.

Model and logic
---------------

The logic testbench counted five program-order errors on a correct pulse. The model
counted each new hazard with ``$countones`` of an expression (the hazards less those
already seen), which Icarus 13 miscounts even when both vectors are zero. The model now
assigns the onsets to a named vector first and counts that, and the testbench gives no
failure in 198 checks.

signoff fails a negative figure that meets a lone maximum only by its sign, so the model
testbench prints err_pct as the magnitude of the model's error and err_signed_pct beside
it.

At 40% utilisation the stock flow's detailed router needed 19 iterations and 141 s to
clear one violation on the controller. At 50% it converges in three, and the flow takes
about 2 minutes.

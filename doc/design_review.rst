Design review
=============

This table keeps every case that the reviews of the plan found, with its severity, the
fix that went into the design (or the reason for none) and the test or run that covers
it. Severity is high where a limit of the specification or a fuse is at stake, medium
where a figure loses its margin, and low where only a record or a test is affected.
A case whose figure is still missed stands on the pending list (``signoff/pending``)
and is marked open here.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - A code window of 24 to 60 is narrower than the pull-up's slow-to-fast spread, so
       the cal_fail guard would block reads at slow or fast.
     - high
     - The window is 20 to 63, with the unit sized for a code near 35 at typical.
       cal_fail is raised only when no code reads '1' or the code is below 16.
     - ``thresh`` prints the code at every corner (row cal_code).
   * - O2
     - The peak read current at fast is near 99 uA with a trip point of 0.5 VDD and a
       grounded-S ratio of 1.3.
     - high
     - Trip point at or below 0.47 VDD and a grounded-S ratio of at most 1.15.
     - ``chip`` read_peak_ua at every corner; the hf_pullup and hf_sense block decks.
   * - O3
     - A model that takes its code from DC tables misses the latched decision by a code
       step.
     - medium
     - The model carries the bitline's settling, fitted from block simulations, and
       takes the replica's decision at the latch edge. At slow and sf the latched code is
       one above the DC code, and the model's code follows it.
     - ``model`` at every corner (row model_match, project row code_diff).
   * - O4
     - The bitline is near 1.3 pF, so 40 ns of evaluation leaves the latched decision
       off the DC one, and a precharge sized for 0.7 pF leaves 59 mV.
     - high
     - hf_pre is sized for 1.3 pF at sf, and evaluation runs from T2 (30 to 40 ns) to
       the next edge, at least 60 ns.
     - hf_pre block deck at sf; ``thresh`` compares the controller's code with the DC
       search.
   * - O5
     - Wiring of the program path had no budget and no resistance in the schematic.
     - high
     - 15 Ohm of estimated wiring to cell (15, 7), in the array netlist and hf_top.
     - ``program`` at slow (row program_current).
   * - L1
     - With VPP up and VDD at 0, every level shifter settles by mismatch and may program
       a fuse. A calibration during a VPP ramp picks a wrong code.
     - high
     - Each hf_ls holds its off state from VPP alone. rst_n must stay low until both
       supplies are in range (a rule of the datasheet).
     - ``powerup`` at every corner (project row fuse_peak_powerup).
   * - L2
     - A shorted reference drives the search to code 63, and every later read sends
       about 256 uA into an intact fuse.
     - high
     - cal_fail also blocks reads (RDEN and every word line off, dout zero). An open
       reference, giving a code below 16, raises it too.
     - ``calfail`` (project rows calfail_flag and calfail_peak); the controller
       testbench.
   * - L3
     - Peak read budget at fast, as O2.
     - high
     - As O2.
     - As O2.
   * - L4
     - The model's agreement on the calibrated threshold cannot fail, whatever its table
       holds.
     - medium
     - Project rows code_diff (the model's code within one of the transistors') and
       mid_err_pct (its threshold at code 32 within 5%).
     - ``model`` at every corner; the planted fault ``tests/faults/pullup_unit_width.patch``
       (the schematic's pull-up unit at 0.30 um, the drawn core at 0.33 um) moves the
       model's table and fails code_diff.
   * - L5
     - After a program pulse the bitline sits near VPP and S could see 2.6 V. The margin
       pin was never exercised through the controller.
     - high
     - S has its own reset (SRST) whenever RDEN is off. PRE holds the bitline for a cycle
       before RDEN rises after programming. ``thresh`` takes the margin code from the
       controller.
     - ``chip`` blows the pulsed fuse to 100 kOhm and reads its row with margin low and
       high (project rows thin_oxide and margin_read).
   * - B1
     - A 40 ns evaluation at slow makes calibration land 5% high.
     - high
     - As O4.
     - ``thresh`` at slow.
   * - B2
     - Peak read budget at fast, as O2.
     - high
     - As O2.
     - As O2.
   * - B3
     - hv devices at minimum length leak 1.0 to 1.5 uA for each unselected fuse at fast
       and 125 C.
     - high
     - hv devices with VPP across them are drawn at 0.6 um (NMOS) and 0.5 um (PMOS).
     - ``program`` at fast and 125 C (row unselected_leak); ``chip`` standby_ua.
   * - B4
     - The code window has no margin, as O1.
     - high
     - As O1.
     - As O1.
   * - B5
     - Two power-ups of 10 us make the chip bench take 7 to 30 minutes a corner.
     - medium
     - One power-up with a 100 ns ramp, the inverse pattern by switching the bench
       fuses, and no planted fault aimed at a chip row.
     - ``chip`` at slow on one core. Still open after seven recorded attempts: with the
       0.1 ns step cap of R3 the chip bench takes about 24 min at slow, short steps
       only in the active windows of each cycle stopped at some corners, 9% fewer
       devices (W1) saved 10%, and runs without the cap or with larger caps stopped at
       some corner (R12; listed in ``signoff/pending`` as chip_slow_time).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - While cell (15, c) is programmed at fast, 3.63 V and 125 C, about 17 mA raises
       the row's shared VSS rail. PRE, which held the seven other bitlines at ground,
       then drives each neighbour's intact fuse through its MP far above 1 uA.
     - high
     - PRE is turned off in every column once WWL has risen and before PSEL_B falls,
       and turned on again after PSEL_B rises (controller output pre_off). The row's
       VSS rail is shared by the row's eight MP sources in the array netlist.
     - ``program`` at fast and 125 C (row unselected_leak), with the rail shared.
   * - S2
     - Calibrated at fast with VDD at 1.08 V and read with VDD at 1.32 V, the pull-up
       sends 104 to 122 uA into an intact fuse.
     - high
     - The sense trip sits near 0.35 VDD, so the pull-up's current at the trip point
       grows less with VDD than the case assumed. A DC run calibrated at 1.08 V and read
       at 1.32 V gives 70.5 uA at fast (schematic), so no change was needed.
     - ``vddstep`` (project row read_peak_vdd_step, at most 100 uA), every corner.
   * - S3
     - A read requested at the edge where pgm falls cannot be served before the bitline
       has recovered, and no pin said so.
     - medium
     - Output busy, high from the start of a program sequence until the recovery cycle
       ends. Requests are accepted only at an edge where busy is low.
     - ``chip`` holds rd high from the edge where pgm falls and reads at the first
       edge with busy low (row margin_read); the controller testbench.

Review of the first cut
-----------------------

The first cut, landed with the whole circuit working at typical, was reviewed from a
clean clone (``.ci/run`` with an empty HOME), its netlists and the waveforms of a core
read bench at typ. Figures below name their run; "schematic" and "extracted" say what
stood in for the core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Peak read current 174 uA at typ and 204 to 211 uA at slow, fs and fast at 125 C,
       in three spikes through the selected intact fuse: MR's channel charge at T1, the
       pull-up turning on at T2, and the pull-up turning off together with the word
       line at the clock edge. PRE held the bitline no more firmly than the fuse and MR.
     - high
     - The read sequence was reordered and reviewed again (next table): the code is
       latched at T1 while no word line is on, RDEN switches only between word lines,
       every word line reaches its cells through hf_slew (2.2 ns), PRE has slow edges,
       the old word line falls only after PRE has started to turn on, and SRST grounds
       S only while RDEN is off. ``tb/core/core.tcl`` measures over whole cycles, from the
       first edge on.
     - ``core`` bench (row core_read_peak, extracted core, all five corners); ``chip``
       read_peak_ua. The core bench gave 63.7 uA at fast, 49.2 uA at typ and 37.4 uA
       at slow (extracted), and 55.4 uA at its worst crossing (``doc/crossings.rst``).
   * - R2
     - The thresh bench gave no figure at any corner: ``$ROOT`` was expanded only in
       its top deck, so ivlng loaded nothing, and its ``wrdata`` wrote into the project
       root, where the corners overwrote one another.
     - high
     - Every include is copied into the run folder with ``$ROOT`` expanded, the
       controller image is copied under a bare name, "mismatched XSPICE" in the log
       fails the run, and every file is written in ``$SIGNOFF_DIR``.
     - ``thresh`` at every corner; ``make test`` (the measurement tests of
       ``tb/lib/hfmeas.tcl``).
   * - R3
     - The chip bench at fast and sf and the calfail bench at slow, fast and sf stopped
       with "Timestep too small".
     - high
     - A single failed Newton step at one of the circuit's fast regenerative events
       (level shifters, comparators, latches) left every retry singular. The chip,
       thresh and calfail decks now cap every step at 0.1 ns (``doc/design_notes.rst``,
       section "Whole-chip convergence", with what else was tried).
     - ``chip``, ``thresh`` and ``calfail`` at every corner. Copies of the chip deck ran
       through at all five corners with the extracted core: 256 bits, 9 cycles, peak
       read current 42.6 to 64.1 uA.
   * - R4
     - Standby 4.48 uA at fast and 125 C and 1.22 uA at fs (stretch, under 1 uA).
     - medium
     - Measured block by block and supply by supply (then with a block deck, now with
       ``make standby-split``): the
       phase logic's kit cells draw 2.06 uA at fast and 125 C, each sense stage 148 nA,
       the program switches 310 nA from VPP. The level shifters' input pull-downs are
       now stacked (144 nA to 38 nA) and hf_dly's bias node is held while idle.
       Footers on the sense stages and on the code drivers would take about 0.8 uA more
       and were left out: the first delays the latch, the second is not a kit cell as
       drawn. The stretch row stays unmet.
     - ``chip`` standby_ua: 3.90 uA at fast and 125 C and 0.916 uA at typ and 125 C
       (schematic, whole circuit).
   * - R5
     - hf_dly used a kit inverter with its VDD pin tied to its output as a bare NMOS,
       and its taps moved by -45% and +60% where passives and transistors cross.
     - medium
     - hf_dly is built from kit devices: rppd ramps into PMOS gate capacitors,
       compared with a fraction of the same drive taken from an rppd divider, so the
       delay is R C ln(1/(1-k)).
     - ``tb/blocks/dly.sp`` at the five corners, the four crossings and six supply
       variants: T1 14.1 to 18.0 ns, T2 30.9 to 39.0 ns (``doc/crossings.rst``).
   * - R6
     - Estimated wire loads were drawn as cap_cmim, which follows the capacitor corner
       and is no wire.
     - medium
     - Wire estimates are plain capacitors (S in hf_colio, the bench bitline); the
       drawn core carries its own extracted wiring and no estimate.
     - LVS of the core (``signoff run signoff/core.toml``); the netlists.
   * - R7
     - CI took 27.7 min on 8 cores and 147 CPU-minutes; the chip bench took 15 to 25
       min a corner.
     - medium
     - Not met. The 0.1 ns step cap that R3 needs makes the chip bench take about
       30 min a corner (1853 to 1889 s, five corners together on 8 cores), so CI takes
       45 to 51 min on a clean clone with the model, logic and flow benches in it
       (2026-12-23; 1656 to 1753 s a chip corner in the last, with the single-output
       level shifters).
       Short steps only in the active windows took the chip bench at slow to 792 s but
       stopped four of six corners. Listed as chip_slow_time in ``signoff/pending``; the times are
       in ``doc/design_notes.rst``, section "Simulation time".
     - ``.ci/run`` on a clean clone.

Review of the revised read sequence
-----------------------------------

The reordered read sequence (R1) was reviewed before it was built by a reviewer who saw
only the specification and the changed plan, and who worked each case at its worst
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The level shifters' delay (up to 5.7 ns) and a slow word-line edge could leave
       the old word line on when the new one rises, or the new one short of its level
       at T2.
     - high
     - The word line's time constant is 2.2 ns (hf_slew, 2.8 kOhm rppd); the old word
       line falls after PRE has started to rise; level-shifter delays were measured at
       2.0 to 5.5 ns. At slow the old word line is below 0.7 V 7.7 ns after the edge,
       before T1 (14 ns or later).
     - ``tb/blocks/ls.sp`` and the ``core`` bench at every corner and crossing.
   * - V2
     - Taking RDEN from a latch clocked by T1 could switch it while a word line is on.
     - high
     - RDEN rises at the edge that starts a read, when no word line is on, and falls
       at T1 of the first cycle that is not a read, after the old word line has
       fallen.
     - ``core`` bench (reads over whole cycles from the first edge).
   * - V3
     - The sense trip moves with the code, so a window of trip points could break the
       calibration's assumption of one threshold per code.
     - medium
     - Trip points measured at 0.32 to 0.40 VDD over the corners and crossings, for
       codes 20 to 58.
     - ``tb/blocks/pullup_sense.sp`` at every corner and crossing.
   * - V4
     - 60 ns of evaluation leaves about 2% of the bitline swing unsettled, which moves
       the latched threshold off the DC one.
     - medium
     - Accepted: the latched code lies one above the DC one at slow and at sf (49
       against 48, 33 against 32). With the extracted core in the calibration run the
       threshold is -4.06% at slow and -4.54% at sf, inside the 10% limit and the 5%
       stretch; on the schematic core it was -6.0% at slow (code 50).
     - ``thresh`` at slow (normal_err_pct).
   * - V5
     - Word-line edges during programming could push more than 100 uA through an
       intact fuse of the selected row.
     - medium
     - The program word lines also reach their cells through hf_slew; the charge of a
       program edge is about 0.3 pC.
     - ``program`` at every corner (row unselected_leak).

Cost of the whole circuit and the mismatch run
----------------------------------------------

These cases were found while counting where the chip testbench spends its time and
while checking which view of the core each run simulates.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - Every level shifter had both output stages, so each of the 42 drove one 1 pF
       buffer that nothing used. That was 168 transistors and 42 MIM presets of area,
       a VPP shoot-through at every edge of an unused buffer, and 9% of the PSP devices
       that the chip testbench loads at every iteration.
     - low
     - hf_ls keeps only the OUT stage (word lines and RDEN) and hf_lsb only the OUTB
       stage with both presets (PSEL_B). Delays into 1 pF fell slightly, to 2.0 to
       5.5 ns.
     - ``tb/blocks/ls.sp`` at the five corners and four crossings; ``powerup``,
       ``program`` and ``chip`` at every corner.
   * - W2
     - The mismatch run built every column from hf_colio, so neither its replica nor its
       column 0 was the drawn core, and the DC sweeps of thresh and model used a
       schematic column 0 as well.
     - medium
     - The DC threshold decks place one hf_core for the replica and column 0, with their
       precharge and program switches, and hf_colio for columns 1 to 7. A bench that
       lists the core's layout sweeps its extraction.
     - ``mismatch`` (rows thresh_mismatch and mismatch_extracted), ``thresh`` and
       ``model`` at every corner.

Second review of the built design
---------------------------------

A clean clone of the landed design, signed off on both configurations, was run through
``.ci/run``, its netlists and benches read, and a transient read of fuses near the
thresholds run at five corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R8
     - The row and replica selects reached the read word lines through ``ROW_C &
       wl_en``, and wl_en stayed high until PRE had risen. The routed controller
       changes its outputs 0.37 ns after the edge at the fast Liberty, so the old word
       line fell before PRE held the bitline and the new row's word line pulsed onto a
       bitline that the last row may have charged. d_cosim's 2 ns delay hid it. The
       core testbench with the old hf_phase and the controller's outputs at 0.4 ns gave
       58.9 uA at typ against 49.2 uA at 2 ns.
     - medium
     - Each read select is set from the controller's row while T1 is high and holds
       itself until the window closes, and the window takes the read enable latched at
       T1. The word lines move only with T1 and PRE. d_cosim's delay is the flow's
       fastest clock-to-output, 0.4 ns (``hf_ctrl_fast_outputs.rpt`` of ``make flow``).
       Closed.
     - ``core`` at the five corners, reading a 20 kOhm fuse and an intact one both ways
       round at 0.4 ns and 2 ns (project row core_read_peak_fastctl, 37.5 to 63.9 uA);
       ``tb/blocks/cosim.sp`` (order_ok, glitch_ok); ``chip`` at every corner.
   * - R9
     - The thresholds are DC, but a read decides at the latch edge. A transient read at
       slow with margin high read a fuse of 1.65 R_ref as intact, a latched margin
       ratio above 1.60.
     - medium
     - A transient search of a bench fuse (``latch``) measured the latched margin ratio
       at 1.728 (slow), 1.635 (sf), 1.591 (typ and fs) and 1.545 (fast) with one cycle of
       evaluation: at the margin code the bitline settles too slowly for 60 to 70 ns. A
       margin read now evaluates over two cycles. The controller's extend output, from a
       falling-edge flip-flop, holds hf_phase's evaluation open across the edge between
       them, and dout comes one cycle later. Closed.
     - ``latch`` at the five corners, project rows latch_normal and latch_margin_ratio;
       the controller's testbench and ``logic`` (margin reads over two cycles).
   * - R10
     - Calibration holds from power-up, so a die calibrated at 1.32 V and -40 C and read
       at 1.08 V and 125 C fails a margin read of a 20 kOhm fuse.
     - medium
     - A rising edge of the new input recal reruns the calibration without a reset
       (ready falls, reads and programs wait, cal_fail is judged again). The datasheet
       states that a margin read follows a calibration at its own supply and
       temperature. Closed.
     - The controller's testbench (recalibration cases); ``model`` at every corner,
       project row model_recal: the model calibrated at the corner and moved to the far
       end of the range is 28 to 61% off before a recalibration and within 2.5% after.
   * - R11
     - With the clock stopped high, hf_dly's divider, bias and comparators stay on,
       about 45 uA.
     - medium
     - hf_dly's input is gated in hf_phase. Before ready and in read cycles it follows
       the clock as before, and in any other cycle it falls once T2 has come, so hf_dly
       draws 40 nA with the clock stopped at either level. Closed.
     - ``chip`` standby with the clock stopped low and high; ``make standby-split``.
   * - R12
     - Standby at fast and 125 C is 3.90 uA against the 1 uA stretch row, and the chip
       testbench takes 24 to 31 min a corner, so ``.ci/run`` took 51 to 55 min on 8
       cores and about 340 CPU-minutes.
     - medium
     - The cost was profiled and its failing step followed iterate by iterate
       (``doc/design_notes.rst``, section "Simulation time"). The step that needs the
       0.1 ns cap is any step that holds a logic cascade started by an analog
       threshold, which the kit's OSDI models, with no limiting, cannot recover from.
       The bench fuse's ammeter, which forced abstol to 1 uA, is gone. Seven attempts
       to run without the cap, or with a larger one, stopped at some corner. calfail
       now runs 25 cycles in place of 33, and ``make sim`` runs one corner once. Open:
       the cost stays on the pending list (chip_slow_time). The standby current was
       split by block and supply (``make standby-split``, section "Standby current" of
       ``doc/design_notes.rst``): hf_phase's kit cells draw 1.9 uA and the nine sense
       stages 1.4 uA at fast and 125 C, each at the kit's floor for its size, so the
       stretch row stays missed.
     - ``chip`` at slow alone on one core; timed ``.ci/run``; ``make standby-split``.
   * - R13
     - The datasheet put the DC threshold within one code step of the reference; at
       slow and sf it lies 1.5 to 2 steps under.
     - low
     - The sentence now says this of the latched threshold. Closed.
     - ``thresh``, ``latch``.

Review of the held row selects
------------------------------

The change of R8 was reviewed by a reviewer who saw only the specification, the plan and
a description of the change, and who worked each case at its worst corner by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - If the controller raised pre_off at the edge where rden falls after a read, PRE
       could not rise, wl_on would stay high and rdenq would hold the last row's word
       line and RDEN on with no precharge until T1, and S, the code and RDEN would then
       switch while the cell conducts.
     - high
     - No change needed. The controller drops rden at the edge that leaves IDLE, raises
       the row and wwl one edge later (PGM_RDEN_OFF) and pre_off one edge after that
       (PGM_WWL_ON), so PRE rises at the first edge as at any end of a burst. The model
       counts pre_off while its read-switch line is on as a program-order error.
     - ``chip`` at every corner, whose program starts at the edge after the last
       checkerboard read; ``logic`` (program-order errors).
   * - H2
     - The old word line now falls only after PRE has risen, so with T1 at its 12 ns
       minimum, a 5.5 ns level shifter and a slow PRE edge, the last row's cell may still
       conduct a little when the code latches switch at T1.
     - medium
     - T1 is 14.1 ns or later over the corners and crossings and PRE rises in about
       2.8 ns (typ), so the old word line is near 0.3 V by T1 at slow. The peak read
       current with the code changing at T1 in a burst on one row (margin read after a
       normal one) stays under the limit at every corner.
     - ``core`` at the five corners (reads at code, code, margin code and code, and the
       programmed and intact rows in both orders): 37.5 to 63.9 uA.
   * - H3
     - An asynchronous reset with the clock stopped low in the middle of a read leaves the
       selected word line, RDEN and the code on, because rdenq stays high in its closed
       latch and wl_on stays high while the clock is low. A power-up with the clock low
       and rdenq coming up high could do the same.
     - low
     - A rule of the datasheet: the clock must run while rst_n is low. The first edge
       and T1 then clear every select, RDEN and the code. Taking the raw rden into the
       window while the clock is low would clear the selects without the rule, but
       stopped the core testbench at three corners (``doc/design_notes.rst``, section
       "Row selects and the controller's clock-to-output"), so it was not kept.
     - ``chip`` (the clock runs from power-up through reset); no bench stops the clock in
       reset.

Review of the two-cycle margin read, the gated read-phase delay and recalibration
---------------------------------------------------------------------------------

The changes that close R9 to R11 were reviewed before they were built by a reviewer who
saw only the specification, the plan and a description of the changes, and who worked
each case at its worst corner by arithmetic (V1 to V4). The changes were revised after
that review, and the revised form was reviewed once more in the same way (W1 to W5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A recalibration taken during a program would drop ready with the program switch
       on, and RDEN could then rise onto a bitline at VPP.
     - high
     - Not reachable. A recalibration is taken only in the idle state with busy low, and
       busy covers the program and the cycle of precharge after it.
     - Controller testbench: a recal rising during a program is taken after busy falls.
   * - V2
     - With hf_dly's input following rden, T1 and T2 of the first read of a burst lag
       the edge by the clock-to-output, and its evaluation shrinks to about 58.5 ns at
       slow.
     - medium
     - hf_dly's input rises with every edge as before and is cut only once T2 has come in
       a cycle with no read, so the read timing does not move.
     - ``core`` and ``latch`` at the five corners; ``chip``.
   * - V3
     - The margin read's later dout was not in the pin table, and the chip testbench's
       margin check read a byte that the normal read gives too.
     - low
     - Pin table and timing diagrams in the datasheet. Row 15 holds a weak programmed
       fuse of 12 kOhm, which reads '1' in a normal read and '0' in a margin read, and
       the chip testbench takes the margin byte at the third edge.
     - ``chip`` margin_ok at every corner.
   * - V4
     - A one-cycle recal during a margin read would be lost, and a recal held until
       ready would run twice.
     - low
     - A rising edge of recal sets a pending request, which is taken at the first idle
       edge. A recal held high counts once. extend comes from a falling-edge flip-flop,
       which also removes a hold race at the edge inside the margin read.
     - Controller testbench: recal during a margin read, recal held for 20 cycles, reset
       with a recal pending.
   * - W1
     - A pgm raised while the controller was busy or recalibrating started the program
       late and ended it on time, so the fuse received part of its pulse.
     - high
     - A program starts only at the edge where pgm is first seen high and can be taken.
       A pgm that rose earlier is ignored until it falls, so a pulse is applied whole or
       not at all.
     - Controller testbench: pgm raised during a recalibration and during a margin read
       starts no program.
   * - W2
     - A pending recalibration taken ahead of a read dropped that read without a flag.
     - medium
     - A read or program requested at the same edge goes first, and the recalibration
       waits for an idle edge with no request.
     - Controller testbench: read ahead of a recal.
   * - W3
     - Not introduced by these changes: with the clock held low while rst_n is low,
       rdenq, the code latches and the select loops of hf_phase keep their power-up
       state, which can leave a word line, RDEN and a large code on (H3).
     - high
     - Open. The datasheet rule stands that the clock must run while rst_n is low. A
       reset of rdenq and the code latches needs a reset from the controller whose
       release cannot race the end of calibration, and was not built in this round.
     - None; no testbench holds the clock low in reset.
   * - W4
     - No testbench would see a margin read that still ended after one cycle.
     - low
     - ``latch`` reads the margin threshold in transient over the two cycles and gives
       1.728 at slow with one cycle, so its row fails on a one-cycle read.
     - ``latch`` (latch_margin_ratio at every corner).
   * - W5
     - In reset, ready is low, so hf_dly runs with the clock stopped high.
     - low
     - Open. Reset is not standby here. Dropping READY_C from the gate needs the resets
       of W3.
     - None.

Review of the 64-row plan
-------------------------

The plan of hayfuse64 was reviewed before it was built by a reviewer who read the
specification, both plans and the netlists of hayfuse (P1 to P5). hayfuse64 is being
built now, and the cases stay open until their runs on transistors exist. A case whose
part is built says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test
   * - P1
     - A burst that changes segment (row 15 then 16, record 0 then record 1 at every
       power-up, a row next to a repaired one) moves RDEN at the edge while the old
       cell's read NMOS still conducts.
     - high
     - Open. The swap is a step of the read order of its own: RDEN of the new segment
       rises and RDEN of the old one falls, both slowed, while PRE holds every bitline
       and no word line is on. The controller moves row and rden together at the edge
       and leaves the order to hayfuse64's read-phase logic.
     - To come: the core testbench across a segment boundary at five corners, and the
       record pair in the chip testbench.
   * - P2
     - With every segment switch at the core, the bitline of segment 3 runs past three
       segments, so its latched margin threshold moves off the calibrated one.
     - high
     - Open. The switches sit at their segments, with one S wire a column to the core and
       a dummy S_REP wire of the same length.
     - To come: latched thresholds on segments 0 and 3.
   * - P3
     - Under odd parity a lone valid bit is a legal record for row 0.
     - high
     - Even parity. A valid record with bad parity raises red_fail and is not applied.
       Built in ``rtl/hf_ctrl.sv`` (ROWS = 64).
     - ``rtl/tb/tb_hf_ctrl64.sv``: lone valid bit, bad parity, blank and valid maps, two
       records naming one row (``make test``). To come: the chip testbench with a
       lone-valid record.
   * - P4
     - Programs are not mapped, so a trim bit of a repaired row is pulsed into the old
       row.
     - medium
     - Programs go through the map as reads do, and the map reloads after each pulse into
       a record row while busy is high. Built in ``rtl/hf_ctrl.sv`` (ROWS = 64).
     - ``rtl/tb/tb_hf_ctrl64.sv``: a repaired row read and programmed, a pulse into a
       record row and its reload; ``tb/logic/logic.tcl -rows 64`` writes a repair in the
       plan's order around the model. To come: the chip testbench.
   * - P5
     - With a word line a segment, hayfuse64 would hold about 4,500 PSP devices and a
       chip corner would take about 70 min.
     - medium
     - Open. Word lines shared by the four segments (about 71 shifters).
     - To come: the device count of hf_top64 and a timed ``.ci/run``.

# hayfuse

hayfuse is a 128-bit eFuse one-time-programmable trim store for a processor die on IHP
SG13G2. It holds 16 rows by 8 columns of silicided-poly (rsil) fuses, designed at
transistor level, and is read a byte a cycle at 10 MHz. At every power-up a replica
column, whose cell carries a 10 kOhm rppd reference in place of its fuse, calibrates the
6-bit pull-up code that every column then uses, so the read threshold lands just under
the reference at every corner. A margin read uses two thirds of that code.

```
 VPP ──┬───────────────────────────────┬──────────────────────────────┐
       │ hf_rowdrv: 34 hf_ls, 8 hf_lsb  │ hf_psw x8 (hv PMOS)           │
       │  WWL[15:0] RWL[15:0] RWL_REP   │   VPP ─► BL[c] by PSEL_B[c]    │
       │  RDEN PSEL_B[7:0]              │                               │
 hf_ctrl (SystemVerilog) ─► hf_phase (kit cells) ◄─ hf_dly (T1, T2)     │
   clk rst_n rd addr margin pgm pcol      PRE SRST SAEN_B PU_B[5:0]     │
                                                                       │
 column c (x8) and the replica column:                                 │
   BL ─┬─ 16 cells: BL ─ hf_fuse ─ FN ─┬─ MP ─ VSS (gate WWL[r])         │
       │                               └─ MR ─ VSS (gate RWL[r])         │
       ├─ hf_pre: hv NMOS to VSS (gate PRE)                             │
       └─ hf_rsw: hv NMOS (gate RDEN) ─ S ─┬─ hf_pullup from VDD (PU_B)  │
                                           └─ hf_sense ─► DOUT[c]        │
   The replica's cell 0 holds hf_ref in place of its fuse.
```

## Results

Figures from `make check` on a clean clone on 2026-12-24 (`signoff run
signoff/hayfuse.toml` and `signoff run signoff/core.toml`, 8 cores). In the whole-circuit
benches (chip, calfail, the calibration run of thresh, the latched trials of model) and
in the DC threshold decks of thresh, model and mismatch, the replica and column 0 are the
drawn and extracted hf_core and every other block is its schematic. The program,
powerup and vddstep benches are schematic throughout. signoff's own table (`spec/table.md`) calls every row
"on the schematic"; the view column here is read from the netlists of the runs. Each row is given at its worst corner of typ, slow, fast, sf and fs (at the
corner that the specification names, where it names one). Rows not yet met and parts
not yet built are listed in `signoff/pending`.

| Row | Limit | Worst | Where | Run | View |
|---|---|---|---|---|---|
| function_typ: both patterns read at typ | 256 bits | 256 | typ | `chip` | extracted core |
| read_patterns: both patterns, every corner | 256 bits | 256 | all five | `chip` | extracted core |
| cal_cycles | 1 to 16 cycles | 9 | all five | `chip` | extracted core |
| read_peak: intact 200 Ohm fuse | at most 100 uA | 64.4 uA | fast | `chip` | extracted core |
| core_read_peak: the core alone | at most 100 uA | 63.8 uA | fast | `core` (`signoff/core.toml`) | extracted core |
| core_read_peak_fastctl (project row): the core alone, controller outputs 0.36 ns after the edge | at most 100 uA | 63.8 uA | fast | `core` (`signoff/core.toml`) | extracted core |
| read_supply | at most 1.2 mA | 0.468 mA | typ | `chip` | extracted core |
| standby (stretch): clock stopped low and stopped high | at most 1 uA | 3.99 uA, missed (3.91 uA with the clock low) | fast, 125 C | `chip` | extracted core |
| thresh_normal | -10 to 10% | -4.54% | sf | `thresh` | extracted core |
| thresh_normal_5pct (stretch) | -5 to 5% | -4.54%, met | sf | `thresh` | as above |
| cal_code | 20 to 63 | 24 (49 at slow) | fast | `thresh` | as above |
| margin_ratio | 1.4 to 1.6 | 1.541 | slow | `thresh` | as above |
| latch_normal (project row): latched normal threshold against the reference | -10 to 10% | -2.04% | fast, sf | `latch` | extracted core |
| latch_margin_ratio (project row): latched margin threshold over latched normal threshold, margin read over two cycles | 1.4 to 1.6 | 1.465 to 1.528 | sf to fs | `latch` | extracted core |
| mid_code_spread (stretch, no limit) | - | 6.52 to 16.58 kOhm | fast to slow | `thresh` | extracted core |
| thresh_mismatch, 10 fixed-seed samples | at most 15% | 4.02% | typ | `mismatch` | extracted core for the replica and column 0, schematic columns 1 to 7 |
| program_current | at least 10 mA | 10.72 mA | slow | `program` | schematic |
| unselected_leak | at most 1 uA | 0.0095 uA | fast, 125 C | `program` | schematic |
| fuse_peak_powerup (project row) | at most 1 uA | 0.094 uA | fast | `powerup` | schematic |
| thin_oxide (project row) | at most 1.45 V | 1.321 V | fast | `chip` | extracted core |
| margin_read (project row) | 1 | 1 | all five | `chip` | extracted core |
| core_extracted (project row): the chip run's only hf_core is the extracted one | 1 | 1 | all five | `chip` | extracted core |
| mismatch_extracted (project row): the mismatch run's replica and column 0 are the extracted core | 1 | 1 | typ, 10 samples | `mismatch` | extracted core |
| calfail_flag (project row) | 1 | 1 | all five | `calfail` | extracted core |
| calfail_peak (project row) | at most 100 uA | 0.016 uA | fast | `calfail` | extracted core |
| read_peak_vdd_step (project row) | at most 100 uA | 71.5 uA | fast | `vddstep` | schematic |
| model_match: model's calibrated threshold against the transistors' | at most 5% | 0.01% | typ, fast, sf | `model` | model against the extracted core |
| code_diff (project row) | within 1 code | 0 | all five | `model` | as above |
| mid_err_pct (project row): threshold at code 32 | within 5% | 0.01% | typ, fast, sf | `model` | model against the extracted core |
| model_recal (project row): model recalibrated at the far end of the supply and temperature range, threshold against the far corner's reference | -10 to 10% | -3.75% | sf | `model` | model with the tables of the extracted core |
| logic_bench | 0 failures | 0 | typ | `logic` | RTL and model in Icarus |
| logic_checks | at least 1 | 215 | typ | `logic` | RTL and model in Icarus |
| reset_unknowns | 0 bits | 0 | typ | `logic` | RTL in Icarus |
| flow_violations | 0 | 0 | typ | `flow` | routed controller |
| flow_slack_slow, 5% derate | at least 0 ns | 0.567 ns | slow Liberty | `flow` | routed controller |
| flow_slack_fast, 5% derate | at least 0 ns | 0.175 ns | fast Liberty | `flow` | routed controller |

Both configurations end in SIGNOFF PASS. What is still missed stands in
`signoff/pending`: the chip bench's run time, the tool's view labels and the standby
current with the clock stopped high, 2% above the figure with it stopped low. The
standby stretch row is missed as printed above.

The core's DRC and LVS are clean. Four planted faults, each a patch in `tests/faults/`
that signoff applies to a copy, are caught: a program NMOS drawn at one finger's width
(row program_current), the pull-up unit of the schematic left at 0.30 um while the drawn
core has 0.33 um (row code_diff, through the model's table), a missing via on the core's
RDEN (LVS of `signoff/core.toml`), and the controller's margin code rounded up (row
logic_bench). The crossings of the corners are in `doc/crossings.rst`, the review
findings in `doc/design_review.rst`, and the failures met on the way in
`doc/design_notes.rst`.

The chip bench caps every time step at 0.1 ns so that ngspice does not stop with
"Timestep too small", and took 30.8 minutes at slow alone on one core, so `make check`
took 51.8 minutes and 334 CPU-minutes on 8 cores on a clean clone. That misses the 10 minutes a corner and 30 minutes for
the whole check that the design review set, and stands on the pending list. Runs without
the cap, or with a larger one, stopped at some corner at a cascade of logic that an
analog threshold starts inside one time step (`doc/design_notes.rst`, section
"Simulation time").

In the chip, calfail, thresh and model benches the controller runs in d_cosim with its
outputs 0.36 ns after the clock edge, the earliest clock-to-output of the routed
controller at the fast Liberty (psel[2], 0.364 ns, in `hf_ctrl_fast_outputs.rpt` of `make flow`). The core
bench reads at that timing and at 2 ns.

## Blocks

| Block | File | View in the whole circuit |
|---|---|---|
| Fuse, reference, cell NMOS pair | `spice/hf_fuse.spice`, `hf_ref.spice`, `hf_cellfet.spice` | schematic |
| Precharge (hf_pre), program switch (hf_psw) | `spice/hf_pre.spice`, `hf_psw.spice` | schematic: they stay outside the drawn core, in hf_top and hf_colio |
| Core: replica and column 0 (hf_rsw, hf_pullup, hf_sense twice) | `spice/hf_core.spice`, drawn by `layout/hf_core.tcl` | extracted, with wiring capacitance |
| Columns 1 to 7 (hf_colio) | `spice/hf_colio.spice` | schematic |
| Level shifters, word-line slew resistors | `spice/hf_ls.spice`, `hf_lsb.spice`, `hf_slew.spice`, in `hf_rowdrv.spice` | schematic |
| Read-phase delay and logic | `spice/hf_dly.spice`, `hf_phase.spice` (kit cells) | schematic |
| Controller | `rtl/hf_ctrl.sv` | Icarus in d_cosim; routed by the stock OpenROAD flow (`flow/hf_ctrl.tcl`) |
| Real-number model of the analog part | `rtl/hf_model.sv` | parameters from block simulations at each corner (`tb/model/model.tcl`) |

![Drawn core: the interleaved pull-up arrays of the replica and column 0 (top), the sense inverters and latches (middle) and the read switches (bottom)](doc/hf_core_layout.png)

The core is 51.7 um by 84.4 um; its extracted wiring adds 436 fF. `signoff run
signoff/core.toml` runs its DRC, LVS, extraction and the core bench.

## Getting started

You need ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, Yosys, Magic,
Netgen, OpenROAD with the stock flow under `$FLOW_HOME`, Tcl 8.6, gnuplot, KLayout's Python module for the picture, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. `signoff` judges every row of the specification over the corners. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

Run the whole circuit through power-up, calibration, both patterns and one programmed
bit at one corner, and plot it into `runs/sim-CORNER/`:

    make sim CORNER=typ

The chip testbench runs once, at the corner's own supply and temperature (`signoff sim
... --at temp=T`), in `build/signoff/hayfuse.sim.chip/spec/chip/CORNER_temp_T.0/`.
Without `--at`, the standby row's 125 C would add a second run. The standby current
that `make sim CORNER=fast` prints is therefore at -40 C, and the row itself is judged
by `make check`.

Build everything from source, run the tests and sign off every configuration in
`signoff/` (this is the test command that CI runs):

    make check

## Make targets

| Target | What it does |
|---|---|
| `schem` | Regenerates the array netlists and the chip-level decks |
| `sim CORNER=...` | One run of the chip testbench at one corner (typ, slow, fast, sf, fs) and its plots |
| `rtl` | Compiles hf_ctrl for d_cosim into `build/rtl/` |
| `test` | The measurement and controller tests, ending in `N passed, N failed` |
| `layout` | Draws the core with Magic into `build/layout/hf_core.gds` |
| `pex` | Extracts the drawn core into `build/extracted/hf_core.spice` |
| `layout-png` | Renders the drawn core into `doc/hf_core_layout.png` with KLayout |
| `check` | `schem`, `rtl`, `layout`, `test`, then `signoff run` on each configuration |
| `model CORNER=...` | Builds the model's table from block simulations at one corner and compares the model with the transistors; `SAVE_TABLE=1` at typ refreshes `tests/cases/hf_model_typ.tbl` |
| `thresh-sweep` | The long record on the model into `runs/thresh-sweep/`: threshold against code at the five corners, the reference's spread and 1,000 mismatch samples (CSV and PNG, failures listed) |
| `logic` | The controller's self-checking testbench around the model, and the reset test |
| `flow` | The controller through the stock OpenROAD flow into `build/flow/run` (the flow's own `make lvs` is not run, because it fails with this kit as installed) |
| `plots` | The datasheet's plots in `doc/`, from the run folders of a `make check` |

## Folders

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a file: the leaf blocks and the levels above them |
| `rtl/` | The controller hf_ctrl and the real-number model hf_model; their testbenches in `rtl/tb/` |
| `flow/` | The controller's stock-flow script, its configuration and constraints |
| `tb/` | One folder a testbench (`chip`, `calfail`, `thresh`, `latch`, `model`, `mismatch`, `program`, `powerup`, `vddstep`, `core`, `logic`, `flow`), each with its deck or command, its schedule and its post script; `tb/blocks/` the leaf-block testbenches; `tb/standby/` the standby split |
| `tb/lib/` | What several testbenches share: the measurement code (`hfmeas.tcl`, `dcthresh.tcl`, `logicmeas.tcl`), the model's block runs, the bench arrays and fuses, and the controller's d_cosim netlist |
| `scripts/` | Generators of the array netlists and chip-level decks, and the plot script |
| `layout/` | The Magic script that draws the core, and its picture's renderer |
| `signoff/` | The locked limits, the configuration and the pending list |
| `tests/` | Tests of the measurements and the model, with the controller's testbench run from `rtl/tb/`; planted faults in `tests/faults/`, test inputs in `tests/cases/` |
| `doc/` | Datasheet, design review table, design notes, crossings and the layout picture |

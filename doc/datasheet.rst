hayfuse datasheet
=================

hayfuse is a 128-bit one-time-programmable trim store for IHP SG13G2. It holds 16 rows
by 8 columns of silicided-poly (rsil) eFuses and returns one row as a byte every cycle of
a 10 MHz clock. Each cell is a fuse from its bitline to a node that an sg13_hv program
NMOS (MP) and an sg13_hv read NMOS (MR) pull to ground. A read joins the bitline through
an hv switch to a 6-bit binary-weighted PMOS pull-up, and a sense inverter and latch
decide the bit. An intact fuse (about 136 Ohm at typical, 200 Ohm at most) reads '0' and
a programmed fuse (20 kOhm or more) reads '1'. At every power-up a replica column, whose
cell holds a 10 kOhm rppd reference in place of its fuse, calibrates the pull-up code, so
the read threshold sits just under the reference at every corner. The IP is the analog
top level hf_top and its controller hf_ctrl (synthesisable SystemVerilog).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 68

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     -
     - Core supply of the controller, the read path and the level-shifter inputs
   * - VPP
     - supply
     -
     - Program supply. It also drives the word lines and the read switch, so it must be
       up for reads too
   * - VSS
     - supply
     -
     - Ground
   * - clk
     - input
     - VDD
     - Clock, 10 MHz, 50% duty. Each read phase is timed from its rising edge
   * - rst_n
     - input
     - VDD
     - Asynchronous reset, active low. Its release starts calibration
   * - rd
     - input
     - VDD
     - Read request, sampled at a rising edge
   * - addr[3:0]
     - input
     - VDD
     - Row to read or program
   * - margin
     - input
     - VDD
     - High makes the read use the margin code floor(2c/3) in place of c, over two cycles
   * - pgm
     - input
     - VDD
     - Program request. Its length sets the length of the program pulse. It must rise
       while ready is high and busy is low; a pgm that rose earlier is ignored until it
       falls
   * - pcol[2:0]
     - input
     - VDD
     - Column of the fuse to program
   * - recal
     - input
     - VDD
     - Recalibration request. A rising edge, sampled at a rising clock edge, reruns the
       calibration
   * - dout[7:0]
     - output
     - VDD
     - Read byte, bit c from column c. It is zero after reset and while cal_fail is high
   * - ready
     - output
     - VDD
     - Calibration has finished. Low during a recalibration
   * - cal_fail
     - output
     - VDD
     - Calibration found no usable code. Reads and programming are blocked
   * - busy
     - output
     - VDD
     - High from the start of a program sequence until the bitline has recovered, and in
       the first cycle of a margin read
   * - code[5:0]
     - output
     - VDD
     - Calibrated code c
   * - red_fail
     - output
     - VDD
     - Held low. The controller is one source for hayfuse and the 64-row hayfuse64,
       whose repair records this flag reports

hf_ctrl drives hf_top through the following signals, which stay inside the IP. You only
need them if you place the two parts yourself.

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - hf_ctrl
     - hf_top
     - Function
   * - row[15:0]
     - ROW_C0 to ROW_C15
     - Selected row, one-hot
   * - rep
     - REP_C
     - Selects the replica cell during calibration
   * - rden
     - RDEN_C
     - Read cycle. hf_top turns the read switch on at the edge that starts a burst of
       reads and off at T1 of the first cycle that is not a read
   * - cb[5:0]
     - CB_C0 to CB_C5
     - Pull-up code of the cycle, taken by hf_top at T1
   * - wwl
     - WWL_C
     - Program word line of the selected row
   * - pre_off
     - PREOFF_C
     - Turns the precharge off in every column while a fuse is programmed
   * - extend
     - EXTEND_C
     - High from the falling clock edge in the first cycle of a margin read to the falling
       edge in the second. hf_top keeps the evaluation open across the rising edge between
       them (eval = rden & (hold_n | EXTEND_C))
   * - ready
     - READY_C
     - Gates hf_dly. Before ready and in read cycles hf_dly runs every cycle, and in any
       other cycle it stops once T2 has come, so the standby current does not depend on
       the level at which the clock stops
   * - psel[7:0]
     - PSEL_C0 to PSEL_C7
     - Program switch of the selected column
   * - q[7:0], q_rep
     - Q0 to Q7, Q_REP
     - Latched sense outputs of the eight columns and of the replica

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 1.08
     - 1.20
     - 1.32
     - V
   * - VPP, for reads and programming
     - 2.97
     - 3.30
     - 3.63
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency, 50% duty
     -
     - 10
     -
     - MHz
   * - Supply ramp, VDD and VPP in either order
     - 1 us
     -
     - 1 ms
     -
   * - Intact fuse (rsil)
     -
     - 136
     - 200
     - Ohm
   * - Programmed fuse
     - 20
     -
     -
     - kOhm

The benches run at five corners: typ (tt, 1.20 V, 3.30 V, 27 C), slow (ss, 1.08 V,
2.97 V, 125 C, wcs passives), fast (ff, 1.32 V, 3.63 V, -40 C, bcs passives), sf (1.08 V,
3.63 V, -40 C, wcs) and fs (1.32 V, 2.97 V, 125 C, bcs). The unselected-fuse and standby
figures are also taken at fast and 125 C.

Power-up
--------

VDD and VPP may come up in either order. Every level shifter holds its output off from
VPP alone, so no word line, program switch or read switch turns on while VDD is missing.
You must hold rst_n low until both supplies are in range, because a calibration that runs
during a ramp picks a wrong code. The clock must run while rst_n is low. The row selects,
the read switch and the pull-up code are held in hf_top between clock edges, and they
take their idle state at the first rising edge and T1 after the supplies come up or
after rst_n falls.

::

    VDD      ___/-------------------------------------------
    VPP      ________/--------------------------------------   (either order)
    rst_n    __________________/----------------------------   (both supplies in range)
    ready    _____________________________________/---------   (9th rising edge)

Calibration
-----------

The release of rst_n passes two synchronising flip-flops (edges R0 and R1). From edge R2
the controller selects the replica cell and runs a successive approximation on the
pull-up code, one replica read per cycle. The first trial code is 32. When the replica
reads '1' the trial bit is cleared, otherwise it is kept, and the next lower bit is set
for the next trial. After six trials the calibrated code c is one more than the highest
code that read '0', which is the lowest code at which the replica reads '1'. ready rises
at R8, the ninth rising edge after the release.

::

                       R0   R1   R2   R3   R4   R5   R6   R7   R8
    rst_n           _/------------------------------------------------
    trial code      ==============X32==Xt2==Xt3==Xt4==Xt5==Xt6==X 0===
    Q_REP           =================Xd1==Xd2==Xd3==Xd4==Xd5==Xd6=====
    ready           ____________________________________________/-----
    code[5:0]       ============================================X c===

With K the trip voltage over the current of one pull-up unit and R_s the series
resistance of the read NMOS and switch, the threshold at code c is R_th(c) = K/c - R_s.
Calibration therefore puts the latched threshold (the threshold at the sense latch's
edge, section "Results") at or just under the reference, within one code step. The DC
threshold in the table below can lie up to about two code steps under the reference
(slow, sf), because near the trip the replica's bitline has not crossed the sense trip
when the latch closes after the evaluation, so the search keeps that trial bit and ends
one code higher. A read with margin high uses the margin code floor(2c/3), which puts
the threshold 1.5 to 1.6 times higher, so that a fuse reads '1' with margin high only if
it is programmed well above the normal threshold.

If every trial reads '0' (a shorted reference) the code saturates at 63, and if the code
is below 16 (an open reference) it is out of the designed range. In both cases cal_fail
rises with ready. From then on RDEN and every word line stay off, dout stays at zero, and
program requests are ignored. Only a reset, or a recalibration that finds a usable code,
clears cal_fail.

The table below gives the calibration at each corner, with the threshold at mid code 32
for comparison. The spread at code 32 (6.52 to 16.58 kOhm) is what calibration removes.
All figures are from the ``thresh`` testbench in the run named under "Results". The code
comes from the controller in d_cosim calibrating the extracted core, and the thresholds
from a DC sweep of a bench fuse on column 0 of the extracted core at that code.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 14 16 14 12 14

   * - Corner
     - Code c
     - Margin code
     - Reference (kOhm)
     - Normal threshold (kOhm)
     - Against the reference
     - Margin ratio
     - At code 32 (kOhm)
   * - typ
     - 33
     - 22
     - 9.998
     - 9.773
     - -2.26%
     - 1.506
     - 10.08
   * - slow
     - 49
     - 32
     - 11.216
     - 10.761
     - -4.06%
     - 1.541
     - 16.58
   * - fast
     - 24
     - 16
     - 8.918
     - 8.716
     - -2.27%
     - 1.505
     - 6.52
   * - sf
     - 33
     - 22
     - 10.892
     - 10.397
     - -4.54%
     - 1.505
     - 10.72
   * - fs
     - 35
     - 23
     - 9.182
     - 9.027
     - -1.69%
     - 1.532
     - 9.89

.. figure:: hf_calibration.png

   The six trial codes on the controller's code bus and the replica's decision (Q_REP),
   from the chip testbench (``tb/chip/chip.sp``) at typ with the extracted core, in the
   clean-clone ``make check`` of 2026-12-24 (``make plots``).

.. figure:: hf_threshold_code.png

   Normal-read threshold against code at the five corners, from the real-number model's
   tables that the model testbench (``tb/model/model.tcl``) made from block simulations in the
   same run, with the reference's own value at each corner.

Read cycle
----------

A read of row addr is requested by holding rd high with addr at a rising edge (edge k)
where busy is low. The controller changes its row select, rden and code bus within
about 1 ns of that edge, and the read takes place during the following cycle in this
order.

#. At edge k the latch holds the last bit and PRE starts to ground the bitline, with an
   edge of 2 ns or more.
#. Once PRE has started to turn on, the word line of the last read falls. hf_phase
   holds the last row's select until then, whenever the controller's outputs change.
   The slew resistor gives the word line a time constant of about 2.2 ns.
#. At T1 hf_phase takes the row select and the code of this cycle. The code is c,
   floor(2c/3) with margin high, or off when the cycle holds no read. RDEN, which rose
   at the edge that started the burst, falls here at the end of a burst, so it switches
   only while no read NMOS conducts.
#. One level-shifter delay after T1 the word line of addr rises onto the grounded
   bitline.
#. At T2 PRE turns off and the latch becomes transparent. The bitline of a programmed
   fuse rises and that of an intact fuse stays within a few tens of mV of ground.
#. At edge k+1 the latch holds after at least 60 ns of evaluation, and the controller
   registers the byte onto dout. A margin read goes on for one more cycle (see "Margin
   read" below).

dout therefore changes at edge k+1 and holds until the next read replaces it. Reads can
be requested at every edge, so a burst returns one byte a cycle. In a burst at one code
the pull-up stays on from T1 of the first read to T1 of the cycle after the last, and
only the word lines and PRE move from cycle to cycle. S is grounded by SRST only while
RDEN is off. During reads PRE holds it through the read switch.

::

                     0      T1       T2      50                       100 ns
                     |       |        |       |                        |
    clk             _/------------------------\________________________/----------
    row, rden, cb   =X= addr, this cycle =============================X= next =====
    PRE             _/-----------------\_______________________________/----------
    RWL, last row   ---\__________________________________________________________
    RWL[addr]       ___________/-----------------------------------------\________
    T1              _________/----------------\___________________________________
    T2              __________________/-------\___________________________________
    PU_B            =========X= c, or floor(2c/3) with margin high ===============
    SAEN_B          _/-----------------\_______________________________/----------
    BL, blown fuse  ____________________/-------------------------------\_________
    dout            ====================================================X= byte ==

T1 and T2 come from hf_dly, an RC delay of kit resistors and gate capacitors, and fall
when clk falls. The figures below are from the delay block testbench
(``tb/blocks/dly.sp``, schematic) at the five corners, four crossings of them and six
supply variants, and from the level-shifter testbench (``tb/blocks/ls.sp``, schematic),
as recorded in the design review. The controller's outputs are timed by OpenSTA on the
routed controller of ``make flow``, the minimum at the fast Liberty and the maximum at
the slow one, with the flow's 5% derate (``doc/design_notes.rst``, section "Row selects
and the controller's clock-to-output").

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Interval after the rising edge
     - Min
     - Max
     - Budget
   * - Controller outputs (row, rep, rden, wwl, pre_off, psel, cb)
     - 0.37 ns
     - 1.03 ns
     - under T1, 10 ns in the constraints
   * - T1
     - 14.1 ns
     - 18.0 ns
     - 12 to 20 ns
   * - T2
     - 30.9 ns
     - 39.0 ns
     - 30 to 40 ns
   * - Word line after T1 (level-shifter delay into 1 pF)
     - 2.0 ns
     - 5.5 ns
     -
   * - Evaluation, T2 to the next rising edge
     - 61 ns
     -
     - 60 ns or more

.. figure:: hf_read_cycle.png

   One cycle of a burst of reads of an intact fuse in column 0, from the core testbench
   (``tb/core/core.tcl``) at typ with the extracted core and the code that the replica selects
   (33), in the clean-clone ``make check`` of 2026-12-24 (``make plots``).

Margin read
~~~~~~~~~~~

At the margin threshold (about 1.5 times the reference) the bitline settles with a time
constant of about 22 ns, which is too slow for one cycle of evaluation. A read with
margin high therefore evaluates over two cycles. At edge k the controller sets the row
select, rden and the margin code as for a normal read, and raises busy. extend rises at
the falling edge in cycle k and falls at the falling edge in cycle k+1, so it never
changes near a rising edge. While extend is high across edge k+1, hf_top keeps PRE off
and the latch open, and the bitline goes on charging. At edge k+1 the controller holds
row, rden and cb, drops busy and takes no request, so a request held at that edge is
taken at edge k+2. At edge k+2 the latch holds after at least 160 ns of evaluation and
the controller registers the byte onto dout.

dout is therefore valid after the third rising edge counted from the request instead of
the second, and a margin read occupies two cycles. Normal reads and the calibration
trials keep one cycle.

::

                     k           k+1         k+2
                     |           |           |
    clk             _/-----\_____/-----\_____/-----\_____
    rd, margin      /------\_____________________________
    row, rden, cb   =X= addr, floor(2c/3) ===X= next ====
    busy            _/-----------\_______________________   (k+1 takes no request)
    extend          _______/-----------\_________________
    PRE, SAEN_B     -----\___________________/-----------
    dout            =========================X= byte =====

Programming
-----------

With ready high, cal_fail low and busy low, the first rising edge at which pgm is high
(edge P0) starts a program sequence for the fuse at (addr, pcol), and busy rises. The
controller moves one step per rising edge while pgm stays high. A pgm that is already
high at an edge where the controller cannot take it (busy, not ready, or during a
recalibration) is ignored until it falls, so that a pulse is applied whole or not at all.

#. P1: WWL[addr] rises.
#. P2: PRE turns off in every column, so that the seven other bitlines do not drive
   current back through the intact fuses of the row.
#. P3: PSEL_B[pcol] falls and the program switch drives the bitline to VPP.
#. At the first edge where pgm is low (Q0) PSEL_B rises. PRE turns on at Q1 and WWL
   falls at Q2.
#. PRE then holds the bitline for one more cycle, and busy falls at Q4. Q5 is the first
   edge at which a new request is taken.

The pulse lasts from P3 to Q0, so a pulse of n cycles needs pgm high at n + 3 rising
edges. If pgm falls before P3, the sequence unwinds without a pulse.

::

                      P0   P1   P2   P3   P4   Q0   Q1   Q2   Q3   Q4   Q5
    pgm             /------------------------\__________________________________
    busy            ___/--------------------------------------------\___________
    WWL[addr]       ________/-----------------------------\_____________________
    PRE             -------------\___________________/--------------------------
    PSEL_B[pcol]    ------------------\_________/-------------------------------
    BL[pcol]        __________________/---------\_______________________________

.. figure:: hf_program.png

   A 1 us pulse into cell (15, 7), the farthest from the program supply, from the program
   testbench (``tb/program/program.sp``) at slow, schematic, with its estimated wiring of 15 Ohm.
   The fuse is held intact at 200 Ohm. From the clean-clone ``make check`` of 2026-12-24
   (``make plots``).

Recalibration
-------------

A calibration is valid at the supply and temperature at which it ran. A rising edge of
recal requests a new one without a reset. recal is sampled at every rising edge and compared
with its value at the edge before, so a recal held high counts once. The request is
taken at the first edge where the controller is idle, busy is low and no read or program
is requested (edge C0). A read or program requested at the same edge goes first, and the
recalibration then starts at the first such edge after it. A recal that rises during a
read burst, a margin read or a program is kept until such an edge, and reset clears a
request that is still waiting.

At C0 ready and cal_fail fall, and the controller runs the six replica trials of the
power-up sequence at C0 to C5, the first at C0 itself. code keeps its old value until
C6, where ready rises with the new code, and cal_fail is judged again as after power-up.
ready therefore rises at the seventh rising edge counted from C0. A read requested
meanwhile waits until ready is high and is taken at C7 at the earliest. A pgm raised
meanwhile is ignored until it falls. If the
new calibration fails, dout is cleared, and reads and programs stay blocked until a
later recalibration succeeds or rst_n is asserted.

::

                       C0   C1   C2   C3   C4   C5   C6   C7
    recal           __/----\___________________________________
    ready           ----\_____________________________/--------
    trial code      ====X32==Xt2==Xt3==Xt4==Xt5==Xt6==X 0=======
    code[5:0]       ==== old code ====================X new ======
    rd              ______/---------------------------------\___   (held from C1)
    row[addr]       _______________________________________/------   (taken at C7)

A margin read must follow a calibration at its own supply and temperature. A die
calibrated at 1.32 V and -40 C (code 24 at fast) that then runs at 1.08 V and 125 C needs
about code 39. At code 24 its normal threshold rises to about 15 kOhm and its margin
threshold to about 23 kOhm, so a fuse programmed to 20 kOhm fails a margin read (design
review, finding R10). Request a recalibration and wait for ready whenever the supply or
the temperature has moved since the last calibration, and before you verify a programmed
fuse with a margin read.

Integration rules
-----------------

* rst_n must stay low until both supplies are in range, and the clock must run while it
  is low.
* A request (rd or pgm) is taken only at a rising edge where ready is high, cal_fail is
  low and busy is low. A read requested at the edge where pgm falls is ignored, so raise
  rd again at the first edge where busy is low. Raise pgm only at such an edge, because a
  pgm that is already high when the controller becomes free is ignored until it falls.
* Read requests are ignored while pgm is high.
* A read or program request is also ignored at the edge after a margin read is taken,
  where busy is high.
* A recal request is kept until the controller is idle with busy low and no read or
  program is requested. It is taken with cal_fail high too.
* A margin read must follow a calibration at its own supply and temperature, so raise
  recal after the supply or the temperature has moved.
* VPP must be present for reads as well as for programming.

Results
-------

These figures come from ``make check`` on a clean clone on 2026-12-24 (``signoff run`` on
``signoff/hayfuse.toml`` and ``signoff/core.toml``, 8 cores). In the chip, calfail,
core, thresh, latch, model and mismatch runs the core (replica and column 0) is the drawn and
extracted layout, and every other block is its schematic. The program, powerup and
vddstep runs are schematic throughout. Least and greatest are over typ, slow, fast, sf and fs. A figure
that a run gives at one corner only is placed in the column that its limit bounds. The
table that ``signoff`` writes (``spec/table.md``) calls every row "on the schematic";
the netlist of each chip, calfail, thresh, model and mismatch run holds the extracted
hf_core and no other definition of it, so the views below are taken from the netlists.

.. list-table::
   :header-rows: 1
   :widths: 24 14 12 10 12 10 18

   * - Figure
     - Limit
     - Least
     - Typical
     - Greatest
     - Run
     - View
   * - Bits read right, both patterns
     - 256
     - 256
     - 256
     - 256
     - ``chip``
     - extracted core
   * - Calibration
     - 16 cycles or fewer
     - 9 cycles
     - 9 cycles
     - 9 cycles
     - ``chip``
     - extracted core
   * - Calibrated code
     - 20 to 63
     - 24 (fast)
     - 33
     - 49 (slow)
     - ``thresh``
     - extracted core
   * - Normal-read threshold against the reference
     - within 10% (stretch 5%)
     - -4.54% (sf)
     - -2.26%
     - -1.69% (fs)
     - ``thresh``
     - extracted core
   * - Margin threshold over normal threshold
     - 1.4 to 1.6
     - 1.505 (sf)
     - 1.506
     - 1.541 (slow)
     - ``thresh``
     - as above
   * - Latched normal threshold against the reference, at the sense latch's edge
     - within 10%
     - -2.04% (fast, sf)
     - -1.16%
     - -0.96% (slow)
     - ``latch``
     - extracted core
   * - Latched margin threshold over latched normal threshold, margin read over two cycles
     - 1.4 to 1.6
     - 1.465 (sf)
     - 1.489
     - 1.528 (fs)
     - ``latch``
     - extracted core
   * - Threshold at mid code 32, before calibration
     - none
     - 6.52 kOhm (fast)
     - 10.08 kOhm
     - 16.58 kOhm (slow)
     - ``thresh``
     - extracted core
   * - Peak read current, intact fuse
     - 100 uA
     - 38.1 uA (slow)
     - 49.5 uA
     - 64.4 uA (fast)
     - ``chip``
     - extracted core
   * - Peak read current, core alone at the replica's code
     - 100 uA
     - 37.5 uA (slow)
     - 49.3 uA
     - 63.8 uA (fast)
     - ``core``
     - extracted core
   * - Read supply current
     - 1.2 mA at typical
     - 0.380 mA (slow)
     - 0.468 mA
     - 0.579 mA (fast)
     - ``chip``
     - extracted core
   * - Standby current, clock stopped low or high (the higher)
     - stretch, 1 uA at fast and 125 C
     - 0.012 uA (sf)
     - 0.033 uA
     - 3.99 uA (fast, 125 C), missed
     - ``chip``
     - extracted core
   * - Standby current, clock stopped low
     - none
     - 0.011 uA (sf)
     - 0.030 uA
     - 3.91 uA (fast, 125 C)
     - ``chip``
     - extracted core
   * - Largest voltage on a thin-oxide device
     - 1.45 V
     - 1.080 V (slow)
     - 1.200 V
     - 1.321 V (fast)
     - ``chip``
     - extracted core
   * - Programmed row read right with margin low and high, at the first permitted edge
     - 1
     - 1
     - 1
     - 1
     - ``chip``
     - extracted core
   * - Program current, 200 Ohm fuse
     - 10 mA or more at slow
     - 10.72 mA (slow)
     -
     -
     - ``program``
     - schematic
   * - Unselected fuse current while programming
     - under 1 uA at fast and 125 C
     -
     -
     - 0.0095 uA
     - ``program``
     - schematic
   * - Fuse current during power-up
     - under 1 uA
     - 0.066 uA (sf)
     - 0.067 uA
     - 0.094 uA (fast)
     - ``powerup``
     - schematic
   * - Peak read current after a VDD step (calibrated at 1.08 V, read at 1.32 V)
     - 100 uA
     - 57.5 uA (slow)
     - 64.3 uA
     - 71.5 uA (fast)
     - ``vddstep``
     - schematic
   * - cal_fail raised, reference shorted and open
     - 1
     - 1
     - 1
     - 1
     - ``calfail``
     - extracted core
   * - Fuse current with reads requested after a failed calibration
     - 100 uA
     - 0.011 uA (fast)
     - 0.012 uA
     - 0.016 uA (slow, sf)
     - ``calfail``
     - extracted core
   * - Worst column threshold, 10 mismatch samples at typical
     - 15%
     - 1.17%
     -
     - 4.02%
     - ``mismatch``
     - extracted core (replica and column 0), schematic columns 1 to 7
   * - Model's calibrated threshold against the transistors'
     - 5%
     - 0.005% (slow, fs)
     - 0.01%
     - 0.01% (typ, fast, sf)
     - ``model``
     - model against the extracted core
   * - Model's calibrated code minus the transistors'
     - 1 code
     - 0
     - 0
     - 0
     - ``model``
     - model against the extracted core
   * - Model's threshold at code 32 against the transistors'
     - 5%
     - 0.003% (slow)
     - 0.01%
     - 0.01% (typ, fast, sf)
     - ``model``
     - model against the extracted core
   * - Model's threshold after a recalibration at the far end of the supply and temperature range, against the reference there
     - 10%
     - -3.75% (sf)
     - -2.12%
     - -1.35% (fast)
     - ``model``
     - model with the tables of the extracted core
   * - Failures in the controller testbench around the model
     - 0
     -
     - 0
     -
     - ``logic``
     - RTL and model in Icarus
   * - Checks made by the controller testbench
     - 1 or more
     -
     - 215
     -
     - ``logic``
     - RTL and model in Icarus
   * - Unknown output bits after reset
     - 0
     -
     - 0
     -
     - ``logic``
     - RTL in Icarus
   * - Routing violations of the controller
     - 0
     -
     - 0
     -
     - ``flow``
     - routed controller
   * - Worst slack at slow, 5% derate
     - 0 ns or more
     - 0.567 ns
     -
     -
     - ``flow``
     - routed controller
   * - Worst slack at fast, 5% derate
     - 0 ns or more
     - 0.175 ns
     -
     -
     - ``flow``
     - routed controller

Layout
------

Only the core is drawn so far: the read switches, pull-up arrays, sense inverters and
latches of the replica and column 0, with the two pull-up arrays interleaved in common
centroid. It measures 51.7 um by 84.4 um. The fuse array, the level shifters, the
precharge and program switches, the read-phase logic and columns 1 to 7 are schematics.

.. figure:: hf_core_layout.png

   The drawn core (``make layout-png``).

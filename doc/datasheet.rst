hayfuse datasheet
=================

hayfuse stores 128 bits of trim (16 rows by 8 columns) in silicided-poly (rsil) eFuses on
IHP SG13G2 and returns one row as a byte every cycle of a 10 MHz clock. Each cell is a fuse
from its bitline to a node that an sg13_hv program NMOS (MP) and an sg13_hv read NMOS (MR)
pull to ground. A read precharges the bitline to ground, raises the read word line, then
joins the bitline through an hv switch to a 6-bit binary-weighted PMOS pull-up whose code
was calibrated at power-up. A thin-oxide sense inverter and a negative-level latch decide
the bit: an intact fuse (about 136 Ohm at typical) reads '0', a programmed fuse (20 kOhm or
more) reads '1'.

Calibration
-----------

When rst_n is released, the controller runs a successive approximation on a replica
column whose cell holds a 10 kOhm rppd reference in place of its fuse. Six trial reads find
the lowest code c at which the replica reads '1', so the threshold R_th(c) = K/c - R_s lies
just under the reference. Every column then reads with code c, and with floor(2c/3) while
margin is high, which puts the margin threshold 1.5 to 1.6 times higher. ready rises
within 16 cycles of the release. If no code reads '1' (a shorted reference) or the code is
below 16 (an open reference), cal_fail rises with ready, and every read is then blocked
with dout held at zero.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - Core supply, 1.08 to 1.32 V
   * - VPP
     - supply
     - Program supply, 2.97 to 3.63 V, needed for reads too
   * - VSS
     - supply
     - Ground
   * - clk
     - input
     - 10 MHz clock, 50% duty
   * - rst_n
     - input
     - Low holds the IP idle; its release starts calibration
   * - rd, addr[3:0]
     - input
     - Read request for row addr, sampled at a rising edge where busy is low
   * - margin
     - input
     - High makes the read use floor(2c/3) in place of c
   * - pgm, pcol[2:0]
     - input
     - Program pulse from the bench for fuse (addr, pcol)
   * - dout[7:0]
     - output
     - Read byte, registered, valid at the second rising edge after the request, for
       one cycle
   * - ready
     - output
     - Calibration is done
   * - cal_fail
     - output
     - Calibration found no usable code, and reads are blocked
   * - busy
     - output
     - High from the start of a program sequence until the bitline has recovered
   * - code[5:0]
     - output
     - Calibrated code

Read cycle
----------

A read takes one cycle, and no gate that touches a selected cell's bitline switches
fast while that cell's read NMOS (MR) conducts.

#. At the rising edge the latch holds the last bit and PRE starts to ground the bitline,
   with an edge of 2 ns or more.
#. Once PRE has started to turn on, the old read word line falls. Its slew resistor gives
   it a time constant of about 2.2 ns, so MR is off about 8 ns after the edge at slow.
#. At T1 (from hf_dly) the pull-up code of the new cycle is latched: c, floor(2c/3) with
   margin high, or off when the cycle holds no read. RDEN falls here at the end of a burst
   of reads, and it rises at the edge that starts a burst, so it too switches only while
   no MR conducts.
#. At T1 the new read word line also starts to rise, one level-shifter delay later, onto
   the grounded bitline.
#. At T2 PRE turns off and the latch becomes transparent. The pull-up is already on, so
   the bitline of a programmed cell rises and that of an intact cell stays near ground.
#. At the next rising edge the latch holds after at least 60 ns of evaluation, and the
   controller registers the byte onto dout.

SRST grounds S only while RDEN is off. During reads PRE holds S through the read switch.
In a burst of reads at one code the pull-up stays on from T1 of the first read to T1 of
the cycle after the last, so only the word lines and PRE move from cycle to cycle.

Programming
-----------

With ready high, cal_fail low and busy low, a rising edge with pgm high starts a program
sequence for fuse (addr, pcol), and busy rises. RDEN falls and S is held at ground, WWL[addr]
rises, PRE turns off in every column, and then PSEL_B[pcol] falls so that the program switch
drives the bitline to VPP. The bench holds pgm high for the pulse. When pgm falls the order
is reversed: PSEL_B rises, PRE turns on, WWL falls, and PRE holds the bitline for one more
cycle before busy falls.

Integration rules
-----------------

* rst_n must stay low until both supplies are in range. VDD and VPP may come up in either
  order, with ramps from 1 us to 1 ms; no word line or program switch turns on meanwhile.
* A request (rd or pgm) is taken only at a rising edge where busy is low. A read requested
  at the edge where pgm falls is ignored; raise rd again at the first edge where busy is
  low.
* Read requests are ignored while pgm is high.

Results
-------

These figures come from ``make check`` on a clean clone on 2026-12-23 (``signoff run``).
In the chip, calfail and calibration runs the core (replica and column 0) is the drawn
and extracted layout, and every other block its schematic; the other runs are schematic
throughout. Least and greatest are over typ, slow, fast, sf and fs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Least
     - Typical
     - Greatest
     - Run
   * - Bits read right, both patterns
     - 256
     - 256
     - 256
     - 256
     - ``chip``
   * - Calibration
     - 16 cycles or fewer
     - 9 cycles
     - 9 cycles
     - 9 cycles
     - ``chip``
   * - Calibrated code
     - 20 to 63
     - 24 (fast)
     - 33
     - 49 (slow)
     - ``thresh``
   * - Normal-read threshold against the reference
     - within 10%
     - -4.54% (sf)
     - -2.26%
     - -1.69% (fs)
     - ``thresh``
   * - Margin threshold over normal threshold
     - 1.4 to 1.6
     - 1.505 (sf)
     - 1.506
     - 1.541 (slow)
     - ``thresh``
   * - Threshold at mid code 32, before calibration
     - none
     - 6.52 kOhm (fast)
     - 10.08 kOhm
     - 16.58 kOhm (slow)
     - ``thresh``
   * - Peak read current, intact fuse
     - 100 uA
     - 42.6 uA (slow)
     - 49.4 uA
     - 64.1 uA (fast)
     - ``chip``
   * - Read supply current
     - 1.2 mA at typical
     - 0.386 mA (slow)
     - 0.475 mA
     - 0.586 mA (fast)
     - ``chip``
   * - Standby current (stretch: 1 uA at fast and 125 C)
     - 1 uA
     - 0.009 uA (sf)
     - 0.026 uA
     - 3.93 uA (fast, 125 C), missed
     - ``chip``
   * - Program current, 200 Ohm fuse
     - 10 mA or more at slow
     -
     -
     - 10.72 mA (slow)
     - ``program``
   * - Unselected fuse current while programming
     - under 1 uA at fast and 125 C
     -
     -
     - 0.0095 uA
     - ``program``
   * - Fuse current during power-up
     - under 1 uA
     - 0.044 uA (slow)
     - 0.075 uA
     - 0.095 uA (fast)
     - ``powerup``
   * - Peak read current after a VDD step (calibrated at 1.08 V, read at 1.32 V)
     - 100 uA
     - 57.5 uA (slow)
     - 64.3 uA
     - 71.5 uA (fast)
     - ``vddstep``
   * - Worst column threshold, 10 mismatch samples at typical
     - 15%
     - 2.61%
     -
     - 3.67%
     - ``mismatch``

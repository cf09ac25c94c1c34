Saurel datasheet
================

Saurel is a 16 x 16 gain-cell eDRAM line buffer, a hard macro on SKY130 for an image-sensor readout chip. It
holds one row of pixel codes between column readout and compression. Every bit is a 3T gain cell with separate
write and read ports, so one row can be written while another is read in the same 20 ns cycle. Each column
compares its read bitline with a reference taken from a 5-bit resistor ladder, and the ladder's code is trimmed
in production so that the reference lies between a held one and a held zero after 5 us of hold.

Every figure in this document names its source and the run that made it. The source is the extracted column
(the Magic extraction of the drawn column, capacitance only, with the rest of the macro as schematics), the
schematic, or the real-number model. Unless a figure names another run, it comes from the whole ``.ci/run``
in a clean clone of commit d4fa8fb pinned to two cores (README, "Results"), called the run of d4fa8fb below.

Design
------

The gain cell has a pfet_01v8 write device (0.42/1 um) switched by the write wordline WWLB, which is active
low, an nfet_01v8 storage device (0.55/8 um) whose gate is the storage node, and an nfet_01v8 read device
(0.55/0.15 um) switched by the read wordline RWL. A one is written at the full supply. A zero stops near the
threshold of the write pfet, so the storage device of a zero still conducts, and its long channel keeps that
current small. After 5 us of hold the lowest storage node of a one is 1.659 V and the highest of a zero
1.282 V over the five corners (extracted column, level runs of the run of d4fa8fb).

A column holds 16 cells on one read bitline (RBL) and one write bitline (WBL), the RBL precharge pfet, a
reference line (REFL), a StrongARM latch and an output latch. REFL carries 16 held-off read devices and the
same MIM capacitor as RBL, and it is sampled from VREF through a transmission gate while the clock is low. Each
latch compares RBL with its own REFL, so the latch's kickback reaches both inputs alike and the shared VREF is
not loaded while the 16 latches fire. RBL carries a dummy of the sampling gate, so that both lines take the
same kick when they are released.

The ladder is a string of identical res_high_po units with a 32-to-1 transmission-gate tree selected by TRIM
and 2 pF of MIM decoupling on VREF. Because its taps are ratios of identical units, code 0 lies at 49.63% and
code 31 at 95.56% of the supply at every corner (schematic, ladder runs of the run of d4fa8fb). One code step
is 1/67.5 of the supply, which is 24.0 mV at 1.62 V and 29.3 mV at 1.98 V.

The periphery contains the 4-to-16 read and write decoders with their wordline drivers, a write-bitline driver
with its data latch for each column, and the clock and timing block. The timing block derives the strobe
(SAE), the precharge (PREB) and the write enable (WEN) from CLK through a delay line of long-channel
inverters, which slows with the read path at the slow corner.

Block diagram
~~~~~~~~~~~~~

::

               WA[3:0] WE  D[15:0]                      TRIM[4:0]
                  |         |                               |
      +-----------v--+  +---v-----------------+   +---------v---------+
      | write        |  | 16 data latches and |   | 5-bit ladder,     |
      | decoder and  |  | write-bitline       |   | res_high_po, tree |
      | WWLB drivers |  | drivers             |   | and 2 pF decap    |
      +------+-------+  +---+-----------------+   +---------+---------+
             | WWLB[15:0]   | WBL[15:0]                     | VREF
      +------v--------------v-------------------------------v---------+
      | 16 columns: 16 gain cells on RBL and WBL, RBL precharge,      |
      | REFL sampled from VREF, StrongARM latch, output latch         |
      +------^-------------------------------------------+------------+
             | RWL[15:0]                                 | Q[15:0]
      +------+-------+   +-------------------+           v
      | read decoder |<--| clock and timing  |<-- CLK
      | and RWL      |   | SAE, PREB, WEN    |
      | drivers      |   +-------------------+
      +------^-------+
         RA[3:0] RE

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - 0 C
     - 27 C
     - 70 C
   * - Clock frequency
     -
     - 50 MHz
     -
   * - CLK high time
     - 3.75 ns
     - 4.0 ns
     - 4.25 ns
   * - Hold from a write to a read of the row
     -
     -
     - 5 us

The trim places the reference for a hold of 5 us. Reads after 20 us of hold at ff_hot were also right
(retention_20us below), but the trim is not made for them.

The figures are characterized at five corners, and the tables below name them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low
   * - sf_hot
     - sf (fast nfet, slow pfet)
     - 1.98 V
     - 70 C
     - typical
   * - fs_hot
     - fs (slow nfet, fast pfet)
     - 1.62 V
     - 70 C
     - typical

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - CLK
     - input
     - Cycle clock, 50 MHz. Read while high, strobe after the falling edge, write while low. The high time
       sets the strobe, and the trimmed code holds only for high times of 3.75 to 4.25 ns.
   * - RA[3:0], RE
     - input
     - Read row and read enable, captured while CLK is low and held from its rising edge.
   * - WA[3:0], WE
     - input
     - Write row and write enable, captured while CLK is high and held from its falling edge.
   * - D[15:0]
     - input
     - Write data, captured with WA at every falling edge, also with WE low, and driven onto WBL after the
       strobe.
   * - Q[15:0]
     - output
     - Read data, valid after the strobe and held until the next strobe.
   * - TRIM[4:0]
     - input
     - Static reference code, code 0 the lowest. It must be set by production trim (see "Trim").
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The cells' n-well is VDD.

An untrimmed part reads at whatever code its pins hold, and the benches use code 9 before trim. At ss_cold the
held ones sit above the tap of code 9 and read as zeros (extracted column, level run of ``pattern_trim`` at
ss_cold in the run of d4fa8fb), so a part must be trimmed before use.

Timing of a cycle
-----------------

A cycle is 20 ns. While CLK is low every RBL is precharged to VDD and every REFL is connected to VREF. At the
rising edge both lines are released and the selected read wordline rises. A held one turns the storage device
on and discharges RBL well below REFL, while a held zero droops it less. After the falling edge RWL falls
first, so that RBL is frozen, and SAE then fires each column's latch against its own REFL. The result is
caught in the output latch and drives Q.

SAE stays high for 9 delay stages, and its fall resets the latch. Another 9 stages later, 22 stages after the
falling edge, the write window opens. RBL is precharged, REFL is reconnected to VREF, WBL takes the data
captured at the falling edge and the selected write wordline stays open until the next rising edge. WBL therefore
never moves while RBL floats. A row can be read and written in the same cycle, as the pattern does when it
reads a row and overwrites it with the inverse.

The figures of a read below come from the access runs of the run of d4fa8fb on the extracted column at
ss_cold (1.62 V) with a 4.0 ns high time and code 16. RWL, SAE and Q are timed at half the supply.

.. list-table:: Read timing, extracted column, access runs of the run of d4fa8fb
   :header-rows: 1

   * - Interval
     - 0 C
     - 70 C
   * - CLK rise to RWL rise
     - 1.504 ns
     - 1.411 ns
   * - RWL high time
     - 3.708 ns
     - 3.791 ns
   * - RWL rise to SAE rise
     - 4.264 ns
     - 4.323 ns
   * - RWL fall to Q, one
     - 1.434 ns
     - 1.432 ns
   * - RWL rise to Q, one (read access)
     - 5.142 ns
     - 5.223 ns
   * - RWL rise to Q, zero
     - 4.988 ns
     - 4.991 ns
   * - CLK fall to Q, one
     - 2.646 ns
     - 2.634 ns

SAE thus rises 0.53 to 0.56 ns after RWL falls. The last line is the first plus the access, less the 4.0 ns
high time. The benches sample Q 3 ns after the falling edge, and in the
pattern after trim at ss_cold the latest Q edge came 2.81 ns after it (extracted column, ``pattern_trim`` at
ss_cold in the run of d4fa8fb, note "Output latched late at ss_cold after trim"). The precharge window is also
gated by a tap of the delay line that is still high at the falling edge, so that it stays shut through the
read. That gate has at least 1.21 ns to spare, at ss_cold with a 4.0 ns high time (window_lead, extracted
column, trip runs of the run of d4fa8fb), and a 3.75 ns high time takes 0.25 ns of it.

The benches drive every input through 300 Ohm with 200 ps edges. RA and RE change 8 ns before the rising edge,
and WA, WE and D change 1 ns after it. Each Q is loaded with an inverter and 5 fF. The setup and hold times of
the inputs are not characterized.

The model's edges run measures the same edges on the extracted column at every corner for the model's
parameters, and its figures are given in the README.

.. figure:: plots/read_waveforms.png

   Reads of row 0 after 5 us of hold with D at the complement, a held one and a held zero, column 0, at the ss
   process, 1.62 V and 0 C, at code 16, which the production trim programs there. The one is read with a
   3.75 ns and the zero with a 4.25 ns clock high time, and the clock drawn is the one's. Extracted column,
   run ``1.62v_0c`` of ``conditions`` at ss_cold in the run of d4fa8fb.

Electrical characteristics
--------------------------

Typ is the figure at tt. Min and max are the extremes over the corners or samples given under Conditions,
with the corner in parentheses, and every row holds at every one of them unless it is marked unmet. The limits
marked "spec." are the specification's, and the others are the project's own.

.. list-table:: Specification's rows, extracted column, run of d4fa8fb
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - pattern_typical
     - Checkerboard, inverse and a word of its own in every row, code 9, tt
     -
     - 0 errors in 768 bits
     -
     - 0 bits (spec.)
   * - pattern_trimmed
     - Checkerboard and inverse at the trimmed code, five corners
     - 0 errors in 512 bits
     - 0 errors in 512 bits
     - 0 errors in 512 bits
     - 0 bits (spec.)
   * - retention_5us
     - Ones and zeros after 5 us of hold, after trim, ff_hot
     - 0 errors, margin 248.9 mV
     -
     -
     - 0 bits (spec.)
   * - retention_20us (stretch)
     - As above, 20 us of hold
     - 0 errors
     -
     -
     - 0 bits (spec.)
   * - read_access
     - RWL rise to Q, ss_cold at 0 and 70 C, code 16
     - 5.142 ns (0 C)
     -
     - 5.223 ns (70 C)
     - at most 6 ns (spec.)
   * - read_access_fast (stretch)
     - As above
     - 5.142 ns (0 C)
     -
     - 5.223 ns (70 C)
     - at most 4 ns (spec.), unmet
   * - read_margin
     - REFL less RBL at the latch after 5 us of hold, after trim, ff_hot, 20 mismatch samples
     - 223.3 mV
     -
     - 266.2 mV
     - at least 50 mV (spec.)
   * - power
     - One full-row write and one read every 20 ns, tt
     -
     - 0.526 mW
     -
     - at most 0.6 mW (spec.)

.. list-table:: Specification's rows, schematic, run of d4fa8fb
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - sa_offset
     - Latch alone, inputs at 0.8 of the supply, 30 mismatch samples, tt, 3 sigma
     - -20.9 mV
     -
     - 22.8 mV
     - at most 30 mV (spec.)
   * - ladder_current
     - Worst code, five corners
     - 19.0 uA (ss_cold)
     - 23.4 uA
     - 29.2 uA (ff_hot)
     - at most 40 uA (spec.)
   * - ladder_bottom
     - Code 0 as a share of the supply, the same at all five corners
     -
     - 49.63%
     -
     - at most 50% (spec.)
   * - ladder_top
     - Code 31 as a share of the supply, five corners
     - 95.555% (ff_hot)
     - 95.556%
     -
     - at least 95% (spec.)

.. list-table:: Project's rows, extracted column, run of d4fa8fb
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - pattern_rows
     - A word of its own in every row, tt
     -
     - 0 errors
     -
     - 0 bits
   * - level_window
     - min(V0, VREF31) less max(V1, VREF0) after 5 us of hold, just before SAE
     - 197.1 mV (ss_cold)
     - 430.9 mV
     - 482.1 mV (ff_hot)
     - at least 160 mV
   * - level_one
     - Code-31 tap less the highest held one
     - 466.6 mV (fs_hot)
     - 859.2 mV
     - 1146.8 mV (ff_hot)
     - at least 160 mV
   * - level_zero
     - Lowest held zero less the code-0 tap
     - 424.3 mV (sf_hot)
     - 430.9 mV
     - 537.7 mV (fs_hot)
     - at least 160 mV
   * - level_zero_drift
     - A held zero's RBL change from RWL falling to SAE rising
     - 2.80 mV (fs_hot)
     - 3.54 mV
     - 4.86 mV (ff_hot)
     - at most 5 mV
   * - static_trim_errors
     - Production code read at 1.62 and 1.98 V, 0 and 70 C, at the ss, sf and fs processes (see "Trim")
     - 0 errors
     -
     - 0 errors
     - 0 bits
   * - static_trim_margin
     - REFL less RBL at the latch for the same reads
     - -17.4 mV (sf, 1.98 V, 0 C)
     -
     -
     - at least 50 mV, unmet (out of reach)
   * - trip_error
     - The rule's codes against the codes at which the latch in place flips
     - 0 codes (ss_cold)
     - 1 code
     - 1 code
     - at most 1 code
   * - vref_release
     - VREF less its tap when the lines are released for the read
     - 0.005 step (ss_cold)
     - 0.007 step
     - 0.010 step (fs_hot)
     - at most 0.1 step
   * - vref_reconnect
     - Largest VREF excursion when the 16 reference lines reconnect
     - 0.065 step (ss_cold)
     - 0.081 step
     - 0.098 step (ff_hot)
     - at most 0.1 step
   * - window_lead
     - Delay-line tap late2 falling less late3 rising, 4.0 ns high time
     - 1.21 ns (ss_cold)
     - 2.20 ns
     - 2.68 ns (ff_hot)
     - at least 0.45 ns
   * - wbl_toggle_shift
     - REFL less RBL with WBL toggling against WBL still, ss_cold and sf_hot
     - 0.013 step (ss_cold)
     -
     - 0.081 step (sf_hot)
     - at most 0.333 step
   * - wbl_toggle_errors
     - Reads with WBL toggling, ss_cold and sf_hot
     - 0 errors
     -
     - 0 errors
     - 0 bits
   * - refl_coupling
     - REFL's change while RBL discharges with a one, column alone, tt, ss_cold and ff_hot
     - 0.033 step (ss_cold)
     - 0.072 step
     - 0.095 step (ff_hot)
     - at most 0.333 step

.. list-table:: Project's rows, schematic, run of d4fa8fb
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - ladder_settle
     - VREF within a quarter step of its new tap after a code change
     - 261 ns (ff_hot)
     - 305 ns
     - 422 ns (ss_cold)
     - at most 500 ns
   * - sa_offset_refl_low
     - Latch alone, inputs at 0.585 of the supply (code 6), 30 mismatch samples, tt, 3 sigma
     - -18.2 mV
     -
     - 18.4 mV
     - at most 30 mV
   * - sa_offset_refl_high
     - Latch alone, inputs at 0.748 of the supply (code 17), 30 mismatch samples, tt, 3 sigma
     - -20.3 mV
     -
     - 21.8 mV
     - at most 30 mV

The power split by block is a schematic figure without the drawn column's wiring (``make power-split`` on
commit 0f61b14), so it adds up to 0.370 mW: 0.042 mW for the ladder, 0.051 mW for the read bitlines, 0.032 mW
for the write bitlines, 0.130 mW for the sense amplifiers and 0.115 mW for the rest of the periphery. The
model's agreement with the transistors (model_agreement, at most 10% by the specification) and the controller's
rows are given in the README.

Two rows are unmet. The stretch row read_access_fast misses 4 ns by 1.22 ns, because RWL stays high for 3.7 to
3.8 ns with a 4.0 ns high time and the strobe must follow its fall (note "Stretch access of 4 ns out of
reach"). It is printed and gates nothing. The row static_trim_margin is out of reach with the specification's
write device, and "Trim" gives its figures.

Trim
----

Production procedure
~~~~~~~~~~~~~~~~~~~~

Production trim is done at 1.62 V, where a held one sits highest against the ladder, whose taps are fixed
fractions of VDD. The tester runs the procedure below at two temperatures.

1. At 70 C with a 3.75 ns clock high time, every row is written with ones, held for 5 us with D at the
   complement and read, first at code 31. If a one fails there, the part has no valid code and fails.
   Otherwise a binary search finds the lowest code at which every row reads all ones.
2. At 0 C with a 4.25 ns high time, the zeros are searched the same way from code 0, for the highest code at
   which every row reads all zeros.
3. If the lowest one-code lies above the highest zero-code, the part fails. Otherwise the code programmed on
   TRIM is the floor of the mean of the two.
4. Every row is written, held and read once more with ones and with zeros at that code, and any error fails
   the part.

Every probe writes afresh and holds for the full 5 us. The ladder settles within 500 ns of a code change
(ladder_settle), and the procedure waits at least that long. The one and the zero are searched at different
temperatures because no single temperature bounds both levels. A held one sits highest when hot and with the
short high time, and a held zero lowest when cold and with the long one.

Production conditions
~~~~~~~~~~~~~~~~~~~~~

The ``conditions`` bench trims the extracted column with this procedure at the ss, sf and fs processes, and
then reads held ones (3.75 ns high time) and held zeros (4.25 ns) with the programmed code after 5 us of hold at
1.62 and 1.98 V, 0 and 70 C. The margins are REFL less RBL at the latch just before SAE, in the reading's
sense.

.. list-table:: Production trim, extracted column, conditions runs of the run of d4fa8fb
   :header-rows: 1

   * - Process
     - Code
     - Lowest one-code
     - Highest zero-code
     - 1.62 V, 0 C
     - 1.62 V, 70 C
     - 1.98 V, 0 C
     - 1.98 V, 70 C
     - Wrong bits
   * - ss
     - 16
     - 15
     - 17
     - 34.7 mV
     - 30.5 mV
     - -7.3 mV
     - 102.5 mV
     - 0
   * - sf
     - 8
     - 7
     - 9
     - 33.2 mV
     - 34.0 mV
     - -17.4 mV
     - 169.8 mV
     - 0
   * - fs
     - 15
     - 13
     - 18
     - 92.4 mV
     - 48.6 mV
     - 79.7 mV
     - 185.9 mV
     - 0

Every held one and zero reads right with one code over the supply and temperature range, but
static_trim_margin (at least 50 mV) is unmet, with -17.4 mV at sf, 1.98 V and 0 C as its figure. A zero
written through the pfet sits at a level in volts (1.2 to 1.33 V at ss and sf in these runs), while the taps
are fractions of the supply. At ss and sf the held zero at 1.98 V and 0 C and the held one at 1.62 V and 70 C
therefore lie within 0.015 of the supply of each other, where one code needs 0.056. The best margin among the
recorded attempts with the specification's devices is 9.8 mV at sf, with the zeros searched at 1.98 V
(extracted column of commit d2f82ad, record "static_trim_margin, attempt 1: zeros searched at 1.98 V"). A
low-threshold write pfet meets the row, but the specification names a pfet_01v8, so the row is recorded as out
of reach (note "One trim code over supply on the drawn column").

Trim rule on the level runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each corner the ``pattern_trim`` bench applies the same rule to a level run, which holds rows 0 and 15 for
5 us with D at the complement, and then runs the pattern at the code that the rule gives. The held one is the
highest RBL of a one and the held zero the lowest RBL of a zero, both just before SAE, against the same run's
taps. The rule margin is the smaller distance from the programmed tap to the two levels.

.. list-table:: Level runs, extracted column, pattern_trim of the run of d4fa8fb
   :header-rows: 1

   * - Corner
     - Held one
     - Held zero
     - VREF0
     - VREF31
     - Window
     - Code
     - Rule margin
   * - tt
     - 0.861 V
     - 1.324 V
     - 0.893 V
     - 1.720 V
     - 431 mV
     - 8
     - 218 mV
   * - ss_cold
     - 1.043 V
     - 1.240 V
     - 0.804 V
     - 1.548 V
     - 197 mV
     - 14
     - 97 mV
   * - ff_hot
     - 0.745 V
     - 1.465 V
     - 0.983 V
     - 1.892 V
     - 482 mV
     - 8
     - 247 mV
   * - sf_hot
     - 0.829 V
     - 1.406 V
     - 0.983 V
     - 1.892 V
     - 424 mV
     - 7
     - 219 mV
   * - fs_hot
     - 1.081 V
     - 1.342 V
     - 0.804 V
     - 1.548 V
     - 260 mV
     - 17
     - 130 mV

.. figure:: plots/levels.png

   Held one, held zero and the code-0 and code-31 taps at each corner, with the window between them and the tap
   of the code that the rule programs. Extracted column, level runs of ``pattern_trim`` in the run of d4fa8fb.

Model and trim controller
-------------------------

The real-number SystemVerilog model ``saurel_model`` has the macro's pins as logic and keeps its analog state
in real variables: a storage-node voltage for each cell, RBL and REFL for each column, and VREF. Its parameters
come from block runs of the ``model`` bench at the same corner. These are the cell's read current table, its
written levels and hold curves, the capacitance of RBL and REFL measured by a current step into the extracted
column, the wordline edges of the edges run and the ladder's taps. The same bench reads a held one and a held
zero on the extracted column and on the model and gives the model's RBL error at the strobe as a share of the
difference between the two transistor levels (model_agreement, at most 10% by the specification).

.. list-table:: Model against the extracted column, held one and zero after 5 us, ``model`` bench in the pinned whole run of 978be5c
   :header-rows: 1

   * - Corner
     - Column one / zero (V)
     - Model one / zero (V)
     - Error (% of the window)
   * - tt
     - 0.8563 / 1.3240
     - 0.8624 / 1.3271
     - 1.31
   * - ss_cold
     - 1.0424 / 1.2410
     - 1.0481 / 1.2451
     - 2.90
   * - ff_hot
     - 0.7460 / 1.4655
     - 0.7509 / 1.4688
     - 0.68
   * - sf_hot
     - 0.8302 / 1.4062
     - 0.8352 / 1.4094
     - 0.86
   * - fs_hot
     - 1.0797 / 1.3423
     - 1.0858 / 1.3437
     - 2.33

Records too long for CI use the model (``make model-hold`` and ``make model-trim`` on the tree of 978be5c,
recorded in ``doc/records/``). At ff_hot and the code that the rule gives after 5 us (8), the window falls from 486.3 mV
after 1 us of hold to 484.0 mV after 100 us, and the worst margin from 252.1 to 249.8 mV, with no bit read
wrong, because a held zero's storage node rises by only 2.2 mV over the hold. The production trim of a
thousand parts with typical devices, each cell's read current drawn with a sigma of 2.10% (fitted to the
spread of the margin bench's samples) and each latch's offset with a sigma of 7.6 mV, passes 993 parts. The
seven that fail have crossed codes. It programs code 12 in 948 parts, 11 in 43 and 13 in 2, and the worst
margin at the search conditions of a passing part is 0.1 mV, with a median of 14.9 mV, so the window at 1.62 V
is the yield limiter of the trim.

.. figure:: plots/model_hold.png

   Window and worst margin against hold time up to 100 us at ff_hot, model (``make model-hold``).

.. figure:: plots/model_trim.png

   Codes that the production trim programs in a thousand parts, model (``make model-trim``).

The trim controller ``saurel_trimctl`` runs the production procedure in a tester mode from CLK. The tester
issues one command at a time and changes the temperature between the two searches. The controller counts the
5 us holds in clock cycles (HOLD_CYCLES, 250 at 50 MHz) and waits at least SETTLE_CYCLES (25, which is 500 ns)
after a code change. Its self-checking bench runs it around the model with the typical parameter file and
reads six parts right (a nominal part, a cell stuck low, a cell stuck high, a window one code wide at each
end and crossed codes), and its reset test in Icarus finds no unknown output. Through the kit's OpenROAD
flow on sky130_fd_sc_hd at 50 MHz with a 5% derate it routes with no violation (386 cells after synthesis),
with 0.190 ns of setup slack at the slow library and 0.202 ns of hold slack at the fast one
(``controller_bench``, ``controller_reset`` and ``controller_flow`` in the pinned whole run of 978be5c).

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - The macro's CLK, and an active-low asynchronous reset.
   * - start, command[1:0]
     - input
     - A rising start runs the command: 0 searches the ones, 1 searches the zeros and 2 programs the mean
       code and verifies every row.
   * - busy, done, fail
     - output
     - Busy while a command runs, done when it has ended, and fail for a part with no valid code, crossed
       codes or an error in the final check.
   * - one_code[4:0], zero_code[4:0], code[4:0]
     - output
     - The lowest one-code, the highest zero-code and the programmed code.
   * - wa[3:0], we, d[15:0], ra[3:0], re, trim[4:0]
     - output
     - Drive the macro's WA, WE, D, RA, RE and TRIM.
   * - q[15:0]
     - input
     - The macro's Q.

Layout
------

One column, 16 gain cells with their precharge, REFL and latch, is drawn in Magic from the kit's device
generators (README, "Column layout", and the document "Column layout"). The cells are stacked in mirrored pairs
along RBL and WBL, a VSS track runs between RBL and REFL and another shields WBL, and the latch's input pair is
common-centroid with dummies. Every bench that includes the column simulates its extraction. The periphery
and the ladder are not drawn, so the macro's outline and pin placement are not given.

.. list-table:: Column layout, make layout and extraction of the run of d4fa8fb
   :header-rows: 1

   * - Figure
     - Value
   * - Width, the column pitch
     - 13.5 um
   * - Height
     - 89.35 um
   * - Cell height, the array pitch
     - 3.575 um
   * - Area per bit, the column over 16 bits
     - 75.4 um\ :sup:`2`
   * - Wiring on RBL and REFL
     - 21.8 and 22.1 fF
   * - RBL-to-REFL coupling
     - 0.156 fF

.. figure:: column_layout.png
   :height: 600

   The drawn column, from ``make layout``.

Limits of the characterization
------------------------------

The level runs hold and read rows 0 and 15 only, so in each corner and sample the trim rule sees 32 of the 256
cells, and the margin bench reads 32 more in rows 1 and 14. The other 192 cells of a sample are neither trimmed
on nor read after a hold. The pattern is not run at the 3.75 and 4.25 ns high times, for which the
``conditions`` reads stand in. The ``wbl_toggle`` bench has one column, so the neighbouring columns' WBLs and
the supply bounce of 16 drivers are not simulated. Each block's shortest bench was also run at the crossings of
the supply, temperature and passive ranges with the process, on commit 685a25a (document "Crossings"). Every
block works there, and the stretch access is missed at all four crossings. At ss_cold_low_rc (ss, 1.62 V, 0 C,
low resistance and capacitance) read access is 6.200 ns at the untrimmed code 9, past the specification's
6 ns, and 5.502 ns at code 12, which the level run's rule gives there.

The model's thousand-part trim draws typical devices only, reuses the cells' spread measured at ff_hot at the
search conditions, and draws no separate spread of leakage or written level. The controller's timing assumes
a setup of 1.0 ns and a hold of 0.5 ns at the macro's inputs, which are not characterized on transistors, and
the kit's fast library stops at 1.95 V, below the macro's 1.98 V.

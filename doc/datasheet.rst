Saurel datasheet
================

Saurel is a 16 x 16 gain-cell eDRAM line buffer, a hard macro on SKY130 for an image-sensor readout chip. It
holds one row of pixel codes between column readout and compression. Every bit is a 3T gain cell with separate
write and read ports, so one row can be written while another is read in the same 20 ns cycle. Each column
compares its read bitline with a reference taken from a 5-bit resistor ladder, and the ladder's code is trimmed
in production so that the reference lies between a held one and a held zero after 5 us of hold.

Every figure in this document names its source and the run that made it. The source is the extracted column
(the Magic extraction of the drawn column, capacitance only, with the rest of the macro as schematics), the
schematic, or the real-number model. Unless a figure names another run, it comes from the whole sign-off run
of commit b5ec268 (README, "Results").

Design
------

The gain cell has a pfet_01v8 write device (0.42/1 um) switched by the write wordline WWLB, which is active
low, an nfet_01v8 storage device (0.55/0.5 um) whose gate is the storage node, and an nfet_01v8 read device
(0.55/0.15 um) switched by the read wordline RWL. A one is written at the full supply, and a zero stops near
the threshold of the write pfet. The sources of all 256 storage devices sit on vrs, which the read source, a
flipped voltage follower from ladder tap 18 (0.763 of the supply), holds a threshold below that tap. The
storage device of a held zero is therefore nearly off, while that of a held one conducts. After 5 us of hold
the lowest storage node of a one is 1.8291 V and the highest of a zero
1.1742 V over the five corners (extracted column, level runs of ``pattern_trim``).

A column holds 16 cells on one read bitline (RBL) and one write bitline (WBL), the RBL precharge pfet, a
reference line (REFL), a StrongARM latch and an output latch. REFL runs only beside the latch, and a MIM
capacitor lumps the load that RBL takes from the array. REFL is sampled from VREF through a transmission
gate while the write window is open. Each latch compares RBL with its own REFL, so the latch's kickback reaches both
inputs alike and the shared VREF is not loaded while the 16 latches fire. RBL carries a dummy of the sampling
gate, so that both lines take the same kick when they are released.

The ladder is a string of identical res_high_po units with a 32-to-1 transmission-gate tree selected by TRIM
and 2 pF of MIM decoupling on VREF. Because its taps are ratios of identical units, code 0 lies at
49.63% of the supply or below and code 31 at 95.56% or above at every
corner (schematic, ladder runs). One code step is 1/67.5 of the supply, which is 24.0 mV at 1.62 V and 29.3 mV at
1.98 V.

The periphery contains the 4-to-16 read and write decoders with their wordline drivers, a write-bitline driver
with its data latch for each column, and the clock and timing block. The timing block derives the read
decoder's window (rwinb), the strobe (SAE), the precharge (PREB) and the write enable (WEN) from CLK through a
delay line of long-channel inverters, which slows with the read path at low supply and at the slow corner.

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

The trim places the reference for a hold of 5 us. Reads after 20 us of hold at ff_hot are given by the
stretch row retention_20us below, but the trim is not made for them.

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
     - Cycle clock, 50 MHz. The rising edge starts a read, and the write follows the falling edge. The high
       time must lie between 3.75 and 4.25 ns, which the trim procedure and the precharge window's gate
       (window_lead) assume.
   * - RA[3:0], RE
     - input
     - Read row and read enable, captured while CLK is low and held from its rising edge.
   * - WA[3:0], WE
     - input
     - Write row and write enable, captured while CLK is high and held from its falling edge.
   * - D[15:0]
     - input
     - Write data, captured with WA at every falling edge, also with WE low, and driven onto WBL in the
       write window.
   * - Q[15:0]
     - output
     - Read data, valid 4.413 ns after the rising edge at the latest and held until the strobe
       of the next cycle (see "Timing of a cycle").
   * - TRIM[4:0]
     - input
     - Static reference code, code 0 the lowest. It must be set by production trim (see "Trim").
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V. The cells' n-well is VDD.

An untrimmed part reads at whatever code its pins hold. The benches read at code 20 before trim, and the trim
rule gives code 22 at tt (extracted column, level run of ``pattern_trim``). A part must
be trimmed before use.

Timing of a cycle
-----------------

A cycle is 20 ns. At the rising edge of CLK the precharge and the reference sampling switch off, so every RBL
and REFL floats, and the selected read wordline rises. A held one turns its storage device on and discharges
RBL well below REFL, while the storage device of a held zero stays nearly off and its RBL stays near the
precharge. The timing block closes the read decoder's window 7 delay stages after the rising edge, so that RWL
falls and RBL is frozen. SAE rises 4 stages later, 11 stages after the edge, and fires each column's latch
against its own REFL, and the output latch then drives Q. SAE falls 20 stages after the rising edge, and its
fall resets the latch. Because every edge of the read is timed by delay stages from the rising edge, which slow
with the cells, neither the strobe nor the access depends on the clock's high time.

Q changes before the falling edge at tt and just after it at ss_cold, so Q must not be taken at the falling
edge of the cycle that reads. It becomes valid and stays valid as below, counted from the rising edge of that
cycle, until the strobe of the next cycle, which fires whether or not RE is set.

.. list-table:: Q window from the rising edge of the cycle that reads, extracted column, the whole run of b5ec268
   :header-rows: 1

   * - Corner
     - Q valid after (ns)
     - Q held until (ns)
   * - tt
     - 2.966
     - 22.70
   * - ss_cold
     - 4.413
     - 24.05
   * - ff_hot
     - 2.278
     - 22.05
   * - sf_hot
     - 2.648
     - 22.43
   * - fs_hot
     - 3.632
     - 23.32

The write window opens 22 stages after the falling edge. RBL is precharged, REFL is reconnected to VREF, WBL
takes the data captured at the falling edge and the selected write wordline stays open until the next rising
edge. WBL therefore never moves while RBL floats. A row can be read and written in the same cycle, as the
pattern does when it reads a row and overwrites it with the inverse. The window is also gated by a tap of the
delay line 12 stages after the rising edge, which is still high at the falling edge, so that the window stays
shut after the falling edge until the 22-stage tap has risen. That gate has at least
1.477 ns to spare with a 4.0 ns high time (window_lead, extracted column, trip runs), and a
3.75 ns high time takes 0.25 ns of it.

The figures of a read below come from the access runs on the extracted column at ss_cold (1.62 V) with a
4.0 ns high time and code 22, the deck's code for the ss process, where the conditions runs program code
22. RWL, SAE and Q are timed at half the supply. The first and third lines are the larger of the two reads' figures, and the second and fourth are
those of the slower read.

.. list-table:: Read timing, extracted column, access runs of the whole run of b5ec268
   :header-rows: 1

   * - Interval
     - 0 C
     - 70 C
   * - CLK rise to RWL rise
     - 1.142 ns
     - 1.081 ns
   * - RWL high time
     - 1.589 ns
     - 1.652 ns
   * - RWL rise to SAE rise
     - 2.363 ns
     - 2.391 ns
   * - SAE rise to Q
     - 0.7706 ns
     - 0.7811 ns
   * - RWL rise to Q, one
     - 3.128 ns
     - 3.169 ns
   * - RWL rise to Q, zero
     - 2.962 ns
     - 2.981 ns
   * - Read access, the slower read
     - 3.128 ns
     - 3.169 ns

The access bench requires Q to turn over in both reads and to hold the new value at a late sample of the
cycle (19.5 ns after the rising edge in the read of the one), and the pattern checks Q 3 ns after the falling
edge.

The benches drive every input through 300 Ohm with 200 ps edges. RA and RE change 8 ns before the rising edge,
and WA, WE and D change 1 ns after it. Each Q is loaded with an inverter and 5 fF. The setup and hold times of
the inputs are not characterized.

The model bench measures the same edges on the extracted column at every corner for the model's parameters
(rwl_rise, rwl_fall, sae_rise and q_delay in each corner's parameter file).

.. figure:: plots/read_waveforms.png

   Reads of row 0 after 5 us of hold with D at the complement, a held one and a held zero, column 0, at
   ss_cold, at the untrimmed code 20, with the tap of the code that the rule gives there
   (21) dashed. The clock drawn is the one's read. Extracted column, level run of
   ``pattern_trim`` at ss_cold in the whole run of b5ec268.

Electrical characteristics
--------------------------

Typ is the figure at tt. Min and max are the extremes over the corners or samples given under Conditions, and
every row holds at every one of them. The limits marked "spec." are the specification's, and the others are the
project's own.

.. list-table:: Specification's rows, extracted column, the whole run of b5ec268
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - pattern_typical
     - Checkerboard, inverse and a word of its own in every row, code 20, tt
     -
     - 0 errors in 768 bits
     -
     - 0 bits (spec.)
   * - pattern_trimmed
     - Checkerboard and inverse at the trimmed code, five corners
     -
     - 0 errors in 512 bits
     - 0 errors
     - 0 bits (spec.)
   * - retention_5us
     - Ones and zeros after 5 us of hold, after trim, ff_hot
     - 0 errors, margin 268.4 mV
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
     - RWL rise to Q, ss_cold at 0 and 70 C, code 22
     - 3.128 ns
     -
     - 3.169 ns
     - at most 6 ns (spec.)
   * - read_access_fast (stretch)
     - As above
     - 3.128 ns
     -
     - 3.169 ns
     - at most 4 ns (spec.)
   * - read_margin
     - REFL less RBL at the latch after 5 us of hold, after trim, ff_hot, 20 mismatch samples
     - 108.1 mV
     -
     - 259.4 mV
     - at least 50 mV (spec.)
   * - power
     - One full-row write and one read every 20 ns, tt
     -
     - 0.4915 mW
     -
     - at most 0.6 mW (spec.)

.. list-table:: Specification's rows, schematic, the whole run of b5ec268
   :header-rows: 1
   :widths: 18 30 13 13 13 13

   * - Row
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - sa_offset
     - Latch alone, inputs at 0.8 of the supply, 30 mismatch samples, tt, mean and 3 sigma
     - -21.76 mV
     -
     - 24.20 mV
     - at most 30 mV (spec.)
   * - ladder_current
     - Worst code, five corners
     - 19.04 uA
     - 23.43 uA
     - 29.17 uA
     - at most 40 uA (spec.)
   * - ladder_bottom
     - Code 0 as a share of the supply, five corners
     -
     - 49.63%
     - 49.63%
     - at most 50% (spec.)
   * - ladder_top
     - Code 31 as a share of the supply, five corners
     - 95.56%
     - 95.56%
     -
     - at least 95% (spec.)

.. list-table:: Project's rows, extracted column, the whole run of b5ec268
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
     - 327.6 mV
     - 455.3 mV
     - 668.4 mV
     - at least 160 mV
   * - level_one
     - Code-31 tap less the highest held one
     - 327.6 mV
     - 455.3 mV
     - 668.4 mV
     - at least 160 mV
   * - level_zero
     - Lowest held zero less the code-0 tap
     - 711.8 mV
     - 896.8 mV
     - 1011.0 mV
     - at least 160 mV
   * - level_zero_drift
     - A held zero's RBL change from RWL falling to a tenth of the supply to SAE rising
     - 0.5537 mV
     - 0.8045 mV
     - 1.054 mV
     - at most 5 mV
   * - static_trim_errors
     - Production code read at 1.62 and 1.98 V, 0 and 70 C, at the ss, sf and fs processes (see "Trim")
     -
     -
     - 0 errors
     - 0 bits
   * - static_trim_margin
     - REFL less RBL at the latch for the same reads
     - 166.8 mV
     -
     -
     - at least 50 mV
   * - trip_error
     - The rule's codes against the codes at which the latch in place flips
     - 0 codes
     - 0 codes
     - 1 codes
     - at most 1 code
   * - vref_release
     - VREF less its tap when the lines are released for the read
     - 0.0035 step
     - 0.0037 step
     - 0.0078 step
     - at most 0.1 step
   * - vref_reconnect
     - Largest VREF excursion when the 16 reference lines reconnect
     - 0.062 step
     - 0.077 step
     - 0.091 step
     - at most 0.1 step
   * - window_lead
     - Delay-line tap late2 falling less late3 rising, 4.0 ns high time
     - 1.477 ns
     - 2.355 ns
     - 2.77 ns
     - at least 0.45 ns
   * - wbl_toggle_shift
     - REFL less RBL with WBL toggling against WBL still, ss_cold and sf_hot
     - 0.044 step
     -
     - 0.1213 step
     - at most 0.333 step
   * - wbl_toggle_errors
     - Reads with WBL toggling, ss_cold and sf_hot
     -
     -
     - 0 errors
     - 0 bits
   * - refl_coupling
     - REFL's change while RBL discharges with a one, column alone, tt, ss_cold and ff_hot
     - 0.118 step
     - 0.126 step
     - 0.141 step
     - at most 0.333 step

.. list-table:: Project's rows, schematic, the whole run of b5ec268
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
     - 261.2 ns
     - 305.2 ns
     - 422.2 ns
     - at most 500 ns
   * - sa_offset_refl_low
     - Latch alone, inputs at 0.585 of the supply (code 6), 30 mismatch samples, tt, mean and 3 sigma
     - -17.93 mV
     -
     - 19.16 mV
     - at most 30 mV
   * - sa_offset_refl_high
     - Latch alone, inputs at 0.748 of the supply (code 17), 30 mismatch samples, tt, mean and 3 sigma
     - -20.28 mV
     -
     - 22.63 mV
     - at most 30 mV
   * - readsource_peaking
     - Read source's closed-loop response from tap 18 with no read current, peak above its low-frequency gain
     - 0 dB
     - 0 dB
     - 0.238 dB
     - at most 1 dB

The row readsource_peaking holds the follower with no read current, as its bench runs it. While the bitlines
discharge into vrs the loop's phase margin is lower and the response peaks above 1 dB, but the loop stays stable
and every read is right. The power split by block, the model's agreement with the transistors (model_agreement,
at most 10% by the specification) and the controller's rows are given in the README.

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
temperatures because no single temperature bounds both levels. A held one sits highest when hot, and a held
zero lowest when cold. The searches use the shortest and the longest high time that CLK allows, although the
strobe does not depend on it.

Production conditions
~~~~~~~~~~~~~~~~~~~~~

The ``conditions`` bench trims the extracted column with this procedure at the ss, sf and fs processes, and
then reads held ones (3.75 ns high time) and held zeros (4.25 ns) with the programmed code after 5 us of hold at
1.62 and 1.98 V, 0 and 70 C. The margins are REFL less RBL at the latch just before SAE, in the reading's
sense.

.. list-table:: Production trim, extracted column, conditions runs of the whole run of b5ec268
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
     - 22
     - 15
     - 29
     - 180.5 mV
     - 180.3 mV
     - 260.0 mV
     - 235.9 mV
     - 0
   * - sf
     - 18
     - 11
     - 26
     - 198.6 mV
     - 183.1 mV
     - 248.5 mV
     - 286.5 mV
     - 0
   * - fs
     - 24
     - 18
     - 31
     - 184.2 mV
     - 166.8 mV
     - 265.2 mV
     - 237.1 mV
     - 0

One code serves the whole supply and temperature range because the storage device of a held zero, with its
source on vrs, is nearly off, so the zero's RBL stays near the precharge, which is a share of the supply like
the ladder's taps, while a held one still discharges RBL at 1.62 V and 70 C (static_trim_errors and
static_trim_margin, at least 50 mV).

Trim rule on the level runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each corner the ``pattern_trim`` bench applies the same rule to a level run, which holds rows 0 and 15 for
5 us with D at the complement and reads them at the untrimmed code 20, and then runs the pattern at the code
that the rule gives. The held one is the highest RBL of a one and the held zero the lowest RBL of a zero, both
just before SAE, against the same run's taps. The rule margin is the smaller distance from the programmed tap to
the two levels.

.. list-table:: Level runs, extracted column, pattern_trim of the whole run of b5ec268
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
     - 1.2643 V
     - 1.7896 V
     - 0.8927 V
     - 1.7196 V
     - 455.3 mV
     - 22
     - 213.1 mV
   * - ss_cold
     - 1.1152 V
     - 1.5151 V
     - 0.8033 V
     - 1.5477 V
     - 399.9 mV
     - 21
     - 190.5 mV
   * - ff_hot
     - 1.3222 V
     - 1.9932 V
     - 0.9823 V
     - 1.8917 V
     - 569.5 mV
     - 21
     - 273.0 mV
   * - sf_hot
     - 1.2233 V
     - 1.9537 V
     - 0.9822 V
     - 1.8917 V
     - 668.4 mV
     - 20
     - 342.3 mV
   * - fs_hot
     - 1.2201 V
     - 1.6263 V
     - 0.8033 V
     - 1.5477 V
     - 327.6 mV
     - 24
     - 158.3 mV

.. figure:: plots/levels.png

   Held one, held zero and the code-0 and code-31 taps at each corner, with the window between them and the tap
   of the code that the rule programs. Extracted column, level runs of ``pattern_trim`` in the whole run of b5ec268.

Model and trim controller
-------------------------

The real-number SystemVerilog model ``saurel_model`` has the macro's pins as logic and keeps its analog state
in real variables: a storage-node voltage for each cell, RBL and REFL for each column, VREF, and the read
source's vrs with the two internal nodes of its follower. Every bitline's read current flows into vrs, so a one
reads lower the fewer ones its word holds. The parameters come from block runs of the ``model`` bench at the
same corner. These are the cell's read current table against the storage node, vrs and RBL, the read source's
device tables and fitted capacitances, its written levels and hold curves, the capacitance of RBL and REFL
measured by a current step into the extracted column, the read wordline's pulse and the strobe from the edges
run, and the ladder's taps. The same bench reads a held one and a held zero on the extracted column and on the
model, and the model's RBL at the strobe lies within 5.895% of the difference between the
two transistor levels at every corner (model_agreement, at most 10% by the specification). In a word with a
single one and in the checkerboard it lies within 5.848% of the checkerboard's window
(model_agreement_mixed, the project's row).

Records too long for CI use the model (``make model-hold`` and ``make model-trim``, the records "Window and
margin against hold time" and "Production trim of a thousand parts"). At ff_hot and the code that the rule
gives after 5 us (21), the margin goes from 309.6 mV after
1 us of hold to 277.0 mV after 100 us, and 0
bits are read wrong after 100 us. The production trim of a thousand parts with typical devices, each cell's
read current and storage node and each latch's offset drawn from the spreads of the margin and offset benches,
passes 993 parts at codes 24 to 28, with a
worst margin of 0.9 mV and a median of 53.3
mV at the search conditions. The fitted spread leaves the ones 43% more spread than in the margin samples of 1b4c64c that it was fitted to (record
"Production trim of a thousand parts", section "Mismatch"), so these figures bound the trim's yield from below.

.. figure:: plots/model_hold.png

   Window and worst margin against hold time up to 100 us at ff_hot, model (``make model-hold``).

.. figure:: plots/model_trim.png

   Codes that the production trim programs in a thousand parts, model (``make model-trim``).

The trim controller ``saurel_trimctl`` runs the production procedure in a tester mode from CLK. The tester
issues one command at a time and changes the temperature between the two searches. The controller counts the
5 us holds in clock cycles (HOLD_CYCLES, 250 at 50 MHz) and waits at least SETTLE_CYCLES (25, which is 500 ns)
after a code change. Its self-checking bench runs it around the model with the typical parameter file and
reads six parts (a nominal part, a cell stuck low, a cell stuck high, a window one code wide at each end and
crossed codes) with 0 failures, and its reset test in Icarus finds
0 unknown outputs. Through the kit's OpenROAD flow on sky130_fd_sc_hd at
50 MHz with a 5% derate it routes with 0 violations, with
0.19 ns of setup slack and 0.202 ns of hold
slack at the worse of the slow and fast libraries (``controller_bench``, ``controller_reset`` and
``controller_flow`` in the whole run of b5ec268).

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
along RBL and WBL, a VSS track runs between RBL and REFL, WBL runs along the column's edge beyond the cells' VDD
track and vrs, and the latch's input pair is common-centroid with dummies. RBL carries no capacitor, and REFL's
2.65 by 2.65 um MIM capacitor lies over the array. Every bench that includes the column simulates its
extraction. The periphery, the read source and the ladder are not drawn, so the macro's outline and pin placement
are not given.

.. list-table:: Column layout (document "Column layout", "Figures")
   :header-rows: 1

   * - Figure
     - Value
   * - Width, the column pitch
     - 6.5 um
   * - Height
     - 57.29 um
   * - Cell, the array pitch
     - 6.5 by 1.655 um (10.76 um\ :sup:`2`)
   * - Area per bit, the column over 16 bits
     - 23.31 um\ :sup:`2`
   * - Wiring on RBL and REFL
     - 11.55 and 6.99 fF
   * - RBL-to-REFL coupling
     - 0.222 fF

.. figure:: column_layout.png
   :height: 600

   The drawn column, from ``make layout``.

Limits of the characterization
------------------------------

The level runs hold and read rows 0 and 15 only, so in each corner and sample the trim rule sees 32 of the 256
cells, and the margin bench reads 32 more in rows 1 and 14. The other 192 cells of a sample are neither trimmed
on nor read after a hold. The pattern is not run at the 3.75 and 4.25 ns high times, for which the
``conditions`` reads stand in. The ``wbl_toggle`` bench has one column, so the neighbouring columns' WBLs and
the supply bounce of 16 drivers are not simulated. The read source's stability row is judged with no read
current. The crossings of the supply, temperature and passive ranges with the process were run on an earlier
read path, before the read source and the present cell, and were not repeated on them (document "Crossings").

The model's thousand-part trim draws typical devices only, reuses the cells' spread measured at ff_hot at the
search conditions, and draws no separate spread of leakage or written level. The controller's timing assumes
a setup of 1.0 ns and a hold of 0.5 ns at the macro's inputs, which are not characterized on transistors, and
the kit's fast library stops at 1.95 V, below the macro's 1.98 V.

# Model's one in a word of mixed levels

Every storage device's source sits on `vrs`, which the read source holds about a threshold below ladder tap 18. A column that reads a one discharges its bitline into `vrs`, and the follower's sink cannot take that current at once, so `vrs` rises while the bitlines discharge. The more ones a word holds, the higher `vrs` rises and the less current each one draws. On the extracted macro at tt, a held one reads 1.244 V at the strobe in 0xFFFF and 1.040 V in 0x0001, where `vrs` peaks 102 and 17 mV above rest.

The model had no `vrs`. Its read table and discharge lines were taken with all 16 columns at the same level, so a one in any other word read as it does in 0xFFFF. The model bench compared only uniform words, and the fault showed first in a whole-macro run at tt: the single one 26.8% of the checkerboard's window away from the model.

## Fix

The model bench now also reads a word with a single one and the checkerboard (row model_agreement_mixed), and the model steps the read source with the bitlines. The source is three nodes (`vrs`, the sink's gate and the node behind the decoupling resistor). Its device currents are dc tables of the block against `vrs` and the gate, and its capacitances and resistor are fitted by least squares to a run of current pulses from 20 to 480 uA into `vrs`. The read table gains a dimension in `vrs`, at seven levels from 50 mV below rest to 250 mV above it.

Two further faults turned up on the way, both in the model's block runs and not in the circuit.

- The column runs stood for the other 15 columns with fixed capacitors on the shared nets. A read wordline's real load includes the gates of 15 more read devices, whose charge follows the cells and their bitlines, and the wordline closed 19 ps later than in the macro. A held one then read 48 mV low against the macro. The runs now copy the currents of the simulated columns into every shared net (both wordline buses, the precharge, reference and strobe lines, `vrs`, and the write drivers' clocks), and the reference's one matches the macro's to 0.1 mV at tt.
- The discharge lines correct the static table for the charge that a falling bitline pulls out of the cell. Added at every level of `vrs` as one difference, that correction left the mixed words' ones 59 to 65 mV low at tt (10.2% of the window). The charge grows with the cell's current, so the correction now scales the table by the line's share of the static current, which brought the worst mixed error at tt to 5.5%.

The figures of every corner are in the note on the model's read ("Model's read with the wordline closed before the strobe"). The one still reads up to 35 mV low in the checkerboard at tt, because the model's read starts under a wordline already at its top, and its start (`read_delay`) is fitted to a word of ones, in which `vrs` holds back the cells' early current more than in a mixed word.

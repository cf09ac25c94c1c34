# Margin run slowed ninefold by a switched trim source

The margin bench reads each mismatch sample at its own trimmed code inside the transient that found the code. The first cut drove each trim pin from a behavioural source, the initial level plus the difference to the new code times a ramp at the switch time, with the new level on a DC source that the stopped run altered. The first 40 ns of that deck took 137 s of CPU against 11.5 s for the same deck with plain DC trim sources, and the whole sample had not reached the stop after ten minutes. Both sources multiplied terms whose value and derivative stay exactly zero until the switch, which is the likely cause, but it was not traced further.

The pins are now plain DC sources behind their 300 ohm source resistors, and the stopped run alters their DC values once the last level read has latched, while the clock is low. The pins step through the resistors, the ladder taps dip by up to 60 mV and VREF is back within 0.1 mV of the new tap 400 ns later (ff_hot, seed 3, code 9 to 6), so the 600 ns low time before the first margin read is enough. One sample then takes 136 s of CPU at tt (`SAUREL_CORNER=tt python3 -m saurel.benches margin`).

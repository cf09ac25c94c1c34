# Write-bitline toggle shift from the strobe's placement

With the strobe moved to 11 delay stages after the rising edge, the row `wbl_toggle_shift` at ss_cold read 0.57 of a code step on the schematic, against 0.333. The four reads of a held one were the same to 0.1 mV until 0.5 ns before SAE. The shift came from where each read's SAE crossing fell between time steps: a held one still fell at about 700 mV/ns when the wordline was high through the strobe, and the linearly interpolated crossing moved by some 20 ps between reads.

## Fix

Both reads of a pair are now taken at the delay from the rising edge that the still read gives, so only WBL's effect on the bitline remains. The shift is 0.006 of a step at ss_cold and 0.196 at sf_hot on the schematic. The wordline now closes before the strobe as well (note "Latch deciding while the wordline was still high"), so RBL no longer moves there.

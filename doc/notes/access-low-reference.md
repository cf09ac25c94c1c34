# Late read at a low reference code

At the slow process, 1.62 V and 0 C with low resistance and capacitance, a held one discharges RBL to 0.914 V. At the nominal code 9 the reference line sits at 1.015 V, so the latch sees 101 mV in the right sense. In the level run at that crossing the first one read after the 5 us hold still came out late. SAE rose from 10% to 90% of the supply between 5.63 and 6.39 ns after the rising clock edge, and Q0 crossed half the supply at 7.11 ns and 80% at 7.18 ns, 3.18 ns after the falling edge. The hold-and-read check samples Q 3 ns after the falling edge, so the run counted 16 ones wrong (figure `nominal_code_errors` of `signoff sim signoff/crossings/saurel_crossings.toml levels --corner ss_cold_low_rc`). From RWL rising to Q this read took 6.07 ns. Every run in this note is on the design of commit bbc0a2c, with the column as a schematic.

The access bench shows the same dependence on the code. At this crossing and 0 C the access is 5.619 ns at the bench's own code 16, 5.908 ns at code 10, which the trim rule gives from the level run there, and 6.003 ns at code 9, over the specification's 6 ns (`signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold_low_rc --at temp=0 --at code=9,10`). At ss_cold the trimmed code 14 gives 5.658 ns against 5.604 ns at code 16 (`signoff sim signoff/crossings/saurel_crossings.toml access --corner ss_cold --at temp=0 --at code=14,17`). From RWL falling to Q the read takes 1.50 ns at code 16 and 1.88 ns at code 9, against 1.2 ns in the architecture's read access budget.

Cause: a lower code leaves the one less overdrive at the latch (269 mV at code 16, 100 mV at code 9) and lowers the input common mode with it (from 1.05 to 0.96 V), where the nfet input pair has little gate drive at the slow process and 0 C. The offset bench's resolution time with 20 mV at this crossing is 0.56 ns at a 1.3 V common mode, 0.64 ns at 1.05 V and 0.77 ns at 0.95 V (`signoff sim signoff/crossings/saurel_crossings.toml offset --corner ss_cold_low_rc --samples 0 --at rescm=0.95,1.05,1.3`). The 0.77 ns SAE edge across 16 latches adds to it. The read_access row holds code 16 only, so it does not see the effect.

Proposed fix, not made: sharpen SAE with a stronger last stage in `saurel_timing` and review the 0.81 ns from RWL falling to SAE at half swing, then hold the access at the lowest code that a trim gives at the slow process as well as at code 16, for example a project row on `access.access_ns` at ss_cold with `at = { temp = [0, 70], code = [14, 16] }`. A wider latch tail would also speed the latch at a low common mode, but it costs offset (see the note "Sense amplifier offset too large"). Production trim was not run at this crossing, so whether it programs code 10 or higher there is not known.

# Whole-macro transients ten times too slow

The first whole-macro deck ran six clock cycles in 759 s of CPU. Nearly all of it went into factoring the matrix with ngspice's default Sparse solver, because the macro couples about 1800 devices through shared wordlines and control lines.

Every whole-macro deck now carries `.options klu`. The same six cycles take 75 s.

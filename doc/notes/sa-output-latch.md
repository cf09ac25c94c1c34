# Output latch loading the StrongARM outputs

The first output latch was a NAND pair driven straight from the latch's internal outputs. Its gates and its state loaded one side more than the other, which moved the trip point with the previous result.

Two inverters (set and reset) now buffer the internal outputs, and a NOR latch holds Q. The output latch no longer sees the internal nodes.

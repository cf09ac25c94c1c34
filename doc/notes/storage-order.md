# Storage device on top of the read device

With the storage device between RBL and the read device, its source follows the internal node, so the storage node coupled down through the gate capacitance when RWL rose, and a stored one did not discharge RBL far enough to read.

The storage device now sits at the bottom of the stack, source at VSS, and the read device connects it to RBL. The storage node then bootstraps upwards during a read (a one rises from 1.8 V to about 2.2 V at typical) and returns when RWL falls.

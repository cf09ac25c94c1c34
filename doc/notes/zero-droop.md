# A stored zero pulled the read bitline through the reference

A zero is written through the pfet and stops near its threshold, about 1.1 to 1.2 V, so the storage device of a zero still conducts. With only the wire and drain load on RBL (about 12 fF), a zero drooped about 0.8 V during the 3.2 ns read at typical, and at sf_hot the window between a one and a zero closed (-8 mV).

Two changes fixed it. The storage device has an 8 um channel, which cuts the current of a zero more than that of a one because the zero runs nearer its threshold. Each RBL and each REFL carry a 20 fF MIM capacitor, which slows both lines alike. In a one-column study with ideal drives the window became 529 mV at typical and 279 mV at ss_cold.

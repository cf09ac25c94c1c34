* driver made wider with m= on an own subcircuit

.include demo_inverter.spice

.subckt demo_driver a y vdd vss
Xpre a b vdd vss demo_inverter
Xbuf b y vdd vss demo_inverter
+ m=4
.ends demo_driver

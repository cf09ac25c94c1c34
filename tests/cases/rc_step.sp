* rc step for the raw file reader
vin in 0 pulse(0 1 10n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n

.control
tran 5n 4u
set filetype=ascii
write rc_step_ascii.raw v(in) v(out)
set filetype=binary
write rc_step_binary.raw v(in) v(out)
.endc

.end

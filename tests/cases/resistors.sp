* raw file test case for the reader, one source into resistors and a capacitor, run by make_raw.py

Vsrc a 0 dc 0 sin(0 1 100k) ac 1
r1 a b 1k
Vmeas b 0 0
r2 a c 2k
c1 c 0 1n

.control
tran 100n 20u 0 100n
write tran_binary.raw time v(a) i(Vmeas)
set filetype=ascii
write tran_ascii.raw time v(a) i(Vmeas)
ac dec 10 1k 1meg
write ac_ascii.raw frequency v(a) v(c) i(Vmeas)
set filetype=binary
write ac_binary.raw frequency v(a) v(c) i(Vmeas)
.endc
.end

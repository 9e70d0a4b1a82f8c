* raw file test case for the chain_ac post script, a series resonator and two output branches, run by make_raw.py

vac in 0 dc 0 ac 1

* open loop, zero phase near 300.8 kHz
rloop in loop1 1k
lloop loop1 loop2 1m
cloop loop2 loop3 280p
vmloop loop3 0 0

* Io1 in phase, Io2 lagging by about 88 degrees
rio1 in io1 10k
vmio1p io1 0 0
rio2 in io2a 340
lio2 io2a io2 5.2m
vmio2p io2 0 0

.control
ac dec 100 10k 2meg
write chain_ac.raw frequency i(vmloop) i(vmio1p) i(vmio2p)
.endc
.end

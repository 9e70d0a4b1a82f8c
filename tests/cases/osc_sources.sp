* raw file test case for the osc post script, sine currents into resistors, run by make_raw.py

* enable and supply
ven en_drive 0 pwl(0 0 10u 0 10.01u 3.3)
ren en_drive en 1k
rpin en 0 1meg
vsup vdd 0 3.3
rsup vdd 0 10k

* outputs, 250 kHz from 10 us
iio1p 0 nio1p sin(0.3u 20u 250k 10u 0 0)
ih2 0 nio1p sin(0 0.2u 500k 10u 0 0)
vmio1p nio1p lio1p 0
rio1p lio1p 0 1k

iio1n 0 nio1n sin(-0.6u 19.9u 250k 10u 0 181)
vmio1n nio1n lio1n 0
rio1n lio1n 0 1k

iio2p 0 nio2p sin(0.1u 20.4u 250k 10u 0 -92)
vmio2p nio2p lio2p 0
rio2p lio2p 0 1k

iio2n 0 nio2n sin(0.25u 20.2u 250k 10u 0 89.5)
vmio2n nio2n lio2n 0
rio2n lio2n 0 1k

.control
tran 10n 130u 0 10n
write osc.raw time i(vmio1p) i(vmio1n) i(vmio2p) i(vmio2n) i(vsup) v(en)
.endc
.end

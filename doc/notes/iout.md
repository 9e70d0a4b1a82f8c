# Output buffer design notes

The product still uses the first-build buffer: a translinear input loop for each terminal whose current is split between a direct and a crossed follower pair, with diode units switched by range and 32-unit output devices. Since the first build its PMOS loop devices sit in one well at vy, as in the CCDU, because at vy near 0.46 vdd a PMOS diode with its well at vdd needs 1.44 V at ss and -20 C and leaves its bias sink no room. Every middle node, diode node, the bias input and both terminals are parked while disabled, and the pins are left alone because they drive 1 kOhm to vdd/2.

The per-group mismatch run of the first build put 4.0 % one sigma of amplitude mismatch and 0.50 to 0.62 uA of DC at a pin on this buffer, and those rows stay open in signoff/pending.

## A mirror-ratio buffer in strong inversion, not taken

The buffer of the plan in doc/redesign_plan.md was built and run (the netlist is in the history, commit 990277a). Each terminal had one class-AB loop with one follower pair, the p followers fed a PMOS diode DT and an NMOS diode DB directly and the n followers through a crossing, and every gain and sign came from wide-swing cascoded mirrors at gm/ID near 5.5. A two-node path drove io1p and io2p and a three-node path with one light stage drove io1n and io2n. Every diode, crossing and copy was built from range groups of 1, 1, 2 and 4 units, so each unit carried one current at every range, and iout2 took the inverter's tap at p and APF2's at n.

It fixed the amplitude mismatch and halved the DC, but it broke the quadrature error, the phase between a pin and its complement, and THD. Figures are from the schematic at typical, code 16, with the CCDU of the first build.

| figure | first build | mirror-ratio buffer | limit |
|---|---|---|---|
| quadrature error, 30 seeds, mean plus three sigma (deg) | 2.14 | 3.77 | 3 |
| amplitude mismatch, 30 seeds, mean plus three sigma (%) | 10.9 | 2.59 | 3 |
| pin DC, 30 seeds, mean plus three sigma (uA) | 2.0 to 2.6 | 1.20 to 1.72 | 1 |
| osc phase error (deg) | 0.40 | 2.67 | 1.5 |
| osc THD of Io1 (%) | 1.83 | 3.10 | 1 |
| osc supply (uA) | 364 | 411 | 500 |

In the buffer's own bench (iout_gain, 10 uA peak into p at range 1) HD3 of op was 2.3 % at 390 kHz, 3.6 % at 700 kHz and 0.25 % at 39 kHz. The top and bottom legs pass diodes whose poles are near 3 MHz and whose transconductance follows the leg current, which swings from about 3 to 13 uA. The lag of each leg then changes over the cycle and the legs no longer cancel. The same effect made the large-signal lag depend on how the drive is split between p and n, so the iout2-style buffer lagged the iout1-style one by 1.83 degrees in the transient against 0.62 degree small-signal. The n crossing, already at the kit's smallest width, reached 18 MHz rather than 40 MHz, and its lag at half weight is the chain's nominal quadrature error of -0.66 degree. Making the leg diodes fast enough for 0.2 % (near 30 MHz) needs units ten times smaller, which the DC budget cannot take. The plan's premise that DT and DB may be slow, because both outputs share them, does not hold for the large-signal transfer.

Two smaller failures were mended along the way. Loop-bias devices 0.5 um wide against 2 um ib units missed their ratio by 22 %, and they became 1 um fingers on both sides. Cascode gates fed from a copy of ib followed the range, so at code 3 the mirrors ran at 0.16 V of drain voltage and op carried 88 nA of DC with no mismatch; the ib diode was built from range groups so that one unit sets the cascode gates at every range.

The next attempt has to keep the leg currents from swinging through the mirror poles, either by a class-A leg with its idle well above the signal (priced in DC and supply) or by keeping the gain stage out of the class-AB legs.

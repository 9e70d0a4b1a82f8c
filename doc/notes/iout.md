# Output buffer design notes

## Design

Each terminal, p and n, is a class-AB translinear loop with one NMOS and one PMOS follower, biased from ib at Iqo (2.5 uA at range 1, halving each range down). The p followers feed the diodes DT (PMOS) and DB (NMOS) directly, and the n followers feed them through a crossing diode and copy, so DB - DT = Ip - In. The two-node path (DB to PB2, DT to NT2) drives op = r (Ip - In), and the three-node path (DT to NT2', DB to PB2', then a copy into PT3 and NB3) drives on = -r (Ip - In). Every gain and sign comes from wide-swing cascoded mirrors in strong inversion, and the output devices are 16 cascoded units.

Every diode, crossing and copy is built from groups of 1, 1, 2 and 4 units, switched by r4, r8 and r16, so each unit carries 0.625 uA (0.3125 uA in the crossing) at every range. A group that is off has its gate switched off the diode node and tied to its rail. The ib diode is built from range groups too, so one ib unit carries 0.3125 uA at every range, and the cascode gates are set from that unit and do not follow the range.

io1p and io2p come from the two-node paths and io1n and io2n from the three-node paths. iout2 takes the inverter's tap at p and APF2's at n.

While disabled every diode node, group gate line and middle node is parked at its rail by its own switch, p and n sit at vy, and the output devices are off at their gates. The pins are not driven.

## Sizes and operating point

The units and the idle figures are those of the final netlist at typical, code 16 (iout_gain bench, seed 1, no mismatch).

| item | value |
|---|---|
| NMOS mirror unit | 1.5/12 um, gm/ID near 5.6 |
| PMOS mirror unit | 2.2/6.6 um, gm/ID near 5.2 |
| light stage units (NT2', PB2') | 0.5/4 and 0.75/2.25 um |
| crossing units | 0.3/4.8 and 0.5/3 um at 0.3125 uA |
| cascode units | 1/1 um NMOS, 2/1 um PMOS |
| followers, loop devices | 20/2 and 55/2 um, loop devices at a quarter, fed at Iqo/4 |
| DT, DB idle | 5 uA, 8 units at range 1 |
| output idle | 10 uA a leg at every range |
| supply, one buffer | 63.2 uA at range 1, 41.8 uA at code 15, 25.8 uA at code 3 |
| pin current with en low | under 1 pA |

## Bench figures

iout_gain drives buffer a as iout1 (10 uA peak at range 1 into p) and buffer b as iout2 (half into p, the opposite half into n), with 1 kOhm parallel 10 pF loads at vdd/2. Lags are of op against the input, the complement is the phase of on against op less 180 degrees, and the gain match is op of a against op of b. Runs without samples use seed 1.

| figure | typ 16 | typ 15 | typ 3 | slow 16 | slow 15 | slow 3 | budget |
|---|---|---|---|---|---|---|---|
| gain of op at 390 kHz | 1.978 | 3.907 | 13.16 | 1.972 | 3.883 | 12.63 | r |
| lag of op at 390 kHz (deg) | 14.2 | 19.2 | 44.4 | 15.8 | 21.4 | 48.7 | |
| lag of op at 700 kHz (deg) | 25.3 | 33.9 | 69.0 | 28.0 | 37.6 | 74.4 | |
| complement at 390 kHz (deg) | -0.68 | -0.81 | -1.34 | -0.79 | -0.94 | -1.64 | 0.8 at typ 16 |
| complement at 700 kHz (deg) | -1.22 | -1.43 | -2.35 | -1.40 | -1.67 | -2.88 | |
| complement at the code's frequency (deg) | -0.73 | -0.81 | -0.38 | -0.83 | -0.95 | -0.50 | |
| HD2, HD3 of op, iout1 drive, 390 kHz (%) | 0.07, 2.28 | 0.13, 2.85 | 0.11, 3.40 | 0.10, 2.48 | 0.12, 3.04 | 0.26, 3.30 | 0.2 in sum |
| HD2, HD3 of on, iout1 drive, 390 kHz (%) | 0.25, 2.38 | 0.33, 2.96 | 0.86, 3.48 | 0.40, 2.60 | 0.49, 3.17 | 1.04, 3.40 | 0.2 in sum |
| HD2, HD3 of op, iout2 drive, 390 kHz (%) | 0.04, 1.12 | 0.08, 1.70 | 0.39, 2.66 | 0.11, 1.31 | 0.10, 1.91 | 0.52, 2.63 | 0.2 in sum |
| HD2, HD3 of op, iout1 drive, 700 kHz (%) | 0.20, 3.59 | | 0.28, 2.76 | | | | |
| DC of op, nominal (nA) | -10 | -10 | -10 | -7 | -7 | -7 | |
| DC of on, nominal (nA) | 16 | 16 | 16 | 11 | 11 | 11 | |

At code 3 the 390 and 700 kHz points lie far above f(3), so the figures at the code's own frequency (108 kHz) are the ones that apply there: gain 15.7, lag of op 13.5 degrees and HD3 of op 2.0 % at typical.

Under 30 mismatch seeds at typical, code 16 (iout_gain, `--samples 30`):

| figure | sigma | budget |
|---|---|---|
| DC of op, iout1 drive | 0.130 uA | 0.10 uA |
| DC of on, iout1 drive | 0.181 uA | 0.10 uA |
| DC of op, iout2 drive | 0.172 uA | 0.10 uA |
| DC of on, iout2 drive | 0.244 uA | 0.10 uA |
| gain match of the two-node paths, 390 kHz | 0.385 % | 0.35 % |
| gain match of the two-node paths, 700 kHz | 0.425 % | |
| complement at 390 kHz | 0.045 deg, from -0.78 to -0.62 | |
| supply | 1.7 uA | |

## Whole chain, typical, code 16

| figure | first build | this buffer | limit |
|---|---|---|---|
| quad_error_deg, chain_ac nominal | 0.15 | -0.66 | |
| amp_mismatch_pct, chain_ac nominal | | 0.97 | |
| quad_error_deg, 30 seeds, mean and three sigma | 2.14 | -3.77 (sigma 1.0) | 3 |
| amp_mismatch_pct, 30 seeds, mean and three sigma | 10.9 | 2.59 (sigma 0.56) | 3 |
| pin DC, 30 seeds, mean and three sigma (uA) | 2.0 to 2.6 | 1.20 to 1.72 (sigma 0.36 to 0.55) | 1 |
| osc phase_error_deg | 0.40 | 2.67 | 1.5 |
| osc phase_io1n_deg, phase_io2p_deg | | 179.39, -92.01 | |
| osc amplitude_ua | 19.07 | 18.81 | 18 to 22 |
| osc thd_pct | 1.83 | 3.10 | 1 |
| osc idd_ua | 364 | 410.8 | 500 |

chain_op was not run at codes 15 and 3.

## Failures met

### Loop bias off by a fifth

The first netlist with the ib diode in range groups fed the loops from 0.5 um wide PMOS devices against 2 um wide ib units. The narrow devices missed their ratio by 22 %, the followers idled at 2.95 uA instead of 2.5 uA and the supply rose to 76 uA. Both sides are now made of 1 um fingers, and the supply is 63.2 uA.

### Cascode gates that followed the range

The cascode gates were first set by weak diodes fed from a copy of ib, which halves each range down. At code 3 vcn fell from 1.38 to 0.88 V, the mirrors ran at 0.16 V of drain voltage, the crossing copy into DT came out 3.5 % high and op carried 88 nA of DC with no mismatch. The ib diode is now built from range groups, so one of its units carries the same current at every range, and the cascode gates are set from one such unit. The DC at code 3 fell to 10 nA.

### Crossing lag

With 0.4/6.4 and 0.6/3.6 um crossing units the n crossing's pole was near 12 MHz, and buffer b lagged buffer a by 0.9 degree at 390 kHz. Units of 0.3/4.8 and 0.5/3 um, at the kit's smallest width, bring it to 0.62 degree, which is the chain's nominal quadrature error of -0.66 degree. The 40 MHz of the plan would need devices that cost the DC budget on their own, since the crossing units are already at 11.5 and 12 um2 a device at range 1.

### Distortion of the class-AB legs, not mended

HD3 of op is 2.3 % at 390 kHz and 3.6 % at 700 kHz, and 0.25 % at 39 kHz, so it grows with frequency. The top and bottom legs pass through their diodes with poles near 3 MHz whose transconductance follows each leg's current, which swings from about 3 to 13 uA in DB and DT at 10 uA peak into p. The lag of each leg then changes over the cycle and the two legs no longer cancel their even parts. The same effect makes the large-signal lag depend on how the drive is split between p and n: buffer b lags buffer a by 1.83 degrees at 390 kHz in the transient against 0.62 degree small-signal, which is why the oscillator's phase_error rose to 2.67 degrees while chain_ac gives 0.66 degree. Making the DT, DB and r-loaded nodes fast enough for 0.2 % (near 30 MHz) would need units ten times smaller, and a larger idle in the diodes costs supply in every copy and output. Neither fits the DC and supply budgets, so the plan's premise that DT and DB may be slow because both outputs share them does not hold for the buffers' large-signal transfer.

# Output buffer design notes

Each pin has its own buffer (cells/iout.sp), fed by two core taps of the pin's own sign summed on its input node: io1p by APF1's direct taps A and B, io1n by APF1's crossed taps C and D, io2p by the inverter's direct tap A and APF2's crossed tap C, io2n by APF2's direct tap A and the inverter's crossed tap C. Polarity is made in the core, so the buffer has no crossing mirror, no follower split and no loop that carries only idle current.

The input is a class-AB translinear loop. A follower pair (NMOS 14.4/2 and PMOS 28.8/2, six fingers each) sits on the input node, biased from a loop of two diodes at vy, 4.8 to 1 in current, so the input idle is 6 uA in range 1 and halves with ib in each range down. By KCL the top follower current less the bottom one is exactly the input current, so a mismatch in the loop moves the idle and not the pin's DC. The two follower currents go into a PMOS and an NMOS leg diode, and 20-unit output banks copy them to the pin. The pin sinks r times the current pushed into the input, r = 2.5, 5, 10 and 20 in ranges 1 to 4, so every buffer inverts and the four pins keep their relative phases.

| part | devices | reason |
|---|---|---|
| leg diodes | PMOS units 1.6/5, NMOS units 0.8/8, one fixed unit and groups of 1, 2 and 4 joined by range | gm/ID 4.8 at 0.75 uA a unit, 0.77 % (PMOS) and 1.3 % (NMOS) of current a unit |
| range switches | a transmission gate from the diode node to each group's gates, and a hold device that ties the gates of a group that is off to its rail | a group that is off leaves the diode node, so the leg pole does not follow the largest range |
| output banks | PMOS 32/5 and NMOS 16/8, 20 fingers each, not cascoded | the pin stays within 0.2 V of vdd/2, and the long units keep the ratio |
| input loop | NMOS loop device at four times its follower's density, PMOS loop device at a third of its follower's | the input node sits about 80 mV above vy, which leaves the PMOS follower in saturation on its leg diode at ss, 3.0 V and 85 C |

The leg diodes sit near gm/ID 4.8 rather than 4, because a lower gm/ID lifts the NMOS leg diode by about 0.15 V, which the PMOS follower above it does not have at 3.0 V and ss. The followers run at gm/ID 10 to 12 for the same reason.

## Block bench

`benches/blocks/iout_pin.sp` drives a CCDU section at the code's bias so that its taps A and B give the range's signal (4 uA peak a tap in range 1), sums them into one buffer and loads the pin with the product's load. At the section's 90-degree frequency it prints the pin's gain and phase against the taps' current, HD2 and HD3 of the taps and of the pin, and the buffer's added harmonics (the pin's less the taps' passed through a one-pole fit of the buffer's phase). Figures from `signoff sim benches/blocks/blocks.toml iout_pin --corner C --at code=K` on the tree of this note:

| corner, code | f90 (kHz) | gain error (%) | phase (deg) | leg pole (MHz) | taps HD2 / HD3 (%) | pin HD2 / HD3 (%) | added HD2 / HD3 (%) | buffer DC (uA) | supply a pin (uA) |
|---|---|---|---|---|---|---|---|---|---|
| typ 31 | 565.1 | -0.27 | -5.55 | 5.82 | 0.94 / 0.36 | 0.48 / 0.40 | 0.45 / 0.08 | -0.075 | 27.9 |
| typ 16 | 387.1 | -0.07 | -3.80 | 5.82 | 0.77 / 0.64 | 0.46 / 0.66 | 0.32 / 0.04 | -0.075 | 27.9 |
| typ 8 | 254.6 | -0.14 | -4.36 | 3.34 | 0.70 / 0.71 | 0.36 / 0.74 | 0.34 / 0.08 | -0.074 | 21.5 |
| typ 4 | 163.6 | -0.27 | -5.16 | 1.81 | 0.87 / 0.80 | 0.48 / 0.83 | 0.39 / 0.15 | -0.074 | 18.1 |
| typ 1 | 61.8 | -0.08 | -3.73 | 0.95 | 3.27 / 3.06 | 3.03 / 3.07 | 0.27 / 0.14 | -0.073 | 16.2 |
| fast 31 | 694.0 | -0.27 | -6.28 | 6.31 | 0.78 / 0.42 | 0.37 / 0.48 | 0.45 / 0.11 | -0.107 | 27.5 |
| fast 16 | 475.4 | -0.02 | -4.31 | 6.31 | 0.54 / 0.72 | 0.44 / 0.75 | 0.31 / 0.06 | -0.107 | 27.5 |
| cold 31 | 550.3 | -0.28 | -5.06 | 6.22 | 0.68 / 0.33 | 0.30 / 0.38 | 0.38 / 0.08 | -0.053 | 26.8 |
| cold 16 | 377.8 | -0.12 | -3.48 | 6.22 | 0.44 / 0.59 | 0.28 / 0.62 | 0.27 / 0.04 | -0.053 | 26.8 |

The leg pole stays near ten times f(31) in range 1 (5.8 to 6.3 MHz against 565 to 694 kHz) and falls with the leg current in the lower ranges, where it is still 10 to 15 times the code's frequency. The buffer's added second harmonic (0.27 to 0.45 %) has the opposite sign to the taps', so the pin carries less second harmonic than the taps. Its third harmonic is at most 0.15 %. Four buffers take 111 uA at code 16, typ.

The first cut of this cell, with leg units 2/5 and 1/8, 16 output units and an 8 uA input idle, gave 0.153 % one sigma of gain and 0.080 uA one sigma of DC at code 16 under 30 seeds of the same bench (0.41 % and 0.215 uA at code 1). Its supply of 29.3 uA a pin put the whole circuit at 531 uA with the first CCDU, so the input idle came down to 6 uA at the same inversion level. Legs at half the area (pole near 12 MHz) lowered the added second harmonic in the block bench to 0.20 %, but the whole oscillator's THD rose from 1.32 to 1.41 % at typ, code 16, and from 0.95 to 1.05 % with the later set point, so the legs kept their length. The buffer's share of the pin DC and of the amplitude mismatch on the whole chain comes from make dcmatch (doc/notes/dcmatch.md).

## The buffer it replaced

The first-build buffer split each terminal's follower current between a direct and a crossed follower pair, with crossing mirrors in weak inversion (NMOS 6/1 and PMOS 12/1 at 1.3 uA, gm/ID 16 to 19) and an idle n loop in iout1. On the tree before this change its crossing mirrors carried 77 % of the variance of the amplitude mismatch (13.9 % at mean plus three sigma) and 0.43 uA of the 0.67 uA one-sigma pin DC, its idle n loop put its own offset on io1n, and iout1's p loop, taking both of APF1's taps at u = 4, made about half of the 1.24 % second harmonic at the fast corner. No sizing of that topology met the rows.

A mirror-ratio buffer in strong inversion was tried before that (commit 990277a). Its legs swung from about 3 to 13 uA through diode poles near 3 MHz, so their lag changed over the cycle, and it gave 2.3 % of third harmonic at 390 kHz. The present buffer's legs pass their poles at gm/ID near 4.8, where the pole moves as the square root of the leg current, and its poles are twice as high.

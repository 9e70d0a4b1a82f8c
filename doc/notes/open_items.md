# Rows not yet met, and the attempts on each

Each row of signoff/pending that holds a figure has its attempts here, one line each with the change and the figure it gave, oldest first. A figure without another run named comes from the signoff run of the whole circuit on the tree that carried the change. Up to commit 43af575 those runs simulated the schematic of every block. "This tree" is the tree of this note. Its figures are from the signoff run (`signoff run signoff/meaphase.toml`) that `.ci/run` made on a clean clone of commit a5f242e, which simulates the extracted core with the other blocks as schematics.

## amplitude_mismatch (limit 3 % at mean plus three sigma, code 16, 30 seeds)

| attempt | change | figure |
|---|---|---|
| 1 | iout banks drawn as single devices of unit fingers instead of m, since the kit draws one mismatch sample for a multiplied device (core notes) | sigma 3.97 to 3.72 % |
| 2 | the first complete build, as the first signoff run judged it | 10.9 % |
| 3 | a mirror-ratio buffer in strong inversion (iout notes) | 2.59 %, but quadrature error 3.77 degrees, phase error 2.67 degrees and THD 3.10 %, so it was not taken |
| 4 | the first-build buffer with its PMOS wells on their sources and every node parked, the CCDU loops in stronger inversion (commit 43af575, schematic) | 9.98 % (sigma 3.2 %) |
| - | commit d896a92, the same circuit with the core extracted | 13.7 % (sigma 3.7 %) |
| - | commit a5f242e, a new draw of the 30 seeds | 13.3 % (sigma 3.7 %) |
| - | commit a3b251c, the same circuit, chain_ac on the product's open-loop cell with the rectifier on the taps | 13.9 % (sigma 3.9 %, nominal 2.4 %); make dcmatch gives 3.52 % one sigma, 3.01 % of it from iout1 |
| 5 | polarity in the core (crossed taps C and D), one class-AB buffer a pin, set point at 0.8 (commit fd9954f, extracted core) | 4.02 % (mean 2.18 %, sigma 0.62 %); the crossed taps' systematic gain error on the extracted core is most of the mean |
| 6 | every CCDU device drawn with the fingers of its schematic, so that each copy matches its diode finger for finger (core notes); 30 seeds by hand on the extracted core (`signoff sim signoff/meaphase.toml chain_ac chain_op --samples 30 --corner typ --at code=16`) | 3.34 % (mean 1.57 %, sigma 0.59 %) |

After attempt 6 the mean is the larger part. Without mismatch chain_ac gives 1.65 % on the extracted core and 1.19 % on the schematic core (both by hand at typ, code 16), so the extraction adds about 0.46 point. The mean does not follow the bench's iba: from 2.4 to 4.0 uA, which takes the open loop's gain at the crossing from 0.80 to 0.95, it moves from 1.65 to 1.56 % (by hand, one deck with the four iba sources altered). It follows frequency instead: over the open loop's sweep Io2 over Io1 less one rises from -0.06 % at 332 kHz through 1.67 % at 372 kHz to 1.98 % near 399 kHz. With each tap of the schematic core brought out on its own probe, APF1's taps A and B carry 0.431 each at -94.6 degrees, APF2's tap C 0.411 at 179.1 degrees and the inverter's tap A 0.463 at 173.2 degrees (per ampere into pa, at the crossing), so io2p's two taps are unequal by 12.8 %: the inverter's tap does not pass APF1 and APF2, whose gains at the crossing are below one. Io2 over Io1 is then about (g2 + 1/g1) / 2 for section gains g1 and g2, which is above one wherever the sections lose gain, and more so where APF2 loses less than APF1. The inverter's tap to io2p is outside the loop, so its weight moves the mismatch without moving the oscillation: from the same probed taps, a weight w on it gives 1.20 % at w = 1, 0.13 % at 0.98 and -0.41 % at 0.97, 0.54 point for each per cent of w, while the quadrature error moves by 0.05 degree over that span. Without mismatch chain_ac gives 1.65 % at typ and 1.88 % at fast on the extracted core (by hand), so a weight near 0.97 would centre the typical corner. The weight cannot come from a narrower finger, which would bring back the finger-width error of the core notes, nor from whole fingers at this tap's four; a tap length about 3 % longer in the inverter alone (NMOS 4.12 um, PMOS 3.09 um) would give it. A device bench by hand (one diode and two copies at the same gate voltage, drain at 1 V from its rail, at 1, 4 and 12 uA and the four corners' process and temperature) gives 0.971 to 0.976 for NMOS 12/4.12 against 12/4 and 0.966 to 0.969 for PMOS 24/3.09 against 24/3, all four fingers each, so the weight holds to about 0.3 % over the corners and the swing. That weighting, or sections whose gain at the crossing is nearer one, is the third attempt, not made in this session.

The per-block run of the first build put 3.84 of 3.88 % one sigma on the two iout buffers, whose gains rest on a current split between matched followers. What is left to try is a buffer whose gain comes from a mirror ratio but whose legs do not swing through the mirror poles: a class-A leg with its idle well above the signal, priced in DC and supply (iout notes).

## dc_io1p, dc_io1n, dc_io2p, dc_io2n (limit 1 uA at mean plus three sigma, code 16, 30 seeds)

| attempt | change | figure |
|---|---|---|
| 1 | wide-swing cascoded taps and output diodes (6 nA a tap nominal, from 83 to 131 nA), and cascoded iout banks (35 nA a pin nominal, from 1.45 uA) (core notes) | nominal offsets only |
| 2 | the first complete build | 2.0 to 2.6 uA |
| 3 | the mirror-ratio buffer of amplitude_mismatch attempt 3, not taken | 1.20 to 1.72 uA |
| 4 | commit 43af575, schematic, with chain_op's transient from rest at half its iba | 1.51 (io1n), 1.73 (io1p), 1.83 (io2n) and 2.14 uA (io2p), sigma 0.46 to 0.70 uA; Ra carries 64 nA one sigma |
| - | commit d896a92, the same circuit with the core extracted and the operating point by Newton at the full iba (core notes) | 1.83 (io1p), 2.12 (io2n), 2.33 (io2p) and 2.52 uA (io1n), sigma 0.60 to 0.81 uA |
| - | commit a5f242e, a new draw of the 30 seeds (bias cell grown by four transistors) | 1.94 (io1n, io2n), 2.04 (io2p) and 2.16 uA (io1p), sigma 0.60 to 0.71 uA |
| - | commit a3b251c, the same circuit, chain_op on the product's open-loop cell at the K = 1 bias of range 1 (3.39 uA against 2.4 uA) by a Newton sweep | 2.03 (io2p), 2.06 (io1p, io1n) and 2.22 uA (io2n), sigma 0.62 to 0.74 uA; make dcmatch gives 0.65 to 0.68 uA one sigma, within the seeds' interval |
| 5 | the output path of amplitude_mismatch attempt 5 (commit fd9954f, extracted core) | 2.24 (io1p), 2.83 (io2n), 2.98 (io2p) and 5.02 uA (io1n), sigma 0.58 to 0.88 uA; the pins with crossed taps carry a mean of 1.1 to 2.4 uA that the schematic does not show (0.15 uA at io1n), and make dcmatch on the schematic gives 0.58 to 0.75 uA one sigma |
| 6 | the finger match of amplitude_mismatch attempt 6, 30 seeds by hand on the extracted core | 1.70 (io2n), 1.81 (io2p), 1.92 (io1p) and 2.48 uA (io1n), mean -0.15 to 0.14 uA, sigma 0.52 to 0.78 uA; make dcmatch gives 0.58 to 0.74 uA one sigma (mismatch notes) |

In the first build the CCDUs and the buffers shared the DC about equally (0.48 uA one sigma each at io1p). Doubling the output diodes and taps at a fixed current and length did not lower their pair error (review case 34). The next step is a lower idle in the output diodes and taps, or longer devices at the same area, priced in headroom by ccdu_headroom.

## dc_io1p_codes to dc_io2n_codes (limit 1 uA at codes 3, 7, 15 and 31)

| attempt | change | figure |
|---|---|---|
| 1 | the first complete build | up to 5.4 uA, at code 3 |
| 2 | commit 43af575, schematic, chain_op's transient from rest at half its iba | code 3: 3.16 to 4.44 uA; code 7: 2.46 to 3.59 uA; code 15: 1.75 to 2.75 uA (29 seeds each); code 31: 1.65 to 2.36 uA (30 seeds) |
| - | commit d896a92, the core extracted, Newton at the full iba at codes 7, 15 and 31 and the transient from rest at half iba at code 3 (core notes) | code 3: 3.63 to 4.87 uA; code 7: 3.24 to 4.49 uA; code 15: 2.52 to 3.47 uA; code 31: 2.04 to 2.73 uA (30 seeds each) |
| - | commit a5f242e, the same chain with four more transistors in the bias cell, so a new draw of the 30 seeds | code 3: 3.83 to 4.38 uA; code 7: 3.13 to 3.54 uA; code 15: 2.40 to 2.83 uA; code 31: 2.12 to 2.33 uA |
| - | commit a3b251c, chain_op on the product's open-loop cell at each range's K = 1 bias by a Newton sweep | code 3: no figure (below); code 7: 3.15 to 3.55 uA; code 15: 2.59 to 3.00 uA; code 31: 2.16 to 2.43 uA |
| - | the output path with the finger match (30 seeds by hand on this tree) | codes 3 and 7: no figure, no Newton point; code 15: 2.52 to 4.44 uA; code 31: 2.05 to 3.33 uA, the most at io1n |

The figures of attempt 2 come from the per-seed logs of that run, and `signoff sim signoff/meaphase.toml chain_op --corner typ --at code=3,7,15,16,31 --samples 30` by hand gave the same; one seed each at codes 3, 7 and 15 still stopped the transient from rest on a timestep failure at iref, so the rows have no figure of their own in the signoff run. In the signoff run before that change 15 of 120 seeds stopped there at 20 ns steps, and at codes 3 and 7 the bench gave no figure that stood for the product. Without mismatch chain_op gives -18 uA at io1p at code 3 and -38 uA at code 7, with 1.5 and 3.1 uA in Ra, against -0.04 uA at code 16, while the osc runs at code 4, in the same range as code 7, show 0.25 to 0.39 uA of DC at every corner. With the bench's iba at 0.8 times its value, code 7 still gave 23 to 63 uA on four seeds; at half its value seed 1 gave -0.86 uA. The inverter bench (inv_gain at typ, run by hand on this tree) puts K = 1 at about 0.52 uA in range 3 and 0.21 uA in range 4, above the bench's 0.42 and 0.18 uA, so the closed chain is not simply oscillating. The operating points at code 7 without mismatch, written out at the bench's iba and at half of it, differ most in the inverter: at the bench's iba its p terminal sits at 0.99 V against vy's 1.50 V, its top diode node at 1.04 V against 2.66 V, and Ra carries 3.1 uA, so the closed chain has a second DC state in which the inverter is driven out of its class-AB range, and the transient from rest falls into it. The osc runs at code 4 start from the operating point with en low and do not reach it at any corner, but a start that could reach it in the product was not looked for. Those runs were made by hand on copies of the signoff run's folders. chain_op now runs its transient from rest at half its iba for 30 us and at all of it from 35 us, with 10 ns steps. On ten seeds that had failed or fallen into the second state, copies with this start gave -0.69 to 1.51 uA at io1p, and two seeds that had run before gave the same figures to 1 nA (31, seed 4) and 60 nA lower (16, seed 3). A chain_op run takes 60 to 75 s against about 45 s.

### Code 3 at the product's bias

chain_op now judges every code at the K = 1 point of its range (inv_gain on this tree: 3.39, 1.21, 0.519 and 0.2105 uA in ranges 1 to 4), reached by a DC sweep of iba from half to full with Newton at each step from the stored nodesets. In range 4 (codes 1 and 3) no Newton starting point could be made, so chain_op stops there with a message and the code-3 rows have no figure. Each attempt below ran by hand at typ without mismatch on the schematic, on copies of the decks that make nodesets writes:

| attempt | start | result |
|---|---|---|
| 1 | nodesets from the 60 us transient from rest at half and at full iba (10 ns steps), Newton alone | no convergence; ngspice's fallback then stops on a timestep failure, every node at NaN |
| 2 | the same with 3000 Newton iterations, then with gmin stepping, then with rshunt of 1e10 and 1e12 Ohm and with gmin of 1e-10 | no convergence in any |
| 3 | nodesets from code 7's point (range 3), at half and at full iba | no convergence |
| 4 | a 600 us transient from rest at 100 ns steps, for a point that has settled further | the transient stops on a timestep failure at iref |
| 5 | the transient from rest at half iba, then iba ramped to full from 5 to 10 us and held to 40 us (chain_op by signoff sim, extracted core) | the closed chain oscillates: 30.7 uA at io1p at 40 us, moving by 47.6 uA over the last 10 us |

Nodesets on the kit devices' inner nodes, the only ones that the files leave out besides the inner nodes of the capacitors and the thermal nodes, are refused by ngspice ("nodeset on non-existent node"); the inner nodes of the capacitors and the thermal nodes added nothing (attempt 1 with them). Attempt 5 shows that at the K = 1 point of range 4 the closed chain's loop gain is at or above one, so only Newton can give its DC, which is why range 4 needs a working starting point rather than a longer transient. The best figures at code 3 remain those of commit a5f242e at half the bench's iba (3.83 to 4.38 uA), which are not the product's.

## thd (limit 1 % at code 16, every corner)

| attempt | change | figure |
|---|---|---|
| 1 | NMOS and PMOS loop devices balanced at 55/2 against 20/2 | about half of the first cut |
| 2 | the first complete build | 1.78 to 2.76 % |
| 3 | the follower's well moved to vy, as a review proposed (core notes) | 9.7 % at typ, 10.7 % at cold, so it went back |
| 4 | PMOS loop devices in wells on their sources, loop devices at NMOS 8/4 and PMOS 40/4, Ra at 28 kOhm in range 1 (commit 43af575, schematic) | 0.82 (typ), 0.92 (slow), 1.09 (cold) and 1.24 % (fast) |
| - | commits d896a92 and a5f242e, the same circuit with the core extracted | 0.83 (typ), 0.67 (slow), 1.22 (cold) and 1.45 % (fast) |

On the way to attempt 4, Ra of 20 kOhm with the OTA's full scale raised 1.5 times gave 0.81 % at typ, and 40 kOhm 1.73 %, but range 4 then failed to start at the fast corner (core notes). The open chain at the oscillator's amplitude put 1.2 % of third harmonic at APF1's output after attempt 4 (chain_thd). The first build's estimate of the amplitude loop's share, from the ripple of K, is 0.2 to 0.3 %, and it was not separated by a run on this tree. What is left is a smaller p-terminal swing, which the DC rows would pay for.

The output path rebuilt with polarity in the core brought its own distortion. Figures from the osc run at code 16 on the schematic (by hand), then the signoff run of this tree on the extracted core:

| attempt | change | figure |
|---|---|---|
| 5 | crossed taps sized for match (3.4 and 8 MHz), output diodes and taps at 2.4 times the area, the new buffers (core notes, the first cut of the crossed taps) | 2.40 % at typ, 2.2 % third harmonic at io1p |
| 6 | output diodes and taps back at their first size, fast crossings at half current | 1.43 % at typ (capacitor units at 48.6 um), 1.32 % with the units back at 53.4 um; 1.17 % (fast) and 1.15 % (cold) |
| 7 | the buffers' legs at half the area for a pole near 12 MHz | 1.41 % at typ, so the legs kept their length |
| 8 | the set point at 0.8 and the buffers' gain at 2.5 (amplitude-loop notes) | 0.95 % at typ (1.05 % with the shorter legs of attempt 7, 0.87 and 0.86 % at fast and cold with them) |
| - | commit fd9954f, extracted core (signoff run of .ci/run) | 0.75 (typ), 0.96 (slow), 0.92 (fast) and 0.80 % (cold), met |

The weak cascode-gate diode of the CCDU's PMOS mirrors (xmcbp at 2u instead of 1.2u) took typ to 0.87 %, but left the PMOS crossings 54 mV into triode at the code-31 peak at slow, so it was not taken. Removing the common-gate stages' capacitors changed THD by under 0.1 %. The open chain at the oscillator's amplitude (chain_thd at code 16), before this change at fast with the bench as it was (iba 2.4 uA): APF1's taps 0.85 % second and 2.47 % third harmonic, APF2's 0.96 and 2.98 %, the inverter's 0.86 and 1.46 %, io1p 0.24 and 2.55 %; at cold the bench found no zero-phase frequency (its operating point came from the transient fallback), with iba at 2.4 or at 3.39 uA. After, at fast (bench with iba at the K = 1 point and 4 uA a tap): APF1's taps 0.70 % second and 1.26 % third harmonic, APF2's x2 tap 0.69 and 1.35 %, the inverter's 0.50 and 0.43 %, io1p 0.42 and 1.28 %, io1n 0.99 and 1.28 %. At cold the transient fallback of its operating point did not finish in 30 minutes. The open chain's harmonics exceed the oscillator's, and the core's own share at fast stays above the 0.5 % that the plan gives it. After the crossed taps took their fingers from the schematic (core notes), chain_thd at fast, code 16 (by hand) gave APF1's taps 0.69 % second and 1.26 % third harmonic, APF2's x2 tap 0.72 and 1.34 %, the inverter's 0.45 and 0.44 %, io1p 0.46 and 1.28 % and io1n 0.91 and 1.27 %, the same as before to 0.02 points. At cold, a copy of the bench with ngspice's rshunt at 1 TOhm, which gives the osc bench its Newton point, still found none (Newton, gmin and source stepping failed, and the AC analysis after the transient fallback found no point either), so the bench was left as it was.

## amplitude_code1 and overshoot_code1_4_8 (the project's rows, every corner)

| attempt | change | figure |
|---|---|---|
| 1 | the first complete build, typical corner only | 14.5 uA at code 1; overshoot 144, 212 and 224 % at codes 1, 4 and 8 |
| 2 to 4 | Rz per range, three tries for the squegging of range 3 (amplitude-loop notes) | code 4 settled at 18.3 uA at typ; code 1 lost |
| 5 | a defined disabled state, the osc run from the operating point with en low, Ra per range set for a preset near K = 1 (commit 43af575, schematic) | code 1: 9.1 to 14.9 uA, THD 11 to 30 %; overshoot 85 to 113 % at code 1, 20.4 to 90.8 % at code 4, at most 20.8 % at code 8 |
| - | commit d896a92, the core extracted | code 1: 1.0 uA at cold, 13.7 to 15.0 uA elsewhere, THD 19 to 68 %; overshoot 55 to 108 % at code 1, 15.5 to 80.3 % at code 4, at most 19.7 % at code 8 |
| - | commit a5f242e, output buffers started at the hold release and the range-1 preset (amplitude-loop notes) | code 1: 1.5 uA at cold, 13.7 to 14.4 uA elsewhere, THD 17 to 91 %; overshoot 63 to 107 % at code 1, 15.7 to 82.1 % at code 4, at most 1.8 % at code 8 |
| - | commit fd9954f, polarity in the core, the set point at 0.8 in every range | code 1: 0.49 uA at typ and 0.18 uA at slow, no value at fast and cold (20-minute limit); the amplitude bursts to about 110 uA at the pins, dies for about 120 us and repeats |
| 6 | the range-4 set point alone back at 1.25 of the range-1 scaling (the iset unit of range 4 at 2.5 um), on the extracted core of commit fd9954f at typ, osc by hand | code 1 holds a steady oscillation near 27 uA at the pins, over the 22 uA row, so it was not taken |
| 7 | the range-4 set point at 1.1 (the iset units at 2.2 and 1.8 um, so that ranges 1 to 3 keep their sums), on the redrawn extracted core with the osc bench's start by Newton (osc by hand) | typ: 0.77 uA at 41.3 kHz, 251 % overshoot, still bursting; cold: 20.6 uA at 53.5 kHz with 19.1 % THD and 271 % overshoot, so it was not taken |
| - | this tree with the set point at 1.0 again (the finger match, the disabled point by Newton, 50 steps a cycle), osc by hand at the four corners | code 1: 0.28 (typ), 0.08 (slow), 0.46 (fast) and 18.72 uA (cold), THD 13 % at cold; overshoot 89 to 326 % at code 1, 13.0 to 13.2 % at code 4 except cold (149 %) |

Attempts 6 and 7 bracket the range-4 set point: at 1.0 and 1.1 of the range-1 scaling the core's loop gain in range 4 rises with amplitude, so the amplitude loop squegs, and at 1.25 it holds, above the row. The set point and the buffers' gain of range 4 together, with Ra chosen by u, are the work of the lower ranges. Codes 4 and 8 hold 18.2 to 19.0 uA at every corner on the schematic and on the extracted core. Range 4 does not hold its amplitude at any corner: it runs its rectifier and buffers near 0.16 uA of loop bias, and the osc run at code 1 takes 85 to 113 % of overshoot and settles in 11 to 196 cycles. A loop whose gain and zero follow the range is the fix left to try.

## amplitude_overshoot (limit 20 % at code 31, every corner)

| attempt | change | figure |
|---|---|---|
| 1 | the first build | 73 to 202 % |
| 2 | a longer hold delay | 26 % at typ, 332 % at cold |
| 3 | the osc run from the operating point with en low (commit 43af575, schematic) | 0.1 (slow), 5.1 (typ), 12.4 (cold) and 13.8 % (fast), met |
| - | the same circuit with the core extracted (signoff run of commit d896a92) | 5.7 (slow), 22.7 (typ), 35.3 (cold) and 37.1 % (fast) |
| 4 | a preset near K = 1 in range 1 alone (amplitude-loop notes, osc by hand) | 8.0 (slow), 24.5 (typ), 35.0 (fast) and 36.1 % (cold) |
| 5 | the output buffers enabled at the hold release (amplitude-loop notes, osc by hand) | 0.02 (typ), 0.08 (slow), 0.0003 (fast) and 2.5 % (cold), met |
| - | polarity in the core, one buffer a pin and the set point at 0.8 (commit fd9954f, extracted core) | 0.01 (typ), 3.1 (slow), 3.3 (fast) and 22.4 % (cold), missed again at cold |
| 6 | the osc bench's disabled point by Newton (rshunt at 1 TOhm) instead of ngspice's transient fallback, which had left vy at 0.80 V at cold, and the crossed taps' finger match (amplitude-loop and core notes) | 0.011 % at cold (osc by hand on this tree) |

The row was met on the schematic and missed on the extracted core. Attempt 4 showed that the loop was not the cause: the largest cycle amplitudes came from pulses at the pins during the start-up of the bias, vy and the loops, before the holds release. Attempt 5 keeps the outputs off until then, and the row is met again and taken out of signoff/pending.

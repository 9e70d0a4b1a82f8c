# Output buffer and CCDU input after the first build

The first complete netlist misses the DC, amplitude-mismatch, THD and overshoot rows. A per-block mismatch estimate at the typical corner, code 16 (30 seeds a block, the kit's per-instance `mm_ok=0` on every device outside the block) gave the two output buffers 0.50 to 0.62 uA one sigma of DC at a pin and 4.0 % one sigma of amplitude mismatch, and the three CCDUs 0.37 to 0.45 uA of DC and 0.9 degree of quadrature error. This plan changes the output buffer and the CCDU input loop. The signal path, the ranges, the bias and the amplitude loop stay as they are.

## Output buffer

The old buffer split each input current between a direct and a crossed follower pair in weak inversion, so every gain carried the threshold match of two 20 um2 followers at gm/ID near 18. The new buffer keeps one class-AB input loop for each terminal and takes every gain and every sign from mirror ratios in strong inversion.

### Signal path

Each terminal (p, n) is a translinear loop biased from `ib` at Iqo, with one NMOS and one PMOS follower whose sources form the terminal. The terminal is driven by the core's cascoded taps, so by KCL the difference of the follower currents equals the input current exactly, and the loop's own offset moves only the terminal voltage.

| node | kind | content | load |
|---|---|---|---|
| DT | PMOS diode | top current of p plus the crossed bottom current of n | 1:1 copies only |
| DB | NMOS diode | bottom current of p plus the crossed top current of n | 1:1 copies only |
| NT2, PB2 | NMOS and PMOS diodes, from DT and DB by one 1:1 copy | T, B | one output pair, ratio r |
| NT2', PB2' | NMOS and PMOS diodes, from DT and DB by one 1:1 copy | T, B | one 1:1 copy each, kept light |
| PT3, NB3 | PMOS and NMOS diodes, from NT2' and PB2' by one 1:1 copy | T, B | the other output pair, ratio r |

The output on the two-node path (DB, PB2 and DT, NT2) gives r (B - T), and the one on the three-node path (DT, NT2', PT3 and DB, PB2', NB3) gives r (T - B). Mirror sign parity makes one output pass one stage more than the other whatever the arrangement. The extra stage (NT2', PB2') is light, so the lag between the two outputs is that of one light node, while DT and DB, which both outputs share, may be slow and large for matching.

io1p and io2p both come from the two-node path, and io1n and io2n from the three-node path. The quadrature and amplitude-mismatch rows then compare like paths without the light stage, whose error shows only in a pin's complement (its amplitude, its DC and phase_error_typ). Every CCDU tap carries the inverted difference, so the inverter's tap is close to minus APF2's, and the buffer's difference of its two inputs is twice the mean of APF2's output and the inverted inverter output, as the signal path requires. Taking io1p from the two-node path inverts it against the first build, so iout2's inputs are exchanged too (the inverter's tap at p, APF2's at n), and Io2 still lags Io1 by 90 degrees. APF2's half of Io2 passes the n crossing, whose lag and gain error enter Io2 at half weight, so the n crossing is sized for a pole of at least 40 MHz and its match is budgeted with the rest.

Each NMOS node and its PMOS counterpart (DT and DB, NT2 and PB2, and so on) get the same ratio of capacitance to transconductance. The sum of the top and bottom currents carries the class-AB loop's even-order content (about 3 uA of second harmonic at 10 uA peak and Iqo of 2.5 uA), and any difference between the top and bottom transfers puts it on the pins. A 5 % skew at a 6 MHz pole gives about 0.1 % HD2.

### Ranges

r is 2, 4, 8 and 16. The output devices are 16 units each and fixed. Every diode of the buffer, and the crossing and light copies with it, is built from 8, 4, 2 and 1 units by range, so every unit runs at one current density at every range and the DC match of a stage does not collapse in weak inversion at range 4. A unit that is switched off has its gate switched off the diode node and tied to its source rail, so a diode node's capacitance is that of the units in use and the output devices. At range 4 the r-loaded diode is one unit against 17 units of load, 5.7 times slower than at range 1, while f(3) is about 6.7 times below f(31). The DC at a pin is budgeted at codes 15 and 3 as well as 16.

### Operating point and budgets (range 1, typical)

| quantity | value | reason |
|---|---|---|
| Iqo | 2.5 uA, halving each range down | 10 uA peak into p (two x1 taps) against 4 Iqo of linear class-AB range |
| DT, DB current | 2 Iqo = 5 uA idle, about 6.7 uA mean while running | p and crossed n |
| mirror devices | gm/ID 5 to 8 | strong inversion, so a ratio does not follow threshold mismatch at 15 to 19 per volt |
| DT, DB poles | 3 MHz or more, equal C/gm on the NMOS and PMOS side | common to both outputs |
| light stage NT2', PB2' | pole at least 25 MHz | 0.6 degree at f(16), 1 degree at f(31) at typical |
| n crossing | pole at least 40 MHz | half of its lag reaches Io2 |
| r-loaded diodes | pole at least 2 MHz at range 1 | droop of the pin amplitude under 4 % at f(16) |
| output idle | r times 5 uA = 10 uA a leg at every range | |
| DC at a pin, iout share, one sigma | at most 0.10 uA at code 16 and 0.15 uA at codes 15 and 3 | 10 uA idle times the root sum of the mirror errors of one path |
| amplitude mismatch, iout share, one sigma | at most 0.35 % | two-node path of iout1 against that of iout2 |
| phase of a pin's complement | at most 0.8 degree at f(16), typical | phase_error_typ of 1.5 degrees holds the core's share too |
| HD2 plus HD3 at 20 uA peak | at most 0.2 % | THD budget |
| supply, one iout | at most 65 uA idle | two input loops, their bias, four 5 uA diodes and copies, two output pairs at 10 uA; the total of 452 uA leaves under 50 uA for everything the sizing adds |

The DC a light stage adds is its pair error times 5 uA times r, about 0.1 uA at 1 % (two devices of about 27 um2 at gm/ID 5 for 25 MHz). It appears on io1n and io2n only, and sets how light that stage can be.

### Disabled state

The output devices' drains are the pins, which are loaded by 1 kOhm to vdd/2, so no pin is pulled to a rail. The output devices and their cascodes are turned off at their gates, and only the internal middle nodes and diode nodes are parked.

## CCDU input loop

The translinear loop devices ran at gm/ID 14 to 15, where each millivolt of threshold mismatch moves Rp by about 1.5 % and Rp follows the signal. In the open chain driven at the oscillator's amplitude (typical, code 16), each section added 1 to 1.3 % of third harmonic, and the inverter, whose p terminal carries about twice its bias, added 1.3 %.

The loop stack had no room for stronger inversion because of body effect. The sources of the loop devices sit at vy, near half the supply, while their bulks were at the rails. At ss and -20 C, a 55/2 PMOS diode at 9.7 uA needs 1.44 V with its well at vdd and 0.88 V with its well at its source, and a 20/2 NMOS diode 1.18 V and 0.80 V. The PMOS loop devices therefore get wells of their own, tied to their sources (vy for the diodes, the terminal for the followers). The well of a follower then loads its terminal with its junction capacitance, under 0.1 pF against the section capacitor. The NMOS devices keep their bulk at vss, since an isolated p-well would need a buried layer that the layout flow does not extract.

With the PMOS side freed, vy moves from 0.53 to about 0.46 of the supply, which balances the NMOS and PMOS sides of the stack, and the output diodes and taps double in width (PMOS 24/3, NMOS 12/4), which lowers their gate voltage by about 0.15 V and their pair error by the square root of two. The loop devices then move to NMOS 8/4 and PMOS 40/4, near gm/ID 9 at code 16. At the code-31 peak every device keeps at least 0.18 V above saturation at ss, 3.0 V, -20 C and 85 C (ccdu_headroom at vy = 0.455 vdd).

Stronger inversion raises Rp and lowers its tuning exponent. In chain_ac, f(31) at slow over f(1) at fast falls from 7.2 to 5.5, above the 4 that the rows need, and C1 and C2 shrink from 8 units of 8.2 pF to 8 units of 4.3 pF, centred between f(31) at slow and f(1) at fast with the 10 to 15 % that the oscillator runs above chain_ac's zero-phase frequency.

The bias mirrors of both loops (the Iq and Iqn copies) set Rp, so their match sets the quadrature error between the sections. A per-group mismatch run of the first build (30 seeds, typical, code 16, mismatch on in one group of CCDU devices at a time) gave them 0.67 degree one sigma of quadrature error, against 0.33 degree for the loop devices. They grow from 32 to 128 um2 at the same W/L.

The same run gave the output diodes and taps 0.48 to 0.50 uA one sigma of DC at a pin, the n-path crossing mirrors 0.12 uA and the loop devices and bias mirrors 0.08 and 0.11 uA on Io1 alone (through the inverter's Ra). The diode and tap pair error on 7.5 uA of idle is the CCDU's DC, and doubling the area takes it down by the square root of two only. The rest of the DC budget needs a lower idle current in the output diodes, which the follower-to-diode ratio of the loop sets, and is left for the next step.

The x2 and x1 feed taps set the section's phase through their ratio (0.57 degree per 1 % at w0), so the two p-feed copies and the n-feed copy are drawn as one common-centroid group of three equal units.

## Disabled state

The output devices' drains are the pins, which are loaded by 1 kOhm to vdd/2, so no pin is pulled to a rail. The output devices and their cascodes are turned off at their gates, and only the internal middle nodes and diode nodes are parked.

## CCDU input loop

The translinear loop devices run at gm/ID 14 to 15, where each millivolt of threshold mismatch moves Rp by about 1.5 % and Rp follows the signal. They move toward strong inversion only as far as the loop stack allows at 3.0 V, ss, at -20 C and 85 C, at the code-31 peak with at least 50 mV on every device. Two inversion levels are run in ccdu_headroom before one is chosen: the present 20/2 and 55/2 devices, and a pair of about gm/ID 10 at code 16 (NMOS near 3.8 squares and PMOS near 14.5 squares at the present area or larger, which adds about 0.18 V to the loop branch). NMOS 10/4 and PMOS 28/4 would run at gm/ID near 8 and add 0.17 and 0.19 V of overdrive at the code-31 peak, which the present stack already lacks. In strong inversion Rp falls as the square root of the bias, which shrinks f(31) over f(1) from about 11 toward 6.9, against the 4 the rows need over the corners, so C1 and C2 are re-centred between f(31) at slow and f(1) at fast and both rows are rerun.

Matching that the inversion level cannot give comes from area. The x2 and x1 feed taps set the section's phase through their ratio (0.57 degree per 1 % at w0), so the p-feed pair and the n-feed tap are one common-centroid group of three equal units. The output diodes and taps keep their present shapes, because their poles set the section gain g (at least 0.85 at code 31 at the slow corner).

THD is taken at its cause. The third harmonic of Io1 equal on io1p and io1n is the core's, and the first step is the open chain driven at the oscillator's amplitude, with the second and third harmonic at each section's output and at the pins, and the ripple of K. The p-terminal swing u at code 16 falls if the core amplitude is lowered, at the price of a larger r.

The inverter's own loop offset drives Ra at 2 dV/(Ra + 2 Ra'), 50 nA per mV at 20 kOhm, and reaches Io1 times r. Its loop devices have the same area as the sections', so the same move toward strong inversion lowers that share too.

## Disabled state

While en is low every node that a switch parks has a DC path to a defined level: the middle nodes of the cascoded taps, crossing mirrors and output devices are pulled to their own rail by their own switch, the class-AB terminals sit at vy, and the core's capacitor nodes sit on the hold level. No pin is driven. The operating point with en low then converges without rshunt or the transient fallback, and the osc bench starts from it. With en low each pin carries at most 10 nA at every corner.

## Amplitude loop

The overshoot after enable came from the core and bias transient at the enable edge, which kicked the oscillation to two or three times its final amplitude before the amplitude loop acted. With every node defined while disabled, the start is the hold release's kick from the preset IBa. The review asked for a preset K of 1.05 to 1.1 at every corner, set from a replica of the inverter's loop and Ra, because at a fixed IBa the corner spread of Rp moves K by about 0.1. What was built instead keeps the OTA's fixed preset and sets Ra for each range so that the preset falls near the K = 1 point of that range at the typical corner (28, 56 and 112 kOhm in ranges 1 to 3, 320 kOhm in range 4, where a preset below K = 1 did not start at the fast corner). A replica preset remains the fix if a corner fails to start or overshoots.

A range change or a code leaving 0 restarts the core as the enable edge does. The bias cell's internal enable is en and a non-zero code and no change of a range line within the last few microseconds (an rhigh and cap_cmim delay, which runs without bias because its pulse turns the bias off). While it is low the outputs are muted, C1 and C2 are held and Cint is preset, so each range starts from its own preset.

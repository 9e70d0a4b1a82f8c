# CCDU, core and iout design notes

Each note gives the failure as it was seen in simulation, its cause and the fix now in the netlist.

## A folded n path added instead of subtracting

The first CCDU routed the n-terminal follower currents through folded cascodes into the same output diodes as the p terminal, to keep both paths at one mirror stage. The single-section AC bench gave a DC gain of 3 (2 + 1) instead of an all-pass with unit gain. A fold keeps the sign of a current, so each terminal reaches the output diodes with the same sign, and only a mirror stage can turn it. The n path now has its own diodes and one crossing mirror into the opposite output diode. Its lag then lowers the section gain at w0 rather than its phase, because the n feed enters the all-pass in quadrature with the error it causes.

## Tap offsets from channel-length modulation

With plain mirrors each unit tap carried 83 to 131 nA of offset at the typical corner with no mismatch, since the output diodes sit at about 1.1 V of drain voltage and the taps at vy. The diodes and every copy are now wide-swing cascode mirrors with a shared cascode gate per polarity. The same bench gives 6 nA a tap.

## Loop stack out of saturation at ss and -20 C

At the cold corner (ss, 3.0 V, -20 C) and the code-31 bias the p-loop NMOS sink went into triode (0.09 V across it) because the NMOS and PMOS loop devices needed 2.58 V between them. The loop and follower devices were widened into moderate and weak inversion (NMOS 20/2, PMOS 100/2), the bias mirrors given 32/1 and 16/2 shapes for low saturation voltage, and vy moved from vdd/2 to about 0.53 vdd, since the PMOS side needs more room. The saturation bench now shows every device in the CCDU at least 65 mV above its saturation voltage at typ, slow, fast and cold with 9.7 uA of p-loop bias. Rp at code 16 fell from 7.6 to 5.2 kOhm, so C1 and C2 grew to 8 units of 8.2 pF.

## The output buffer's common-mode offset

The first iout gave 1.45 uA, and after a rework 1.8 uA, of the same offset on both outputs, because the 32-unit output banks amplify any drain-voltage difference between the diode units and the outputs. The banks, the diode units and the crossing mirrors are now cascoded on one pair of cascode gates, with the crossing mirrors at the current density of the diode units so that one gate voltage fits all of them. The offset is 35 nA at each pin.

## vy coupled the sections

With vy taken straight from the rppd divider (212 kOhm with 9.6 pF), the open-chain AC bench showed APF1 and APF2 5 degrees apart for the same input currents, and a quadrature error of 2 degrees. Every translinear loop passes the gate current of its followers, driven by the terminal swing, into vy, about 1 % of the terminal current, and the shared node then carries it from one section into the next. An ideal source on vy removed the difference. vy now comes from a class-AB follower pair on its own translinear loop in the bias cell, about 4.5 kOhm at 400 kHz, and the quadrature error of the same bench is 0.01 degree.

## Lag between the two outputs of iout

One output of each iout reaches its diodes through a crossing mirror and the other directly, so the two outputs differ by that mirror's lag. With 24/2 and 12/2 devices it was 1.7 degrees at 420 kHz, above what phase_error_typ can take. The crossing mirrors are now 12/1 and 6/1, which gives 0.69 degree, at the cost of their matching.

## Mirror banks drawn with m

The iout banks were first written with m=32, m=4 and m=2. The DAC's mismatch run (see the bias notes) showed that the kit draws one mismatch sample for a multiplied device, so such a bank matches no better than one unit. The banks are now single devices of unit fingers (ng). In the 30-sample chain_ac run at code 16 the sigma of the amplitude mismatch went only from 3.97 % to 3.72 %, so the iout banks are not its main source.

## A 300 uA kick at the enable edge

The first oscillator runs from enable showed 250 to 300 uA at the pins a few microseconds after en rose, and the osc bench reported an overshoot of 918 % at code 16. While disabled, the unbiased followers and mirrors of the CCDUs pulled the capacitor nodes and vy down to about 0.5 V, and the hold switches on the divider could not hold them. At release the loops then drove C1 and C2 up by more than 1 V. Every CCDU and iout now parks its follower gates, output diodes and cascode gates while disabled, the holds tie C1 and C2 to the buffered vy, and a delay in the bias cell keeps them on for about 2.6 us after the bias is up. The start-up transient at typical, code 16, is now under 35 uA, and the overshoot 81 %.

## A longer hold delay

After enable vy dips by about 0.18 V as the loops turn on and recovers by about 12 us, so a release of the holds at 2.6 us lets C1 and C2 leave a moving level. The hold delay was lengthened to about 8 us (3 pF). Both runs of it also had the rshunt of the next note. At typical the overshoot at code 31 fell from 153 to 26 %, but in the signoff run the cold code-31 run overshot by 332 %, code 4 came out at 0.7 uA and code 8 overshot by 250 %. The delay is back at 2.6 us; the enable transient stays open with the overshoot rows.

## Cold corner does not finish

In the signoff run every osc run at the cold corner (ss, 3.0 V, -20 C) stopped at its 20-minute limit. A run with reltol 1e-3 stopped instead on a timestep failure on iref about 1.7 us after en, while the bias's PMOS leg was still starting, and gmin of 1e-10 carried the cold run past it. The same options then made the code-1, code-4 and code-31 runs at the other corners stop on iref, and a 2 pF source capacitance on iref, with reltol 1e-3, did not help at code 1.

The bench now uses the KLU sparse solver. One osc run at typical, code 16, went from 8 minutes to about 5 minutes on one core, and the cold runs finish in 5 to 7 minutes (the signoff run of this tree).

The log also showed that the operating point with en low did not converge, and ngspice fell back to its transient operating point. An rshunt of 1e12 Ohm on every node let it converge, which points to parked nodes between two switched-off devices, such as the sources of the cascoded tap and crossing mirrors and the tap nodes between them, that have no DC path: an operating point at the slow corner with rshunt of 1e10 and of 1e12 Ohm moved 101 nodes by more than 0.1 V, 63 of them by more than 2 V. With that rshunt the runs at typical, code 31 and fast, code 1 stopped on a timestep failure on iref 1.6 and 2.5 us after en, while those nodes swung from near 0.1 V, where the operating point had left them, to 2.6 V as the loops started. Without it, the fallback itself failed at slow, code 16, once the amplitude loop's Rz had been segmented. The osc bench now powers the circuit up: every source starts at zero and ramps to its value in 1 us, and the transient starts from that consistent all-zero state (uic) without an operating point, as a chip does at power-up. The six runs that had failed one way or another (slow code 16, typical codes 4, 16 and 31, fast and cold code 1) then finished, with figures within 0.1 % of the earlier runs for frequency and amplitude. Giving every parked node a defined level in the cells is still open.

## Body effect took the loop stack's room

At ss, 3.0 V and -20 C the CCDU's loop branch needed 2.58 V with the PMOS loop devices in wells at vdd, so they could not move toward strong inversion. Their sources sit at vy, and with the well at vdd a 55/2 PMOS diode at 9.7 uA needed 1.44 V against 0.88 V with the well on its source (a 20/2 NMOS diode 1.18 V against 0.80 V). The PMOS loop devices of the CCDU, the buffers, the rectifier and the vy buffer now sit in wells on their own sources, and vy moved to about 0.46 vdd (a 49 kOhm rppd at the top of the divider), which balances the NMOS and PMOS sides of the stack. The NMOS devices keep their bulk at vss.

## A forward-biased well pulled vy up while disabled

The first disabled operating point after the wells moved put vy at 2.45 V at 3.0 V. The parking switches held the PMOS loop gates and drains at vdd, 1.6 V above their well at vy, and about 4.7 uA flowed through those junctions into vy. Those gates are now parked at vy by an NMOS switch, and vy rests at 1.36 V (slow, en low).

## The follower's well at vy

A review proposed the PMOS follower's well at vy instead of on the terminal, to make the loop symmetric. The osc run at typical, code 16, then gave 9.7 % THD and 465 kHz (10.7 % at cold), against 1.0 % with the well on the terminal. The well is back on the terminal.

## Stronger inversion needed wider output diodes

With the loop devices at NMOS 6/4 and PMOS 30/4, ccdu_headroom at the code-31 peak showed the NMOS follower at 0 mV of margin at slow, because the output diodes above it took 1.44 V. The output diodes, their taps and the n-path crossing mirrors are twice as wide (PMOS 24/3, NMOS 12/4), which frees about 0.15 V on each side, and the loop devices are NMOS 8/4 and PMOS 40/4. Every device then keeps at least 0.18 V of margin at slow and cold. The wider taps do not lower their pair error, because at a fixed current and length the threshold term does not change.

## Open-chain harmonics

chain_thd drives the open chain at the oscillator's amplitude (10 uA peak into the inverter, typical, code 16) and takes the harmonics at each stage. With the first-build loop devices each stage added about 1.3 % of third harmonic, the inverter included. With the wells moved and the loop devices at 8/4 and 40/4 the third harmonic at APF1's output fell from 2.4 to 1.2 %, and the second harmonic, which the NMOS and PMOS balance sets, stayed near 0.5 %.

## C1 and C2 scaled from the wrong value

The first re-centring scaled C1 and C2 from the 44 pF of the plan instead of the netlist's 66 pF (8 units of 8.2 pF), and chain_ac at typical put f(16) at 490 kHz. The units are now 4.28 pF (53.4 um square), which the osc runs put at f(31) of about 440 kHz at slow and f(1) of about 77 kHz at fast.

## Inverter gain after the move to stronger inversion

With Ra at 20 kOhm the inverter reached K = 1 only at 6 uA (inv_gain, typical), against the OTA's clamp near 8 uA, where K was 1.10. The inverter's four live tap pairs then idled at 12 uA each, and the supply rose to 435 uA. With Ra at 40 kOhm in every range K = 1 moved to 2 uA, but THD at typical, code 16 rose to 1.73 %, because the inverter's terminals then carry 2.5 times their bias. With 20 kOhm and the OTA's full scale raised 1.5 times THD was 0.81 %, and with 28 kOhm 1.01 %, but range 4 did not oscillate at the fast corner with either (0.13 and 0.43 uA at code 1), where the preset sat at K near 0.8. Ra is now 28, 56 and 112 kOhm in ranges 1 to 3 and 320 kOhm in range 4, where K = 1 falls at 0.17 to 0.19 uA against a preset of 0.22 uA.

## The open-chain benches lost their operating point

After the wells moved and every parked node got its switch, chain_op at typical, code 16 found no operating point: Newton, gmin stepping and source stepping failed, and ngspice's transient fallback (10 us at 100 ns steps) stopped on a timestep failure at iref. chain_ac converged nominally but not under any of the 30 mismatch seeds, so the signoff run of commit 8f3e0be had no quadrature, amplitude-mismatch or pin-DC figure at all. Swapping the cells one at a time pointed at the output buffer, where the earlier buffer converged and neither its new wells, its new parks nor its gate-park change alone made the difference. rshunt of 1e12 Ohm, more gmin and source steps and leaving out KLU did not help. Both benches now take their operating point from a 60 us transient from rest at 50 ns steps (`optran 0 0 0 50n 60u 0`), which reaches the enabled state under every seed. The pin DC of seed 1 then agrees within 6 nA with a 100 us transient at 20 ns steps, while 20 and 30 us runs left it 0.6 and 0.16 uA off. A chain run now takes about 35 s instead of about 5 s.

## Seeds that stopped at iref, and starts that end in another state

In the full signoff run after that change 7 of the 30 chain_ac seeds at code 16 (10, 12, 14, 19, 22, 24 and 25) still stopped the transient from rest on a timestep failure at iref. With 20 ns steps a 30-seed run (`signoff sim signoff/meaphase.toml chain_ac --corner typ --at code=16 --samples 30`) stopped on seed 17 only. Four other starts were tried on those eight seeds, each a copy of the run folder changed by hand:

| start of the 60 us transient | seeds that finished, of 8 | quadrature error of the finished seeds |
|---|---|---|
| every source ramped over 5 us (optran's supply ramp), 20 or 50 ns steps | 8 and 4 | -108 to -150 degrees on all 30 seeds of a signoff sim run |
| iref ramped from 0 to 10 uA over 2 us, 20 ns steps | 8 | no zero-phase crossing, or 88 to 163 degrees |
| en held low for 2 us, then high, 50 ns steps | 8 | no zero-phase crossing |
| iref's 10 MOhm source resistance to vdd instead of ground, 50 ns steps | 7 | 0.01 to 0.92 degree |
| the same at 20 ns steps | 8 | 0.01 to 0.92 degree, equal to the 50 ns figures |

The benches now take the last row. With the source resistance to vdd the reference carries about 0.2 uA more than with it to ground, and the quadrature error of seeds 10, 12 and 14 moved by 0.02 to 0.03 degree.

The three starts that ended in another state all bring the circuit up more slowly than a step from rest, and all left the open chain in a state with no oscillation condition. The open chain has no amplitude loop and a fixed IBa, so this is not yet a finding on the product: the osc bench starts from the operating point with en low and reaches its oscillation at every corner. But it says that the enabled state of the core is not the only DC solution of the open chain. A power-up of the oscillator with vdd, en and iref ramped together over 10 us was then run once at the cold corner, code 16, and started normally (crossing notes); a reference that comes up after en was not run. It stands in signoff/pending (start_states).

chain_op later moved to 10 ns steps and a start at half its iba, after its own seeds at codes 3 to 31 stopped at iref or fell into a second DC state of the closed chain (open-item notes, the DC rows at the codes).

## Operating point from nodesets

ngspice's transient operating point holds every source at its value at time 0. chain_op's iba, whose PWL starts at half its value, therefore stayed at half through the whole 60 us, and the pin DC of the signoff run of commit 43af575 was taken at half the bench's iba. A copy of seed 9 at code 16 (schematic) shows it: after the transient from rest the inverter's input diode carried 1.14 uA, after Newton at the sources' DC values 2.33 uA, and its cascode gate vcn sat at 1.27 against 1.52 V. A 200 us transient from rest gave the first figures again to 1 nA. chain_ac's iba has no PWL and was not affected.

Newton from zero still misses the enabled state, but from the nominal operating point at the same code it converges in about 2 s. Under 30 seeds at codes 7, 15, 16 and 31 every chain_op run and every chain_ac run at code 16 converged this way on the extracted core (`signoff sim` by hand, 120 chain_op runs in 47 s on 8 cores). scripts/nodesets.py (`make nodesets`) writes that point into benches/nodesets as .nodeset lines. It runs the bench's transient from rest at typ without mismatch, moves the point with Newton to the sources' DC values, maps the names into the extracted core (xcore.xapf1.vcn becomes xcore.xapf1_vcn), runs Newton on the extracted core from there, and keeps the names of both views. The benches take Newton where the file holds a point for their code and the transient from rest elsewhere. At code 3 Newton does not converge from the transient's point even without mismatch, and gmin and source stepping from it fail too, so chain_op keeps the transient from rest there, at half its iba. That point is not settled either: with 20 ns steps over 40 us the 30 seeds at code 3 on the extracted core moved by up to 1.5 uA at a pin against the 60 us run at 10 ns. A DC sweep of iba from half to full with the second inverter bias slaved to the first, started from the transient's point, failed at its first point on the extracted core, with and without mismatch, so the code-3 figures stand only as the transient's. The file must be made again after a change of any cell or of the core's layout, because stale nodesets make Newton fail, and a failed Newton can leave the fallback transient a point that it cannot start from (iref at NaN at code 3). Such a run stops with an error rather than giving a wrong figure.

The transient from rest as the benches' fallback, and chain_op's start at half iba by a PWL, were later replaced (next section).

KLU is no longer used in the chain benches. With it, Newton from the same nodesets failed on seed 3 at code 16, where Sparse 1.3 converged, and it refuses a nodeset on a node that no device stamps on its diagonal (the inner nodes of Ra). Without KLU the transient from rest took 109 s on the extracted core at code 16, against the 13 to 27 minutes a seed of the layout notes, which were run with KLU.

## The chain benches on the product

The chain benches wired the blocks themselves and differed from the top cell in three ways: rc1 and rc2 were held at vdd/2, where the product has them on the rectifier's inputs near vy; iref's 10 MOhm source resistance returned to vdd, where osc returns it to vss; and iout was enabled by ena instead of outen. cells/meaphase_open.sp now holds the whole product with its signal loop open between pf2 and pa and the OTA's outputs as ports, and cells/meaphase.sp closes both loops in one line. chain_op closes the signal loop through a 0 V source and chain_ac drives pa and loads pf2 with a replica of the inverter input, as before; both sink the OTA's outputs to vdd and set iba from the bench, and take iref through 10 MOhm to vss as osc does. With the rectifier on the taps, chain_ac at code 16 without mismatch gives 2.39 % of amplitude mismatch and 0.54 degree of quadrature error, against 1.70 % and 0.29 degree from the bench of commit ed6f5af on the same circuit (both signoff sim at typ on the extracted core).

chain_op's iba in each range is now the K = 1 point of inv_gain on this tree (3.39, 1.21, 0.519 and 0.2105 uA), above the bench's earlier 2.4, 0.92, 0.42 and 0.18 uA. It starts at half of that by Newton from the stored point and steps to the full value in 20 steps of a DC sweep, each by Newton from the one before, and prints iba_ua and inv_bias_ua, the current into the inverter's bias port (iba less what its 10 MOhm source resistance takes). A DC analysis does not take ngspice's transient operating point (it stopped on a timestep failure at iref at its first point even where the op's transient passed), so the sweep must start by Newton. chain_ac keeps its iba of 2.4 uA at code 16, where its open loop's gain at the crossing is 0.81; at 3.0, 3.39 and 3.8 uA the gain is 0.87, 0.91 and 0.94, the nominal quadrature error 0.33, 0.23 and 0.15 degree and the amplitude mismatch 2.34, 2.32 and 2.30 % (copies of the code-16 folder by hand). The oscillator's own point is a loop gain of one, at its full signal level, and the oscillator itself gives 1.69 % of amplitude mismatch and a phase of Io2 of -90.78 degrees at typical, code 16 without mismatch (make sim on a fresh clone of commit f277b73), so chain_ac's figures are taken at a bias and a level that are not yet the product's (signoff/pending, chain_ac_loop_gain).

make nodesets now moves iref's return to vss in steps: the transient from rest (10 ns steps, 60 us) runs with the return at vdd through a source of its own, because to vss it stops on a timestep failure at iref; a DC sweep of that source to 0 V then takes the point to the bench's own return by Newton, and Newton at the bench's deck on the schematic and then on the extracted core gives the stored point. Codes 7, 8, 15, 16 and 31 of chain_op and 15 and 16 of chain_ac converge on both views. In range 4 no point could be made (open-item notes, code 3 at the product's bias), and both benches now stop with a message where the file holds no point, instead of a transient from rest, which at full bias in range 4 oscillates and gave no DC, and which with iref's return at vss stopped at iref.

## Code 1 stopped at iref

In the signoff run of the tree before this note, the osc runs at typical and fast, code 1, stopped 3.4 us after en on a timestep failure at iref, and freq_code1, amplitude_code1 and overshoot_code1_4_8 had no figure there. At code 1 the bench's step, 200 a cycle of the expected 45 kHz, is 110 ns, longer than the bias cell's start-up events. Copies of the typical run folder ran 30 us past the edge with a largest step of 80, 50, 30 or 10 ns, and with trtol of 1, while 2 or 10 pF on iref, or iref's source resistance to vdd, did not carry the fast run. The osc bench now steps at most 50 ns, which changes only the runs below code 4; the four code-1 runs then finished (54.2 kHz at typical, 43.3 at slow, 70.6 at fast and 59.0 at cold) and took about twice as long.

The 50 ns limit made the code-1 runs the longest of CI, and 200 steps a cycle was more than the figures need. The osc bench now takes 100 steps a cycle as its largest step, and an unloaded pulse train in the bench (vtick) puts a breakpoint every 12.5 ns for 10 us from the en edge, which keeps the steps short through the bias start-up only. At typical, code 16 on the schematic 100 steps a cycle moved the frequency by -0.08 % (384.91 against 385.23 kHz) the THD by 0.0002 points, the amplitude by 0.02 % and the settling by 0.002 cycle, and halved the run to 194 s. Code 1 with the pulse train finished at typical and fast in 350 and 395 s, against about 15 minutes, with 54.13 and 70.40 kHz against 54.17 and 70.56 kHz. Codes 8 and above step under 50 ns anyway and get a single pulse. A sparser train, with a breakpoint about every 50 ns, saved nothing at fast and changed the outcome at typical, where code 1 then died to 0.62 uA at 36 kHz. The start of range 4 is marginal enough that the solver's steps decide it, which belongs to the amplitude_code1 row (open-item notes). For CI's time the bench now takes 50 steps a cycle: at typical, code 16 on the extracted core of the finger match (by hand) that gave 373.6 against 374.6 kHz, 0.716 against 0.72 % THD and 14.06 against 14.1 cycles of settling, with amplitude mismatch and DC the same to 0.005, in 378 s of ngspice against about 11 minutes; codes other than 16 stop after 120 cycles.

## Polarity in the core

Taps C and D of the CCDU are crossed taps. Each has a first-stage copy on each output line at half a tap unit's width (half the tap's current), a crossing diode and a two-unit output copy, so that its PMOS output sources the bottom current and its NMOS output sinks the top current, and the pair gives -Iz. The direct taps A and B pass a pole matched to the crossing's: their cascodes work as common-gate stages, and MOS capacitors on the cascode sources (xmlap, xmlbp, xmlan, xmlbn) set gm/C of each half to that of the crossing diode of the other kind. Tap D's crossing takes its source rails from the ports dsp and dsn. In APF2 and INV these sit at the opposite rails, its output ports likewise, so a parked D carries no current (under 0.02 nA in ccdu_taps at every corner) while its first-stage copies load the lines as a parked tap does. APF1's line dummies (xmldp, xmldn, 0.75 of a tap unit) have their source and drain on the ports ldp and ldn, on in APF1 and off in APF2 and INV, so that APF1's lines carry the load of the three tap units that APF2 parks (n feed, B, D). The rectifier takes a tap of both sections, so APF2 parks three units and not four.

ccdu_taps at the code-31 bias on the tree of this note (`signoff sim benches/blocks/blocks.toml ccdu_taps --corner C --at code=31`), lags in degrees at APF1's 90-degree frequency:

| corner | f90 (kHz) | gain A / C, APF1 | lag A / C, APF1 | C less A, APF1 | C less A, APF2 | APF2's A less APF1's |
|---|---|---|---|---|---|---|
| typ | 568.0 | 0.929 / 0.929 | 6.257 / 6.277 | 0.020 | 0.029 | 0.005 |
| slow | 456.7 | 0.937 / 0.934 | 5.652 / 5.710 | 0.059 | 0.067 | 0.005 |
| fast | 697.9 | 0.920 / 0.921 | 6.960 / 6.949 | -0.011 | 0.000 | 0.006 |
| cold | 552.8 | 0.935 / 0.936 | 5.656 / 5.677 | 0.021 | 0.029 | 0.004 |

ccdu_headroom at the code-31 peak on the same tree leaves every device of the output path at least 95 mV (typ), 86 mV (slow), 113 mV (fast) and 73 mV (cold) above its saturation voltage. The smallest margins are the PMOS crossing diodes and copies.

## The first cut of the crossed taps

The first cut kept the plan's sizing: output diodes and every tap unit at 2.4 times the area at the same W/L (PMOS 37.2/4.65, NMOS 18.6/6.2) for the tap offset at a pin, and crossings sized for match (NMOS 60/10 at 3.4 MHz, PMOS 48/4 at 8 MHz, pair 0.41 and 0.38 %) at the tap's full current. The oscillator at typ, code 16 (schematic) gave 2.40 % THD of Io1, with 2.2 % third harmonic at io1p and 4.7 % second harmonic at io1n, and 531 uA of supply. The open core's 360-degree frequency at the code-31 bias fell from 438 to 369 kHz at slow. Each tap half swings from a fraction of its idle to about twice it, and in moderate inversion a pole moves nearly in proportion to its current, so poles a few times above f(31) made harmonics: the 2.4 times larger lines put their poles near 2 MHz at slow, and the crossing's NMOS and PMOS halves, unequal in pole, turned the common part of the class-AB currents into second harmonic at io1n.

The lines went back to their first-build size. The crossings became fast (NMOS 2.5/5 at gm/ID 4.9, PMOS 7.3/2.2 at gm/ID 6.6, both poles near 23 MHz at the code-16 idle) at half the tap's current, which matches them only to 1.2 and 0.9 % one sigma. With capacitor units shrunk to 48.6 um for the frequency of the first cut, THD was 1.43 %. With the units back at 53.4 um it was 1.32 %, and with the buffers' input idle at 6 uA the supply fell to 461 uA. The lower set point (amplitude-loop notes) brought THD to 0.95 %.

## The disabled operating point at fast with KLU

With the new cells, the osc run at fast, code 16 (schematic) stopped before its transient: Newton with KLU did not converge at the operating point with en low, and ngspice's transient fallback at 50 ns steps ended on a timestep failure. Sparse 1.3 converged by gmin stepping on the same deck, and the fallback converged at 10 ns steps. The osc bench keeps KLU for its transient and now takes 10 ns steps over its 20 us fallback.

## The crossed taps' offset on the extracted core

On the first draw of the crossed taps, the osc runs on the extracted core put a DC of 2.5 to 4.3 uA on io1n and 1.1 to 2.2 uA on io2p and io2n at every corner, against 0.15 uA on the schematic (signoff run of commit fd9954f; crossed_tap_dc). The cause was the finger split. layout/core.py chose each unit's fingers from the row's widest finger alone, so a device and the copy that must carry a ratio of its current were drawn with different finger widths: the NMOS crossing diode (2.5/5) as two fingers of 1.25 um while its output copy had fingers of 2.53 um, the PMOS crossing diode (7.3/2.2) as two of 3.65 um against fingers of 7.3 um in its copy, the tap-C first-stage copies at 6 um fingers against the line diode's 12 um. The kit's models are not linear in finger width at short widths. A device bench at typ, by hand: an NMOS of W/L 2.5/5 drawn as two fingers of 1.25 um carries 0.9647 of the current of one 2.5 um finger at the same gate drive, a PMOS of 7.3/2.2 as two fingers 1.3 % more, a PMOS 12/3 of two fingers against 24/3 of two fingers 0.5038 (0.5018 as single fingers), an NMOS 6.1/4 of two fingers against 12/4 of two 0.4974 (0.5009 single). The schematic's ng=1 hid it. Without mismatch, chain_op at typ, code 16 gave io1n 0.151 uA on the schematic and 2.301 uA on the extracted core, io2p 1.114 and io2n 1.046 uA there.

Fix: every device of the CCDU now carries in its schematic the number of fingers that the layout draws, and layout/core.py takes the count from the schematic's ng (ng over the units of a placement), failing where it does not divide, where a finger is wider than its row allows or off the 10 nm grid. Where a device and its copy had different fingers, the copy's fingers follow the device's: the tap-C and tap-D first-stage copies are two of the line diode's four 3 um NMOS fingers (w=6u ng=2) and two of the PMOS diode's four 6 um fingers, and the NMOS crossing copies four fingers of 1.26 um (w=5.04u ng=4) for the diode's two of 1.25 um, 0.8 % wide for the diode's higher drain voltage. Schematic, chain_op at typ, code 16 without mismatch after the change (by hand): io1p -0.073, io1n -0.095, io2p -0.084 and io2n -0.023 uA. The osc runs on the extracted core of the redrawn layout (`signoff sim signoff/meaphase.toml osc` by hand): at typ, code 16 the DC of io1p, io1n, io2p and io2n is -0.076, -0.11, -0.092 and 0.022 uA (io1n 2.47 uA before), Io2 over Io1 1.10 % (1.88 % before), THD 0.72 %; at cold, code 31 io1n carries -0.365 uA (3.68 uA before).

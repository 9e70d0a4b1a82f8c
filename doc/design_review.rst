Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had no part in the plan and were given only the requirements and the plan. They worked through concrete cases by reading and arithmetic, and simulated nothing. A second review of the plan, also by reading, added the cases 11 to 14. Every case below names the bench or run that covers it and what that run gave. The figures are from the schematic at the typical corner unless a corner is named.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - The inverter on APF2's x1 tap has a gain below 1 at any IBa, so nothing starts.
     - serious
     - The inverter takes APF2's x2 tap, K = 2 Ra/(Ra + 2 Ra'). In this design the feed enters the inverter's p terminal (see change A below), which gives the same K.
     - ``benches/blocks/inv_gain.sp`` at typ, slow, fast and cold: K crosses 1 between IBa of 1.6 and 2.3 uA and reaches 1.49 to 1.56 at 12 uA. ``osc`` starts from enable at code 16.
   * - 2
     - Mirrors sized for DC alone put poles at 0.4 to 2 MHz, so the inverter's lag gives 8 to 20 degrees of quadrature error.
     - serious
     - Io2 is taken from APF2's output less the inverter's output. Both terminals of a CCDU reach the taps through one shared pair of output diodes, the n path through one more crossing mirror.
     - ``benches/blocks/ccdu_taps.sp``: section gain at its 90-degree frequency with the code-31 bias is 0.927 at slow (0.921 to 0.928 at the four corners). ``chain_ac`` quadrature error 0.003 degree nominal. ``osc`` phase_error_typ.
   * - 3
     - chain_ac took its phases where the two sections give -180 degrees, which hides the inverter's error.
     - serious
     - chain_ac takes its phases where the whole open loop has zero phase.
     - ``chain_ac`` prints freq_zero_phase_khz, compared with ``osc`` freq_khz in the README.
   * - 4
     - A crossover at f0/150 is too weak to settle in 100 cycles and a fast saturating loop overshoots.
     - serious
     - Type-2 loop with a preset, a clamp on IBa and a release of the capacitor nodes from a known level.
     - ``osc`` settling and amplitude at code 16, amplitude_overshoot at code 31, at every corner. ``doc/amplitude_loop.py`` envelope model.
   * - 5
     - One core amplitude for every code lifts f(1) through the large-signal Rp.
     - serious
     - Four code ranges from the top three bits.
     - ``benches/blocks/ccdu_rp_large.sp``: large-signal over small-signal Rp is 0.86 at code 1 and 0.96 to 0.98 at codes 2, 4 and 8 (typ), 0.88 at code 1 at fast. ``osc`` freq_code1 at fast.
   * - 6
     - The DC budget left out the inverter's loop offset through Ra.
     - serious
     - DC taken at the closed signal loop's equilibrium, with the Ra current printed.
     - ``chain_op`` prints dc_ra_na and dc_inv_in_na for every sample. ``make mc`` records the pin DC at codes 1, 8 and 31.
   * - 7
     - At the code-31 peak the follower branch leaves saturation at ss and 3.0 V.
     - serious
     - Wide loop devices, low-saturation bias mirrors and vy near 0.53 vdd.
     - ``benches/blocks/ccdu_headroom.sp`` at the code-31 peak: every follower and loop source keeps margin at typ and fast, and the NMOS follower is at -4 mV (slow) and +18 mV (cold) with 7.1 uA out of the p terminal. Listed in signoff/pending.
   * - 8
     - f(31) at the slow corner falls to 382 to 409 kHz.
     - moderate
     - C1 and C2 are sized between f(31) at slow and f(1) at fast.
     - ``osc`` freq_code31 at slow.
   * - 9
     - The THD budget was summed in rss.
     - moderate
     - Linear sum. The translinear loops are sized for equal NMOS and PMOS curvature, which minimised the HD2 of the p-terminal voltage.
     - ``osc`` thd at every corner.
   * - 10
     - The OTA rails in the chain benches.
     - moderate
     - The chain benches open the amplitude loop and feed IBa from a bench source through 10 MOhm.
     - ``chain_op`` prints iba_ua for every sample.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 11
     - A crossover of f0/150 cannot stop the start-up growth from K = 1.1, and a stronger loop gives about 2 % HD3 through the 2f0 ripple of K from a single rectified tap.
     - serious
     - The rectifier takes APF1's and APF2's taps, which are in quadrature, so the ripple moves to 4f0. The proportional gain was raised (crossover f0/6.5 at code 16) and the preset put below the K = 1 point, so the amplitude arrives from below.
     - ``doc/amplitude_loop.py`` (envelope): 0 to 1.9 % overshoot and 14 to 26 cycles at code 16. ``osc`` at code 16: settling in 10.2 to 24.3 cycles at the four corners. On the transistors the first cycles after enable overshoot by 73 to 202 % at code 31, which stays in signoff/pending. Range 3 squegged with the range-1 damping; Rz is now two units in range 2 and four in range 3 (see the amplitude-loop notes).
   * - 12
     - The DC rows run only at code 16, while code 15 has half the signal on the same p-path mirrors.
     - serious
     - Rows dc_io1p_codes to dc_io2n_codes of the project's configuration hold the same 1 uA at codes 3, 7, 15 and 31.
     - ``chain_op`` under 30 seeds at codes 3, 7, 15 and 31: unmet, listed in signoff/pending.
   * - 13
     - A range change while running overdrives the electrodes or stops the oscillator.
     - serious
     - Not built yet: mute the outputs and repeat the enable preset, with IBa scaled by range, on a range change.
     - Listed in signoff/pending (code_step).
   * - 14
     - Codes 4 to 15 are never run on the whole circuit, so a miswired range switch passes every row.
     - serious
     - Rows amplitude_code1, amplitude_code4, amplitude_code8 and overshoot_code1_4_8 of the project's configuration.
     - ``osc`` at typ: 18.9 uA at code 8, 18.3 uA at code 4 and 14.5 uA at code 1, with overshoots of 144 to 224 %. Code 1 and the overshoot row are unmet and listed in signoff/pending, as are code 4 at the cold corner and range 4 off the typical corner, which were run but hold no row.

Changes to the plan made during design
--------------------------------------

These changes were made while the first circuits were built. They were checked by the simulations named here, and have not had an independent review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Change
     - Reason
     - Covered by
   * - A
     - Every CCDU tap is the inverted difference, -(Ip - In), through one output-diode pair that both terminals share, and the inverter is fed at its p terminal with Ra to its n terminal.
     - A single mirror stage can give only one sign per terminal, so the difference needs one more mirror on one side. Putting it on the n path keeps the section's phase at w0 and moves the error to its gain. With every tap of one sign the loop closes through the inverter's p terminal, with the same K.
     - ``benches/blocks/inv_gain.sp``, ``chain_ac``, ``osc``.
   * - B
     - iout takes two terminals, p and n, and gives op = r (Ip - In) and on = -r (Ip - In). iout2 takes APF2's tap at p and the inverter's tap at n.
     - The difference forms Io2 as the mean of APF2's output and the inverted inverter output without an extra inverting tap in the core.
     - ``osc`` phase_error_typ, ``chain_ac``.
   * - C
     - vy is buffered by a class-AB follower pair in the bias cell and sits near 0.53 vdd.
     - The loops inject their followers' gate current into vy, which coupled the sections by 5 degrees through the divider. The PMOS side of the loop stack needs more room than the NMOS side at ss and -20 C.
     - ``chain_ac`` (quadrature error 0.15 degree nominal), ``benches/blocks/ccdu_headroom.sp``.
   * - D
     - C1 and C2 are 8 units of 8.2 pF.
     - The wide translinear devices put Rp at 5.8 kOhm at code 16, and the capacitors were centred between f(31) at slow and f(1) at fast.
     - ``osc`` freq_code1 and freq_code31.
   * - E
     - The holds of C1 and C2 hold both nodes at vy and release a few microseconds after the bias is up, and every CCDU and iout parks its followers and mirrors while disabled.
     - Holding to the divider left the nodes wherever the unbiased followers pulled them, and the release then gave a 300 uA kick.
     - ``osc`` overshoot and settling at code 16.

Matching and linearity after the first build
--------------------------------------------

The first complete netlist missed the DC, amplitude-mismatch, THD and overshoot rows. Cases 15 to 18 come from measuring it, and cases 19 to 23 from a review, by reading and arithmetic, of the plan section that answered them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 15
     - The output buffer splits each input current between a direct and a crossed follower pair at gm/ID 16 to 19, so every gain carries the threshold match of two 20 um2 followers. The two buffers alone gave 4.0 % one sigma of amplitude mismatch and 0.50 to 0.62 uA of DC at a pin (30 seeds a block).
     - serious
     - A mirror-ratio buffer in strong inversion was built and run (doc/notes/iout.md). It brought the amplitude mismatch to 2.59 % and the pin DC to 1.20 to 1.72 uA at mean plus three sigma, but the class-AB legs through 3 MHz mirror poles gave 2.3 % HD3 at 390 kHz and a large-signal lag that broke quadrature_error (3.77 degrees) and phase_error_typ (2.67 degrees), so it was not taken. The first-build buffer stays, with its PMOS wells on their sources and its nodes parked.
     - ``chain_ac`` and ``chain_op`` under 30 seeds, ``make mc-blocks``. In the signoff run of this tree the amplitude mismatch is 9.98 % and the pin DC 1.51 to 2.14 uA at mean plus three sigma at code 16; both stay open in signoff/pending with their attempts.
   * - 16
     - The CCDU loop devices at gm/ID 14 to 15 make Rp follow the signal and move it 1.5 % per millivolt of threshold mismatch. Each section added 1 to 1.3 % of third harmonic in the open chain, and the CCDUs gave 0.9 degree one sigma of quadrature error.
     - serious
     - PMOS loop devices in wells on their own sources, vy at 0.46 vdd, output diodes and taps twice as wide, loop devices at NMOS 8/4 and PMOS 40/4, bias mirrors at 512 um2, C1 and C2 re-centred (doc/redesign_plan.md, section CCDU input loop).
     - ``benches/blocks/ccdu_headroom.sp``, ``benches/blocks/chain_thd.sp``, ``osc`` thd at every corner, ``chain_ac`` under 30 seeds. Signoff run of this tree: THD at code 16 0.82 (typ), 0.92 (slow), 1.24 (fast) and 1.09 % (cold), open; quadrature error 1.35 degrees at mean plus three sigma, met (stretch 1 degree missed); ccdu_headroom keeps at least 0.163 V at the code-31 peak at the crossings.
   * - 17
     - The core and bias transient at the enable edge kicked the oscillation to two or three times its final amplitude before the amplitude loop acted: 73 to 202 % at code 31.
     - serious
     - Every parked node has a defined level, the osc run starts from the operating point with en low, and Ra is set per range so that the preset IBa sits near the K = 1 point of its range (28, 56 and 112 kOhm, and 320 kOhm in range 4).
     - ``osc`` overshoot at code 31 at every corner and at codes 1, 4 and 8 at every corner. Signoff run of this tree: 0.1 to 13.8 % at code 31, met; up to 20.8 % at code 8 and 90.8 % at code 4 (cold), and 85 to 113 % at code 1, open.
   * - 18
     - About 100 parked nodes had no DC path while en was low, so the operating point with en low needed rshunt or ngspice's transient fallback.
     - serious
     - Every middle node of a cascoded stack, every diode node and every class-AB terminal has its own switch to a defined level. A PMOS gate or drain in a well at vy is parked at vy, never at vdd, since that would forward-bias the well. The pins are never pulled.
     - The operating point with en low at slow, code 16, converges with gmin stepping and no rshunt. ``osc`` prints the pin currents with en low, held by the project's row disabled_current (10 nA) at every corner: at most 0.019 nA in the signoff run of this tree.
   * - 19
     - The DC shares of 0.2 uA one sigma for the CCDUs and for the buffers add to 1.05 uA with the mean at code 16, and at code 15 the CCDU share grows 1.6 times.
     - serious
     - Budgets at code 15: CCDUs 0.19 uA, buffers 0.15 uA, mean 0.15 uA, 0.88 uA at mean plus three sigma.
     - ``chain_op`` rows at codes 3, 7, 15, 16 and 31. ``make mc-blocks`` at codes 15 and 16 (not rerun on this tree). chain_op on this tree under 30 seeds: 3.16 to 4.44 uA at code 3, 2.46 to 3.59 uA at code 7, 1.75 to 2.75 uA at code 15, 1.51 to 2.14 uA at code 16 and 1.65 to 2.36 uA at code 31; open.
   * - 20
     - A buffer sized for 0.3 % a pair at gm/ID of 8 with the old range switching puts 24 units of 700 um2 on a diode node, a pole near 61 kHz.
     - serious
     - Size for the ratio, keep switched-off units off the diode node, set each mirror's current from its pole.
     - The mirror-ratio buffer of case 15 (iout_gain at typ and slow, codes 16, 15 and 3): poles near 3 MHz, supply 63 uA a buffer.
   * - 21
     - Moving the loop devices from gm/ID of 15 to 8 adds about 0.34 V to a loop branch that already lacked room at ss and -20 C.
     - serious
     - The body effect of the PMOS loop devices was the missing room: with their wells on their sources the stack gains about 0.55 V (case 16).
     - ``benches/blocks/ccdu_headroom.sp`` at slow and cold, code-31 peak.
   * - 22
     - A per-block table from 30 seeds a block cannot be a decomposition, because switching instances off changes the draws of the rest.
     - serious
     - ``make mc-blocks`` runs 100 seeds a set and checks that the block variances add up to the whole within their sampling error.
     - ``make mc-blocks``, recorded in doc/notes/mismatch_blocks.md.
   * - 23
     - A buffer at 0.5 % and CCDUs at 0.35 % one sigma with 1 % systematic error give 2.83 % at mean plus three sigma, which a 30-sample estimate exceeds in a quarter of runs.
     - moderate
     - Buffer 0.35 % one sigma, systematic at most 0.7 %.
     - amplitude_mismatch, open.

Review of the output buffer plan
--------------------------------

One reviewer with no part in the plan, given only the specification and the plan, reviewed the output-buffer section by reading and arithmetic before the buffer was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 24
     - Read against the architecture's -x1 inverter tap, iout2 as planned cancels its own signal, and APF2's half of Io2 passes the n crossing, which Io1 never sees (0.45 degree at f(16) and 0.5 % of amplitude at 25 MHz and 1 % a pair).
     - serious
     - Every CCDU tap of this design carries the inverted difference, so the buffer's difference of its inputs is the one the signal path needs. The crossing was budgeted at 40 MHz.
     - Built: the crossing reached 18 MHz at the kit's smallest width and gave -0.66 degree of nominal quadrature error (case 15).
   * - 25
     - The three-node path with two light pairs on io1p and io2p gives 0.91 % of amplitude mismatch between them, so the row reaches 3.6 %.
     - serious
     - io1p and io2p from the two-node paths, the light stage only on the complements.
     - Built: 2.59 % at mean plus three sigma (case 15).
   * - 26
     - Unswitched diodes and crossings run at an eighth of their current at range 4, at gm/ID near 14, which gives 0.47 uA one sigma at code 3.
     - serious
     - Every diode, crossing and copy in range groups of 1, 1, 2 and 4 units.
     - Built: 10 nA of nominal DC at code 3; not run under seeds at code 3.
   * - 27
     - Unequal C/gm of the top and bottom nodes puts the class-AB loop's even-order content on the pins, 3.4 % HD2.
     - serious
     - Equal C/gm on each NMOS node and its PMOS counterpart.
     - Built: HD2 0.07 %, but HD3 2.3 % from the current-dependent poles themselves (case 15).
   * - 28
     - The supply count missed the follower, bias and crossing branches: 65 uA a buffer idle, 452 uA in all.
     - moderate
     - Budget 65 uA a buffer.
     - Built: 63.2 uA a buffer at range 1.
   * - 29
     - Parking the output devices' drains pulls a pin to a rail against 1 kOhm to vdd/2, 1.5 mA.
     - serious
     - Outputs off at their gates, only internal nodes parked.
     - Both buffers: pins under 1 pA with en low in iout_gain; the product's buffer is parked the same way (case 18).
   * - 30
     - NMOS 10/4 and PMOS 28/4 run at gm/ID near 8, not 10, and add 0.17 and 0.19 V at the code-31 peak.
     - moderate
     - Candidate sizes corrected; the loop devices became 8/4 and 40/4 after the wells moved (case 16).
     - ``benches/blocks/ccdu_headroom.sp``.
   * - 31
     - A preset K below 1 removes the start at the slow corner, where the corner spread of Rp moves K by about 0.1 at a fixed IBa.
     - moderate
     - Ra set per range so that the preset sits near K = 1 at every corner (inv_gain: K = 1 at 0.17 to 0.19 uA in range 4 against a preset of 0.22 uA).
     - ``osc`` at codes 1, 4, 8, 16 and 31 at every corner. Codes 4 to 31 start and hold 18.2 to 19.1 uA at every corner; code 1 holds only 9.1 to 14.9 uA, open.

Review of the CCDU input change
-------------------------------

A second reviewer with no part in the plan, given only the specification and the plan, reviewed the CCDU section by reading and arithmetic after the first device runs and before the sizes were fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 32
     - With vy at 0.47 vdd, the buffers' and rectifier's PMOS loop devices with their wells at vdd need 1.50 V at ss and -20 C, which leaves their bias sinks no room.
     - serious
     - Their PMOS loop devices get wells on their own sources too.
     - ``benches/blocks/rect_transfer.sp`` at the crossings; ``osc`` at the cold and slow corners.
   * - 33
     - With the follower's well on the terminal the loop is asymmetric (the NMOS follower's source conductance is n gm, the PMOS one's gm), an estimated 0.8 % HD2 per section at code 16.
     - serious
     - The follower's well was moved to vy as proposed. The osc run then gave 9.7 % THD at typical and 10.7 % at cold, code 16, so the well went back to the terminal. The harmonics are taken from the runs, not from the estimate.
     - ``osc`` thd at every corner.
   * - 34
     - Doubling the width of the output diodes and taps at a fixed current and length does not lower their pair error, because the threshold term depends on L only there.
     - serious
     - The doubling is credited with headroom only. The DC of the taps needs a lower idle in the output diodes, which is the next step.
     - ``chain_op`` under 30 seeds; the DC rows stay open (1.51 to 2.14 uA at code 16 on this tree).
   * - 35
     - The CCDU's share of quadrature error is 0.36 degree against 0.3, with the bias mirrors at 128 um2 the largest term.
     - moderate
     - Bias mirrors at 512 um2.
     - ``chain_ac`` under 30 seeds: 1.35 degrees at mean plus three sigma in the signoff run of this tree, met.
   * - 36
     - The inverter's Ra share of DC rises with NMOS 8/4 loop devices, to about 0.13 uA.
     - moderate
     - Ra doubled from 20 to 28 kOhm at range 1 lowers the current per millivolt by 1.4 times.
     - ``chain_op`` prints dc_ra_na for every sample: 64 nA one sigma at code 16 on this tree.
   * - 37
     - A hold level of C1 and C2 taken from the divider would start 0.2 V off vy at 3.3 V.
     - moderate
     - No change: the holds tie C1 and C2 to the buffered vy itself, and while en is low vy rests on the divider that the buffer follows.
     - ``osc`` from the operating point with en low.

Review of the landed circuits: the chain benches and a fresh clone
------------------------------------------------------------------

A review of the circuits and benches as landed at commit ed6f5af, made by running them and reading their decks, found the cases below. Its mismatch measurements (the linear analysis and the group runs) are in doc/notes/dcmatch.md and the mismatch-by-block notes; the cases here concern the benches that judge the rows and the first command of the README. The runs named in the last column were made on the tree that closes them, at typ.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 38
     - chain_op at code 3 judged the pin DC off the product's bias. ngspice's transient operating point holds every source at its value at time zero, so iba stayed at half its value there, and the bench's iba in every range (2.4, 0.92, 0.42 and 0.18 uA) sat below the K = 1 point of inv_gain on the same tree (3.39, 1.21, 0.519 and 0.2105 uA).
     - serious
     - chain_op takes each range's K = 1 point, steps iba from half to full by a DC sweep with Newton at each step, prints the inverter's bias (iba_ua, inv_bias_ua) and stops when the sweep ends short of it. In range 4 (codes 1 and 3) Newton does not converge, and at full bias the closed chain oscillates in a transient, so chain_op gives no figure there and says why; the code-3 rows stay open.
     - ``chain_op`` at codes 7, 15, 16 and 31: iba_ua at the K = 1 point of each range, by Newton. Code 3: no figure (signoff/pending, dc_io1p_codes to dc_io2n_codes; attempts in the open-item notes).
   * - 39
     - The stored nodesets choose the DC state, and on the schematic chain_op at code 16, seed 1 no longer found an operating point from them ("trouble with node xbias.vyd").
     - serious
     - Nodesets made again for the open-loop cell by make nodesets, on both views: a transient from rest at half iba with iref's source resistance returned to vdd, the return moved to vss by Newton in 0.1 V steps, then Newton at the bench's own deck on the schematic and on the extracted core. Codes 7, 8, 15, 16 and 31 (chain_op) and 15 and 16 (chain_ac) converge on both; the point at code 7 is the class-AB state (Ra 0.2 nA, pins 0.05 uA without mismatch), not the second state of the open-item notes.
     - ``signoff sim --schematic`` by hand at typ, 30 seeds: chain_op at codes 7, 15, 16 and 31 and chain_ac at codes 15 and 16, 180 runs, every one by Newton from the stored points, seed 1 at code 16 included (0.42 uA at io1p). make dcmatch ran its 1772 chain_op analyses at each of codes 7, 15, 16 and 31 and 1968 chain_ac analyses at code 16 on the schematic, each by Newton (doc/notes/dcmatch.md).
   * - 40
     - The chain benches wired the blocks themselves and differed from the top cell: rc1 and rc2 held at vdd/2 (the product has them on the rectifier near vy), iref's 10 MOhm returned to vdd (to vss in osc), and iout enabled by ena (outen in the product).
     - serious
     - cells/meaphase_open.sp holds the whole product with both ends of the signal loop (pf2 and pa) and the OTA's outputs as ports; the top cell closes it in one line. chain_op and chain_ac instantiate it, so every connection is the product's; the bench sets only iba (the OTA's outputs sink to vdd), the loop (closed in chain_op, opened into a replica of the inverter input in chain_ac), iref's source as in osc, and the loads.
     - ``chain_ac`` at code 16 without mismatch: amplitude mismatch 2.39 %, quadrature error 0.54 degree and crossing at 376.3 kHz, against 1.70 %, 0.29 degree and 381.1 kHz from the bench of commit ed6f5af on the same circuit, which held rc1 and rc2 at vdd/2; the rectifier now loads the taps as in the oscillator. chain_ac prints the open loop's gain at its crossing, 0.81 at its iba of 2.4 uA (signoff/pending, chain_ac_loop_gain).
   * - 41
     - The README's first command, ``make sim CORNER=typ CODE=16``, failed on a fresh clone: signoff/meaphase.toml names build/model/meaphase.osdi, which make sim did not build, and the Python packages existed only after .ci/run had made its environment.
     - moderate
     - The Makefile makes build/venv from pyproject.toml and the model file as prerequisites of every target that needs them. .ci/run runs ``make sim CORNER=typ CODE=16`` on its clean clone beside ``make check`` and fails if it fails.
     - A fresh clone of commit f277b73, with an empty HOME and on PATH only the system's folders and those of signoff, ngspice, OpenVAF and KLayout, ran ``make sim CORNER=typ CODE=16`` alone: it made build/venv with the host's Python, drew the core, compiled the model file and ran the oscillator, exit 0 in 7 min 38 s, 379.8 kHz and 0.83 % THD as in the signoff run of commit a5f242e. The clean-clone run of .ci/run in the README's section Run time ran it again beside ``make check``.

Logic and model
---------------

meaphase has no synthesised logic. The two range gates and the enable inverters are hv transistors in the bias netlist and are simulated with the rest of the circuit, so no case of either review concerns RTL, an OpenROAD flow or a logic fault.

The Verilog-A model adds no block to the circuit and changes no part of the plan, so it had no review of its own. Its agreement with the transistors is the row model_frequency, run at every corner by the model bench, and the planted fault ``ccdu_loop_diode`` shows that the row fails when the CCDU that the model is fitted from differs from the drawn one (doc/notes/model.md).

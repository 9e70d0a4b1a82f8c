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

Review of the output path with polarity in the core
---------------------------------------------------

The output path was rebuilt after a review of the landed circuits, whose linear mismatch analysis put most of the amplitude mismatch and of the pin DC on the buffers' crossing mirrors. The plan for it had two reviews by reading before any circuit was built (cases 42 to 48 below, numbered here in the order of the plan's own table). Cases 49 to 52 are the findings of the review of the landed circuits that this change answers. Before the build, one reviewer given only the specification and the plan with the proposed changes (the io2 pin assignment, the parking of tap D, APF1's line dummies, the rectifier's taps and the buffers' bias) checked them by reading (cases 53 to 55). The build then departed from the plan's sizing in four places (line area, crossing speed, buffer idle and set point), each after a simulated failure. A second reviewer, given only the specification and the plan with those departures, read them after those runs and before this change was committed (cases 56 to 61). Figures are from the schematic at typ unless a view or corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 42
     - The DC budget closed only at code 16. The CCDU share scales as r times the tap idle, 1.7 to 1.8 times larger at code 15 and about twice at code 3, and an unbudgeted crossed tap adds about 0.10 uA at code 16.
     - serious
     - Each pin gets a DC servo referenced to a replica of its output legs. This change builds the output path it acts on, and the servo is the next step of the plan.
     - ``make dcmatch`` at codes 7, 15, 16 and 31 without the servo (doc/notes/dcmatch.md, doc/notes/mismatch_blocks.md): 0.58, 0.75, 0.62 and 0.61 uA one sigma at io1p, io1n, io2p and io2n at code 16, against 0.68, 0.68, 0.65 and 0.65 uA before the change. Codes 7, 15 and 31 were not run on this tree. The servo is not built, and the DC rows stay in signoff/pending.
   * - 43
     - With no crossing in iout and one crossed tap C, io1n could take only one 5 uA tap, a 50 % amplitude mismatch.
     - serious
     - A second crossed tap D, parked in APF2 and INV by its source rails, so that a parked D carries no current.
     - ``osc`` at typ, code 16: io1n 19.30 uA against io1p's 19.09 uA, and 179.7 degrees from it, of io1p's amplitude. ``ccdu_taps``: a parked D carries under 0.02 nA at every corner.
   * - 44
     - A crossed tap at the output diodes' current density lags 1.7 to 2.6 degrees at 400 kHz, and Io2 takes half of it.
     - serious
     - Every output tap passes the same number of poles: the direct taps A and B pass common-gate stages whose source capacitance matches the crossing's pole. The crossings are fast (near 23 MHz at the code-16 idle), see case 58.
     - ``ccdu_taps`` at the code-31 bias, four corners: C lags A by 0.020 (typ), 0.059 (slow), -0.011 (fast) and 0.021 degree (cold) in APF1. quadrature_error: 1.43 degrees at mean plus three sigma at code 16 (mean 0.29, sigma 0.38), against 1.86 before. phase_error_typ: 0.65 degree at typ, code 16.
   * - 45
     - A lower W/L of the CCDU output diodes adds about 0.25 V to each diode at the code-31 peak, which the loop stack cannot give.
     - serious
     - The W/L is kept. The extra area at that W/L was built (2.4 times) and taken out again (case 57).
     - ``ccdu_headroom`` at the code-31 peak: every device of the output path at least 95 mV (typ), 86 mV (slow), 113 mV (fast) and 73 mV (cold) above its saturation voltage.
   * - 46
     - Halving Iqn cuts the n loop's bottom follower off in every cycle, and the core needed its own THD line of 0.5 % at fast and cold.
     - serious
     - Iqn stays at 2.5 uA in range 1. The core runs at 0.8 of its former swing (case 61).
     - thd at every corner on the extracted core: 0.75 (typ), 0.96 (slow), 0.92 (fast) and 0.80 % (cold) at code 16 on the extracted core, against 0.83, 0.67, 1.45 and 1.22 % before, so the row is met. ``chain_thd`` at the oscillator's amplitude at fast and cold, before and after (doc/notes/open_items.md, thd): after, at fast: APF1's taps 0.70 % second and 1.26 % third harmonic, APF2's x2 tap 0.69 and 1.35 %, the inverter's 0.50 and 0.43 %, io1p 0.42 and 1.28 % (before: APF1 0.85 and 2.47 %, io1p 0.24 and 2.55 %); at cold the bench's transient fallback did not finish in 30 minutes, before or after, so there is no figure.
   * - 47
     - At the area that a 6.8 MHz pole allows, iout's ratio matches to 0.40 to 0.57 % a pin, and crossed taps sized for 50 MHz put 0.45 % on Io2.
     - serious
     - Legs near gm/ID 4.8 read at the idle current, each pin's ratio from equal units, the crossed taps' match counted on its own line.
     - ``iout_pin`` at codes 31, 16, 8, 4 and 1 (doc/notes/iout.md): leg pole 5.8 to 6.3 MHz in range 1, gain within 0.28 % of r. ``make dcmatch`` at code 16 on chain_ac: chain_ac was not run under make dcmatch on this tree; on chain_op at code 16 the buffers give 0.10 uA a pin, against about 0.5 uA before. amplitude_mismatch: 4.02 % at mean plus three sigma at code 16 (mean 2.18 %, sigma 0.62 %), against 13.9 % before, still open (signoff/pending). supply_current: 477 uA at typ, code 16 on the extracted core (limit 500), against 531 uA on the schematic with the first cut.
   * - 48
     - A parked tap loads its line with about 0.9 Cox W L against 0.6 for a live one, so APF2's lines are slower than APF1's.
     - moderate
     - APF1's line dummies, on in APF1 and off in APF2 and INV, 0.75 of a tap unit, set from the bench with the dummies present in both states.
     - ``ccdu_taps``: APF2's tap A lags APF1's by 0.004 to 0.006 degree at the code-31 bias at every corner.
   * - 49
     - Review of the landed circuits: the buffers' crossing mirrors in weak inversion (NMOS 6/1, PMOS 12/1 at 1.3 uA) carried 77 % of the variance of the amplitude mismatch and 0.43 uA of the pin DC.
     - serious
     - The buffers have no crossing mirror. Polarity is made in the core, and each pin has one stage.
     - ``make dcmatch`` at code 16: chain_ac was not run under make dcmatch on this tree; on chain_op at code 16 the buffers give 0.10 uA a pin, against about 0.5 uA before. amplitude_mismatch: 4.02 % at mean plus three sigma at code 16 (mean 2.18 %, sigma 0.62 %), against 13.9 % before, still open (signoff/pending).
   * - 50
     - Review of the landed circuits: the CCDU output mirrors idle at 7.6 uA under a 5 uA signal, so their pair error reaches the pin as r times the idle.
     - serious
     - Not fixed by matching. The extra area was withdrawn for distortion (case 57) and the DC servo is to take the offset out.
     - ``make dcmatch`` ranked by cell device: at code 16 the NMOS line devices of the three sections (xmdb and the feed taps, 0.20 to 0.25 uA each over the sections) lead at every pin, and the buffers give 0.10 uA a pin. The DC rows stay in signoff/pending.
   * - 51
     - Review of the landed circuits: iout1's n loop carried no signal but its idle current and its offset, which reached io1n.
     - serious
     - The buffers have no idle loop.
     - dc_io1n: 5.02 uA at mean plus three sigma at code 16, against 2.06 uA before, because on the extracted core the crossed taps carry a systematic offset (2.47 uA at io1n in the osc run at typ, code 16) that the schematic does not show. After the finger match (case 65): 2.48 uA, mean -0.14 uA, in the signoff run of commit 4489e9c; open until the servo (signoff/pending).
   * - 52
     - Review of the landed circuits: iout1's p loop took both of APF1's taps at u = 4 and made about half of the 1.24 % second harmonic at the fast corner.
     - serious
     - Each pin's class-AB input takes two taps at an idle of 6 uA (u near 1.3), and its legs sit near gm/ID 4.8.
     - ``iout_pin`` at fast, codes 16 and 31: 0.31 and 0.45 % of added second harmonic, of the opposite sign to the taps'. thd at fast: 0.92 % at fast, code 16, against 1.45 % before.
   * - 53
     - Review of the proposed changes: with uniform buffers the plan's io2 rows put io2p 90 degrees behind io1p, so the swap would invert Io2.
     - serious
     - Not taken. On the first build's open chain (``chain_thd`` at fast, code 16, transient at 461.6 kHz), APF2's direct tap leads APF1's by 94.4 degrees and the inverter's tap lies 172 degrees from APF2's, so the tap sign is the opposite of the review's assumption and the plan's rows would put io2p ahead.
     - ``osc`` at typ, code 16: io2p at -90.3 degrees from io1p on the schematic (by hand) and at -90.58 degrees in the signoff run on the extracted core.
   * - 54
     - Review of the proposed changes: a dummy that is off still loads its line through depletion, a quarter to a third of Cox W L, so dummies sized for overlap alone cancel only part of the parked load.
     - minor
     - The dummies were sized on the CCDU bench with both states present (case 48).
     - ``ccdu_taps``: 0.004 to 0.006 degree between the sections' A taps at the code-31 bias.
   * - 55
     - Review of the proposed changes: the new tap table turns on APF2's C and the inverter's A, so the supply grows by more than the plan counts.
     - moderate
     - Confirmed: 531 uA at typ, code 16 on the first cut. The crossings now run at half the tap's current and the buffers' input idle is 6 uA.
     - supply_current: 477 uA at typ, code 16 on the extracted core (limit 500), against 531 uA on the schematic with the first cut.
   * - 56
     - Review of the changes as built: without the servo, io1n carries about 0.68 uA one sigma at code 16 and 1.8 uA at code 3 (r = 20), so a correction range of 3 uA covers four sigma only at code 16, and a pin at three sigma keeps about 2.6 uA at code 3.
     - serious
     - For the servo: a correction range set at the top code of each range (about 4, 5.5, 6.5 and 7.5 uA), switched by the range thermometer, with a degenerated correction pair.
     - Not built. ``make dcmatch`` at codes 7, 15 and 31 was not run on this tree, and at code 16 io1n carries 0.75 uA one sigma uncorrected. Open with the servo (signoff/pending).
   * - 57
     - Build: the plan's 2.4 times larger output diodes and taps (PMOS 37.2/4.65, NMOS 18.6/6.2) put the line poles near 2 MHz at slow. The open core's 360-degree frequency at the code-31 bias fell from 438 to 369 kHz at slow, and THD at typ, code 16 was 2.40 %, because the line poles move with the class-AB currents.
     - serious
     - The lines keep the first build's size. The tap offset is left to the servo.
     - ``signoff run signoff/core.toml``: the open core's 360-degree frequency at the code-31 bias is 534 (typ), 430 (slow), 654 (fast) and 521 kHz (cold) with lines of the first size and 53.4 um units, DRC clean and LVS matched. thd: 0.75 (typ), 0.96 (slow), 0.92 (fast) and 0.80 % (cold) at code 16 on the extracted core, against 0.83, 0.67, 1.45 and 1.22 % before, so the row is met.
   * - 58
     - Build: crossings sized for match (NMOS 60/10 at 3.4 MHz, PMOS 48/4 at 8 MHz) gave 4.7 % second harmonic at io1n and 2.2 % third harmonic at io1p at typ, code 16, and the crossings at the tap's full current brought the supply to 531 uA.
     - serious
     - Fast crossings in strong inversion (NMOS 2.5/5, PMOS 7.3/2.2, poles near 23 MHz) at half the tap's current into two-unit copies. Their pair error is 1.2 and 0.9 % one sigma. The review of the changes found this sound for quadrature and THD.
     - ``ccdu_taps`` (case 44). amplitude_mismatch: 4.02 % at mean plus three sigma at code 16 (mean 2.18 %, sigma 0.62 %), against 13.9 % before, still open (signoff/pending).
   * - 59
     - Review of the changes as built: the amplitude loop's phase margin falls from 53 degrees at code 16 to 10 to 17 at code 1, because its gain follows w0 and the set point, which halves in each range, and the lower set point costs about 1 degree more.
     - serious
     - For the lower ranges: a loop whose detector and zero follow the range. Ranges 2 to 4 are not changed by this step.
     - Open with the lower ranges (signoff/pending, amplitude_code1, overshoot_code1_4_8). Range 4 no longer oscillates at typ and slow, and the code-1 runs at fast and cold did not finish in 20 minutes. osc at code 16 settles in 17.0 to 19.7 cycles at every corner.
   * - 60
     - Review of the changes as built: the lower set point cuts the amplitude loop's gain to 0.8, so settling at code 16 may take about 108 cycles against 100.
     - moderate
     - Not needed: the loop settles well inside the row.
     - osc settling at code 16: 17.0 to 19.7 cycles at the four corners (8.1 cycles at typ on the schematic, against 14.2 before the set point changed).
   * - 61
     - Build: at the plan's core swing, THD of Io1 at typ, code 16 was 1.32 to 1.41 % with the new output path.
     - serious
     - The set point iset is 5 uA (0.8 of 6.25 uA) and the buffers' gain 2.5, 5, 10 and 20, so the pins stay at 20 uA. Every tap offset reaches its pin 1.25 times larger. The review of the changes asks for the overshoot, the rectifier's accuracy at the lower level and the lower ranges to be checked.
     - thd: 0.75 (typ), 0.96 (slow), 0.92 (fast) and 0.80 % (cold) at code 16 on the extracted core, against 0.83, 0.67, 1.45 and 1.22 % before, so the row is met. amplitude_overshoot at code 31: 22.4 % at cold, code 31 (0.01 % typ, 3.1 % slow, 3.3 % fast), against 2.5 % before; missed, and left off signoff/pending so that CI fails on it. Met again after case 66. amplitude at codes 4 and 8: 18.77 to 18.90 uA and 18.88 to 19.03 uA where the run gave them; the code-4 overshoot is 145 % at cold (signoff/pending).
   * - 62
     - Review of the changes as built: the fast crossings' 0.75 % gain error reaches Io2 at half weight, and the buffers' smaller diode groups in the lower ranges raise their ratio error 1.8 and 2.45 times, so the amplitude mismatch could reach 3.4 to 3.7 % at code 7 and 4.6 to 4.9 % at code 3.
     - moderate
     - None in this step: the row is judged at code 16. Composite diode units and larger crossings switched in by range are the review's proposal for the lower ranges.
     - amplitude_mismatch at code 16: 4.02 % at mean plus three sigma at code 16 (mean 2.18 %, sigma 0.62 %), against 13.9 % before, still open (signoff/pending). The lower codes were not run under mismatch (open with the lower ranges).
   * - 63
     - Review of the changes as built: at the leg's peak (10.7 uA against a 6 uA idle) the NMOS leg diode rises by more than at idle, and the PMOS follower on it may leave saturation at 3.0 V, ss.
     - moderate
     - Margins judged at the peak.
     - An operating point of one buffer with plus and minus 8 uA into its input (the range-1 peak) at 3.0 V, ss, by hand (no bench of the project prints it): the smallest margin is 76 mV (NMOS follower, 85 C) and 141 mV at -20 C.
   * - 64
     - Review of the changes as built: after each enable and after a range change the servo needs about 1 ms, in which a pin carries its uncorrected offset.
     - minor
     - For the servo: stated in the datasheet, or the outputs held until it settles.
     - Open with the servo.

The first signoff run of the output path on the extracted core (commit fd9954f) found cases 65 to 67 below, and a reading of the osc bench's waveforms case 68. They came from simulation, not from a review, and change no part of the plan, so they had no review by reading.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 65
     - Build: on the extracted core the pins with crossed taps carried a systematic DC (2.47 uA at io1n, 1.1 to 1.4 uA at io2p and io2n in the osc run at typ, code 16; 0.15 uA at io1n on the schematic) and the amplitude mismatch a mean of 2.2 %. layout/core.py had split each device into fingers from its row's widest finger alone, so a device and its ratioed copy were drawn at different finger widths (the NMOS crossing diode 2.5/5 as two fingers of 1.25 um against 2.53 um in its copy), and the kit's models are not linear in finger width: two 1.25 um fingers carry 3.5 % less than one of 2.5 um at the same drive.
     - serious
     - The schematic's ng is the drawn finger count of every CCDU device, and layout/core.py takes it from there and fails where it cannot draw it. Copies take the fingers of their diodes (core notes, the crossed taps' offset on the extracted core).
     - osc by hand on the redrawn extracted core at typ, code 16: DC of io1p, io1n, io2p and io2n -0.076, -0.11, -0.092 and 0.022 uA, Io2 over Io1 1.10 %; at cold, code 31 io1n -0.365 uA (3.68 uA before). ``signoff run signoff/core.toml``: DRC clean, LVS matched, 869.6 x 782.4 um. Signoff run of commit 4489e9c (30 seeds, typ, code 16): pin DC at mean plus three sigma 1.70 to 2.48 uA with means of -0.15 to 0.14 uA (2.24 to 5.02 uA and means up to 2.37 uA before), amplitude mismatch 3.34 % (4.02 % before); both rows stay open (signoff/pending).
   * - 66
     - Build: on the extracted core at cold the osc bench's operating point with en low came from ngspice's transient fallback, which left vy at 0.80 V instead of 1.36 V, so the enable edge also released vy and the code-31 start overshot by 22.4 %.
     - serious
     - The osc bench sets rshunt to 1 TOhm (1.6 pA at a pin), and Newton converges at the disabled point at every corner. osc_post and the model's reader fail a run whose log shows a transient operating point.
     - osc by hand at cold, code 31: overshoot 0.011 %; the bench's operating point alone converged by Newton at codes 1 and 31 at all four corners. amplitude_overshoot in the signoff run of commit 4489e9c: 0.02 (typ), 0.23 (slow), 9.75 (fast) and 0.07 % (cold), met; osc_post found no transient operating point in its 20 osc runs.
   * - 67
     - Build: at the lower set point range 4 no longer holds its oscillation (0.49 uA at typ, code 1): its amplitude bursts and dies, because the core's loop gain there rises with amplitude.
     - serious
     - None in this step. A range-4 set point of 1.1 of the range-1 scaling still burst at typ (0.77 uA) and gave 20.6 uA with 19 % THD at cold; at 1.25 it held near 27 uA at the pins. The set point, gain and Ra of range 4 go with the lower ranges.
     - Open with the lower ranges (signoff/pending, amplitude_code1, overshoot_code1_4_8; doc/notes/open_items.md, attempts 6 and 7).
   * - 68
     - Documents: code-1 and code-4 figures read from bursts or without the first half-cycle, THD given for io1p alone, iref without its source.
     - moderate
     - The datasheet generator reads the osc waveforms.
     - ``make datasheet`` on the signoff run of commit f67b651.

Logic and model
---------------

meaphase has no synthesised logic. The two range gates and the enable inverters are hv transistors in the bias netlist and are simulated with the rest of the circuit, so no case of either review concerns RTL, an OpenROAD flow or a logic fault.

The Verilog-A model adds no block to the circuit and changes no part of the plan, so it had no review of its own. Its agreement with the transistors is the row model_frequency, run at every corner by the model bench, and the planted fault ``ccdu_loop_diode`` shows that the row fails when the CCDU that the model is fitted from differs from the drawn one (doc/notes/model.md).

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

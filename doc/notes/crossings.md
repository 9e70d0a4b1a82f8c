# Block benches at the crossings

Each block's shortest bench was run once at the crossings that the specification's ranges allow, besides the four signoff corners: fast and hot at low supply (ff, 3.0 V, 85 C, bcs passives), and passives against transistors (ss, 3.0 V, 85 C with bcs passives, and ff, 3.6 V, -20 C with wcs passives). The corners are defined in benches/blocks/blocks.toml, and each row below is one `signoff sim benches/blocks/blocks.toml BENCH --corner ...` run of this tree on the schematic. The slow and cold crossing (ss at -20 C) is the signoff corner cold.

| figure | bench | typ | ff 3.0 V 85 C | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| least saturation margin at the code-31 peak (V) | ccdu_headroom | 0.374 | 0.295 | 0.163 | 0.588 |
| section gain at its 90-degree frequency, code-31 bias | ccdu_taps | 0.925 | 0.915 | 0.920 | 0.929 |
| section 90-degree frequency, code-31 bias (kHz) | ccdu_taps | 573 | 580 | 553 | 587 |
| inverter K at IBa of 2.5 uA, Ra of 28 kOhm | inv_gain | 0.91 | 0.82 | 0.80 | 1.01 |
| inverter K at IBa of 8 uA | inv_gain | 1.26 | 1.17 | 1.15 | 1.35 |
| rectifier error at 5 uA (%) | rect_transfer | 1.79 | 1.91 | 1.82 | 1.79 |
| OTA preset and clamp of IBa, range 1 (uA) | ota5t_loop | 1.71, 7.96 | 1.69, 6.63 | 1.68, 7.40 | 1.74, 8.25 |
| DAC mirror saturation margin (V) | dac5_steps | 0.236 | 0.178 | 0.196 | 0.226 |
| ibn1 at code 16 (uA), vy (V) | bias_op | 2.455, 1.480 | 2.460, 1.363 | 2.454, 1.363 | no solution |
| mute after a range change (us) | enable_logic | 3.71 | 2.18 | 2.15 | 5.82 |

Every block works at the crossings, with two findings.

The bias cell's own bench finds no operating point at ff, 3.6 V, -20 C with wcs passives, even with 1e12 Ohm on every node and the KLU solver, although it does at ff, 3.6 V, -20 C with bcs passives (the fast corner). The whole circuit runs from its disabled operating point at the fast corner in the osc runs, so this is a convergence failure of the standalone bench, not yet separated from a fault of the cell. It stays in signoff/pending (crossing_bias_op).

The OTA's clamp falls to 6.63 uA at ff, 3.0 V, 85 C, where the inverter reaches K of about 1.12 at that IBa against 1.17 at 8 uA, so the amplitude loop keeps some headroom to start at that crossing.

ccdu_taps and inv_gain were run at the crossings with the sizes of this tree. The enable logic (enable_logic, the bias cell alone with the code stepped 16, 15, 0 and 31) first stopped on a timestep failure at iref when the bias turned back on at ff, 3.6 V, -20 C with wcs passives, and passes with the KLU solver, which the osc bench already used. The en pulse while running was not run. The supply ramp with en high was run once at the cold corner, code 16, on a copy of the osc run folder of the signoff run with vdd, en, iref and code4 ramped together from 0 over 10 us and no operating point with en low: the oscillator started and gave 373.6 kHz, 18.95 uA, 1.09 % THD, 0.57 degree phase error, 0.0 % overshoot and 17.5 cycles of settling counted from en crossing half the supply (the project's osc_post.py on that run).

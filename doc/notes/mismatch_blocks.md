# Mismatch by block

The open signal chain is the bench on which the pin DC, the amplitude mismatch of Io2 against Io1 and the quadrature error are judged under mismatch. chain_op closes the loop and takes the DC of the four pins, and chain_ac opens it at the inverter input and takes the two AC figures at the loop's zero-phase frequency. Both instantiate the blocks bias, dac5, core (APF1, APF2 and the inverter, each a ccdu, with C1, C2, Ra and the range switches) and two iout buffers. This note splits the one-sigma spread of each figure into the shares of the blocks. Every figure comes from the schematic with estimated wire loads.

## Method

`make mc-blocks` copies the cell netlists and the two chain decks into build/mc_blocks/SET/ and gives `mm_ok=0` to every kit instance (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim) outside the set's block, which turns its mismatch off, as the kit and tool notes describe in their IHP SG13G2 section. The product netlists are not touched. Each set then runs both benches under signoff's fixed seeds at the typical corner.

| set | kit instances with mismatch on |
|---|---|
| all | every one, the 398 of the five cells and the bench loads (8 in chain_op, 9 in chain_ac) |
| ccdu | the 74 of cells/ccdu.sp, in APF1, APF2, the inverter and the chain_ac replica of the inverter |
| core | the 30 of cells/core.sp, which are C1, C2, Ra and the range switches |
| iout | the 93 of cells/iout.sp, in both buffers |
| bias | the 153 of cells/bias.sp |
| dac5 | the 48 of cells/dac5.sp |

The bench loads are the rppd and cap_cmim loads of the four pins and, in chain_ac, the replica's Ra. They keep their mismatch only in the set all.

Before the full run, `make mc-blocks SETS=none SEEDS=3` ran a set with `mm_ok=0` on every kit instance. All three samples gave the same figures, equal to the nominal ones (a quadrature error of 0.146 degree and an amplitude mismatch of 0.887 % at code 16), so the edit reaches every device that acts on these figures.

When the chain benches moved onto the product's open-loop cell (core notes, the chain benches on the product), `make mc-blocks SETS=none SEEDS=2` gave two samples of chain_op at code 15 that differed by 0.24 pA at io1p, and the script stopped: the bias cell's rhigh resistors, which the list of kinds did not name, kept their mismatch. With rhigh in the list the two samples agreed at both codes (on the tree of this note's change, schematic).

## The run

The table was made by `make mc-blocks` at commit 0bc8cff, which ran `python3 scripts/mc_blocks.py --seeds 100 --sets all ccdu core iout bias dac5 --jobs 3`. That is 100 seeds (1 to 100) at codes 15 and 16 at the typical corner (tt, 3.3 V, 27 C), 2400 ngspice runs, three at a time. One chain_op and one chain_ac sample took 4.2 and 6.6 s through signoff on one core with little else running, which gave an estimate of 72 minutes for the whole run. That is under 110 minutes, so all six sets were run and bias and dac5 were not merged. The run took 77 minutes while other jobs shared the machine.

## Results

One sigma and the mean of each figure, in uA for the pin DC, % for the amplitude mismatch and degrees for the quadrature error.

| set | code | dc_io1p_ua sigma | mean | dc_io1n_ua sigma | mean | dc_io2p_ua sigma | mean | dc_io2n_ua sigma | mean | amp_mismatch_pct sigma | mean | quad_error_deg sigma | mean |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| all | 15 | 0.9736 | 0.01451 | 0.9161 | -0.000111 | 0.9909 | 0.1056 | 0.8953 | -0.02401 | 5.212 | 0.7429 | 0.666 | 0.2867 |
| all | 16 | 0.6817 | -0.01698 | 0.6591 | 0.007068 | 0.7242 | 0.03437 | 0.6224 | -0.02731 | 3.877 | 0.6892 | 0.6216 | 0.202 |
| ccdu | 15 | 0.7453 | -0.1344 | 0.744 | 0.1117 | 0.6282 | 0.03688 | 0.6284 | -0.05933 | 0.4949 | 0.9358 | 0.8703 | 0.3001 |
| ccdu | 16 | 4.684 | 0.3535 | 4.687 | -0.4232 | 2.586 | 0.2436 | 2.645 | -0.3191 | 0.4249 | 0.8787 | 0.8096 | 0.2203 |
| core | 15 | 1.119e-05 | -0.04314 | 1.116e-05 | 0.02055 | 2.879e-07 | -0.01126 | 2.811e-07 | -0.01126 | 0.0002077 | 0.9418 | 0.002143 | 0.2255 |
| core | 16 | 2.6e-05 | -0.0544 | 2.603e-05 | -0.01496 | 1.383e-07 | -0.0347 | 1.335e-07 | -0.0347 | 0.0001952 | 0.8868 | 0.002156 | 0.1456 |
| iout | 15 | 10.18 | -1.132 | 10.35 | 1.103 | 18.14 | 1.788 | 17.45 | -1.75 | 4.843 | 0.9219 | 0.2134 | 0.2279 |
| iout | 16 | 0.4831 | -0.111 | 0.4775 | 0.01691 | 0.5271 | -0.0513 | 0.4744 | -0.03034 | 3.84 | 0.7823 | 0.09734 | 0.1476 |
| bias | 15 | 0.0003975 | -0.04314 | 0.0003437 | 0.02055 | 0.0001065 | -0.01127 | 0.0001235 | -0.01126 | 0.01793 | 0.9433 | 0.01874 | 0.2272 |
| bias | 16 | 0.0001374 | -0.0544 | 0.0001436 | -0.01496 | 0.0001101 | -0.03471 | 0.0001126 | -0.03471 | 0.01292 | 0.8872 | 0.007025 | 0.1467 |
| dac5 | 15 | 5.434e-05 | -0.04315 | 5.421e-05 | 0.02056 | 4.224e-05 | -0.01126 | 4.223e-05 | -0.01126 | 0.002229 | 0.9419 | 0.03665 | 0.224 |
| dac5 | 16 | 8.018e-06 | -0.0544 | 8.018e-06 | -0.01496 | 6.378e-06 | -0.0347 | 6.375e-06 | -0.0347 | 0.0007381 | 0.8868 | 0.03907 | 0.1456 |

The pin DC of ccdu at code 16 and of iout at code 15 rests on one bad run each. In chain_op sample 38 of ccdu at code 16 and sample 64 of iout at code 15 the operating point failed, and ngspice fell back to a transient one without an error, as the kit and tool notes warn in their ngspice section. Those runs gave 46 and 181 uA at a pin. Rerun by hand with the KLU solver, or with rshunt of 1e12 Ohm, both converged in the first gmin stepping to ordinary values (0.40 and -0.13 uA at io1p). With the KLU reruns in place of the two runs, the pin DC sigmas of those rows become these.

| set | code | dc_io1p_ua sigma | dc_io1n_ua sigma | dc_io2p_ua sigma | dc_io2n_ua sigma |
|---|---|---:|---:|---:|---:|
| ccdu | 16 | 0.4822 | 0.4827 | 0.3901 | 0.390 |
| iout | 15 | 0.5777 | 0.559 | 0.6164 | 0.6182 |

The script as committed with this note lists such runs and exits non-zero. Applied by hand to these run folders it finds the same two runs and no other. The chain_op deck was not changed.

## Variance check

The sum of the five block variances is compared with the variance of all. The bound is two relative standard errors of the ratio, taken as sqrt(2/(N-1)) times sqrt(1 + the sum of the squared block shares) with N = 100, which treats the sets as independent. The bound and the last column are for the ratio with the reruns. The sets are independent, because turning a device's mismatch off changes the random numbers that the remaining devices draw under the same seed. The correlation, seed by seed, between all and any block set lies between -0.18 and 0.14 for both AC figures.

| code | figure | ratio as run | ratio with the two reruns | bound | within |
|---|---|---:|---:|---:|---|
| 15 | dc_io1p_ua | 109.8 | 0.938 | 0.65 to 1.35 | yes |
| 15 | dc_io1n_ua | 128.3 | 1.032 | 0.65 to 1.35 | yes |
| 15 | dc_io2p_ua | 335.4 | 0.789 | 0.65 to 1.35 | yes |
| 15 | dc_io2n_ua | 380.5 | 0.969 | 0.65 to 1.35 | yes |
| 15 | amp_mismatch_pct | 0.872 | 0.872 | 0.60 to 1.40 | yes |
| 15 | quad_error_deg | 1.814 | 1.814 | 0.61 to 1.39 | no |
| 16 | dc_io1p_ua | 47.70 | 1.003 | 0.65 to 1.35 | yes |
| 16 | dc_io1n_ua | 51.11 | 1.061 | 0.65 to 1.35 | yes |
| 16 | dc_io2p_ua | 13.28 | 0.820 | 0.65 to 1.35 | yes |
| 16 | dc_io2n_ua | 18.65 | 0.974 | 0.65 to 1.35 | yes |
| 16 | amp_mismatch_pct | 0.993 | 0.993 | 0.60 to 1.40 | yes |
| 16 | quad_error_deg | 1.725 | 1.725 | 0.60 to 1.40 | no |

With the two reruns the pin DC and the amplitude mismatch add up within the bound, so the blocks' shares are independent and together make the whole spread. The quadrature error does not. ccdu alone gave more spread than all, 0.81 against 0.62 degree at code 16. To tell chance from an effect, chain_ac alone was rerun by hand at code 16 under 200 seeds for the sets all and ccdu (`signoff sim build/mc_blocks/SET/meaphase.toml chain_ac --corner typ --samples 200 --at code=16 -j 3`).

| seeds | all, sigma (deg) | ccdu, sigma (deg) | variance ratio, ccdu over all |
|---|---:|---:|---:|
| 1 to 100 | 0.622 | 0.810 | 1.70 |
| 101 to 200 | 0.817 | 0.857 | 1.10 |
| 1 to 200 | 0.735 | 0.832 | 1.28 |

Seeds 1 to 100 repeated the first run exactly. Most of the excess came from the set all, whose first 100 seeds fall low. Over 200 seeds ccdu still gives 1.28 times the variance of all, which sits at the edge of two standard errors of that ratio (0.72 to 1.28), so it may yet be chance. Seeds beyond 200, code 15 and the other sets under 200 seeds were not run.

## What it means for the design

At code 16 the amplitude mismatch is almost all iout's (3.84 of 3.88 % one sigma), so the gain match of the two buffers sets it and not the sections. The quadrature error is the ccdu's, about 0.8 degree one sigma, while dac5 adds 0.04, bias 0.01 and C1, C2 and Ra 0.002 degree. The pin DC is shared about equally by the ccdu (0.48 uA at io1p) and iout (0.48 uA), and the bias and dac5 add under 1 nA. At code 15, range 2, iout's DC share rises to 0.58 uA and the ccdu's to 0.75 uA. For matching, bias, dac5 and core can stay as drawn, and the work is in the ccdu and iout.

## After the redesign

The table above is the first build's. On the tree of this section (CCDU loops in stronger inversion with their PMOS wells on their sources, every node parked while disabled, the chain benches' operating point from a transient from rest) `make mc-blocks` was run in part, for lack of time: `python3 scripts/mc_blocks.py --seeds 30 --codes 16 --sets all ccdu iout --jobs 8`, 30 seeds at code 16 only, and the sets core, bias and dac5 left out, since they held under 0.04 degree and 1 nA before. The run stopped after the set ccdu, because seed 30 of its chain_ac stopped the transient from rest on a timestep failure at iref, so the set iout was run alone by the same command with `--sets iout`. The figures below were then taken by hand from the per-sample logs of the three run folders (build/mc_blocks/SET/run), with the ccdu set's AC figures over its 29 seeds that ran. The set all gives the same sigmas as the first signoff run of this tree, as it should. This run used chain_op as it stood before its start was changed (open-item notes), which moved the code-16 DC at mean plus three sigma by at most 0.14 uA.

| set | seeds | dc_io1p_ua sigma | mean | dc_io1n_ua sigma | mean | dc_io2p_ua sigma | mean | dc_io2n_ua sigma | mean | amp_mismatch_pct sigma | mean | quad_error_deg sigma | mean |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| all | 30 | 0.560 | -0.141 | 0.502 | 0.143 | 0.707 | 0.029 | 0.578 | -0.154 | 3.19 | 0.43 | 0.371 | 0.234 |
| ccdu | 30, AC 29 | 0.397 | -0.075 | 0.397 | 0.001 | 0.475 | -0.059 | 0.475 | -0.015 | 0.50 | 1.15 | 0.319 | 0.387 |
| iout | 30 | 0.485 | -0.111 | 0.496 | 0.106 | 0.604 | -0.112 | 0.521 | -0.077 | 3.43 | 0.75 | 0.088 | 0.297 |

The ccdu and iout variances add to 1.25, 1.61, 1.18 and 1.49 times that of all for the four pins, 1.18 times for the amplitude mismatch and 0.79 times for the quadrature error. With 30 seeds two standard errors of such a ratio reach about 0.6, so all six lie within their sampling error, but the check is a weak one at this count. Against the first build at code 16 the ccdu's share of the pin DC fell from 0.48 to 0.40 uA at io1p and its quadrature error from 0.81 to 0.32 degree one sigma, which the stronger inversion and the larger bias mirrors were for. The iout buffers, not redesigned, keep 0.48 to 0.60 uA of DC and 3.4 % of amplitude mismatch one sigma, and set both rows. The budget of the architecture's split, 0.19 uA for the CCDUs and 0.15 uA for the buffers at code 15, is not met by either. Code 15 and the 100-seed run were not made on this tree.

## With the core drawn

On the tree of this section (the output buffers enabled at the hold release, the range-1 preset, and the two new nets in the nodesets) `python3 scripts/mc_blocks.py --seeds 100 --sets all ccdu iout bias dac5 --jobs 3` was run to the end: 100 seeds at codes 15 and 16 at the typical corner, the schematic of every block (the per-block switch needs the cells' own netlists), with the chain benches' operating points from Newton and the nodesets. No run fell back to a transient operating point. The set core was left out. In an earlier start of the run, on the tree before the output enable and the range-1 preset, its C1, C2, Ra and range switches left dc_io2p at code 15 without spread to the digits that signoff reads, so signoff gave that figure no row and the set had no table. In the first build the same set held 0.002 degree and under 30 nA.

| set | code | dc_io1p_ua sigma | dc_io1n_ua sigma | dc_io2p_ua sigma | dc_io2n_ua sigma | amp_mismatch_pct sigma | quad_error_deg sigma |
|---|---|---:|---:|---:|---:|---:|---:|
| all | 15 | 0.993 | 1.022 | 0.834 | 0.867 | 4.93 | 0.374 |
| all | 16 | 0.704 | 0.724 | 0.600 | 0.630 | 3.88 | 0.285 |
| ccdu | 15 | 0.569 | 0.568 | 0.659 | 0.659 | 0.51 | 0.389 |
| ccdu | 16 | 0.360 | 0.360 | 0.408 | 0.408 | 0.41 | 0.307 |
| iout | 15 | 0.561 | 0.639 | 0.625 | 0.641 | 4.56 | 0.193 |
| iout | 16 | 0.479 | 0.544 | 0.505 | 0.524 | 3.60 | 0.088 |
| bias | 15 | 0.0003 | 0.0003 | 0.0001 | 0.0001 | 0.030 | 0.025 |
| bias | 16 | 0.0002 | 0.0001 | 0.0001 | 0.0001 | 0.021 | 0.009 |
| dac5 | 15 | 0.00006 | 0.00006 | 0.00004 | 0.00004 | 0.004 | 0.036 |
| dac5 | 16 | 0.0000007 | 0.0000007 | 0.0000005 | 0.0000005 | 0.002 | 0.031 |

The sum of the four block variances lies within two standard errors of the variance of all for every figure but dc_io1p at code 15 (0.648 against a bound of 0.65). The pin DC is shared about equally by the CCDUs and the buffers at both codes, and both shares grow by about 1.2 to 1.6 times from code 16 to code 15, where range 2 doubles the buffers' gain. The amplitude mismatch stays the buffers' (3.6 of 3.9 % at code 16), and the quadrature error the CCDUs'. bias and dac5 stay under 1 nA of DC and 0.04 degree. The whole spread at code 16 is close to that of the signoff run on the extracted core (0.60 to 0.81 uA of DC one sigma), so the shares of the schematic carry over.

## Linear analysis, device by device (make dcmatch)

`make dcmatch` replaces the block runs above as the design tool. It takes the nominal operating point of chain_op at each code and of chain_ac at code 16 (typical corner, without mismatch) and then moves each kit transistor's threshold (the PSP instance parameter delvto, by `alter`) and then its current factor (factuo) by its one-sigma Pelgrom value, A_vt of 7 mV um (NMOS) and 4.5 mV um (PMOS) and A_beta of 0.5 % um and 0.4 % um over the square root of the device's whole gate area, one at a time, each by Newton alone from the nominal point; an analysis that needs ngspice's fallback stops the run. Each figure's one-sigma spread is the quadrature sum of the shifts. Resistors, capacitors and the spread of w and l are left out, and the response is taken as linear. The script runs on the schematic, where every device has its name: the core's extraction adds wiring capacitance only, which carries no DC, and the extractor's devices are unnamed units (`--extracted` runs them as such).

The runs below were made on the circuits and benches of commit 3297232 (unchanged since), six ngspice runs at a time with one thread each, 5 to 6 minutes a DC code and 8 to 10 minutes for chain_ac, and each sum was checked against 30 seeds of `signoff sim` at typ on the extracted core made by hand on the same tree (chain_op at codes 7, 15, 16 and 31, chain_ac at code 16), whose sample sigma has a 95 % interval from the chi-square law. Every sum lies within its interval. doc/notes/dcmatch.md holds each run's tables by device, by block instance and by cell device.

| figure | code | linear sigma | seeds sigma | 95 % interval of the seeds |
|---|---|---:|---:|---|
| dc_io1p, dc_io1n (uA) | 16 | 0.680, 0.680 | 0.617, 0.658 | 0.49 to 0.83, 0.52 to 0.88 |
| dc_io2p, dc_io2n (uA) | 16 | 0.649, 0.649 | 0.664, 0.738 | 0.53 to 0.89, 0.59 to 0.99 |
| dc_io1p, dc_io1n (uA) | 7 | 1.101, 1.100 | 1.068, 1.011 | 0.85 to 1.44, 0.81 to 1.36 |
| dc_io2p, dc_io2n (uA) | 7 | 1.035, 1.035 | 1.047, 1.165 | 0.83 to 1.41, 0.93 to 1.57 |
| dc_io1p, dc_io1n (uA) | 15 | 0.917, 0.916 | 0.894, 0.850 | 0.71 to 1.20, 0.68 to 1.14 |
| dc_io2p, dc_io2n (uA) | 15 | 0.864, 0.864 | 0.869, 0.988 | 0.69 to 1.17, 0.79 to 1.33 |
| dc_io1p, dc_io1n (uA) | 31 | 0.751, 0.750 | 0.660, 0.709 | 0.53 to 0.89, 0.56 to 0.95 |
| dc_io2p, dc_io2n (uA) | 31 | 0.708, 0.708 | 0.719, 0.810 | 0.57 to 0.97, 0.65 to 1.09 |
| quad_error_deg (deg) | 16 | 0.352 | 0.422 | 0.34 to 0.57 |
| amp_mismatch_pct (%) | 16 | 3.52 | 3.91 | 3.11 to 5.26 |

The threshold terms carry 98 to 99.7 % of every variance. At code 16 a pin's DC comes from its own iout buffer (0.50 uA one sigma) and from the three CCDUs (APF1 0.33, the inverter 0.27 and APF2 0.18 uA at io1p), and the buffers' NMOS crossing mirrors (6/1) rank first, 0.27 to 0.28 uA each, as in the review measurement at commit ed6f5af (0.64 to 0.67 uA in all there, at the bench's former iba). At codes 7, 15 and 31 APF1 grows to 0.69, 0.56 and 0.43 uA at io1p and its NMOS output diode and taps (xmdb, xmpfn1, xmpfn2 and xmnfn, 12/4) rank first at 0.16 to 0.25 uA each, while the buffer gives 0.72, 0.61 and 0.50 uA; why the CCDUs' share grows off code 16 more than the buffer's was not separated by a run. The amplitude mismatch is the buffers' (3.01 % from iout1 and 1.78 % from iout2 one sigma, iout1's NMOS crossing mirrors xmxbp1 and xmxbp 1.72 and 1.70 % each), the CCDUs give 0.2 to 0.3 % each, and the quadrature error is the CCDUs' (0.24, 0.21 and 0.11 degree from APF1, APF2 and the inverter). Code 3 has no table, since chain_op has no Newton point in range 4 (signoff/pending, dcmatch_code3).

These are the tables before the output path is rebuilt.

## Linear analysis after the output path

With polarity made in the core and one buffer a pin, `make dcmatch` at code 16 (scripts/dcmatch.py, schematic, typ, 932 transistors, 1872 analyses in 4 ngspice runs, 1288 s, report in build/dcmatch) gives the pin DC below, against the same analysis before the change (doc/notes/dcmatch.md of commit 5248419). Neither was checked against seeds in this run, because build/signoff/meaphase held no samples then.

| one sigma at code 16 (uA) | io1p | io1n | io2p | io2n |
|---|---|---|---|---|
| before, buffers with crossing mirrors, r = 2 | 0.680 | 0.680 | 0.649 | 0.649 |
| after, crossed taps in the core, r = 2.5 | 0.584 | 0.745 | 0.620 | 0.611 |
| after, buffers alone | 0.097 | 0.097 | 0.097 | 0.097 |
| after, APF1 / APF2 / INV | 0.41 / 0.22 / 0.34 | 0.62 / 0.22 / 0.34 | 0.34 / 0.41 / 0.31 | 0.34 / 0.25 / 0.43 |

The buffers' share fell from about 0.5 uA to 0.1 uA a pin, as planned. What is left is the CCDUs'. Their NMOS line devices (xmdb and the n- and p-feed taps, 12/4, each 0.20 to 0.25 uA over the three sections) lead at every pin, since their offsets move the loop's own DC, and the pins now see it 1.25 times larger through r = 2.5. The crossings add to every pin that takes a crossed tap: the half-width first-stage copies (xmcn5, xmdn5, 6.1/4) about 0.21 uA each, the NMOS crossing diodes (2.5/5) 0.18 uA and the PMOS ones (7.3/2.2) 0.14 uA. io1n, which takes two crossed taps, is therefore worse than before, and the other three pins are better. At mean plus three sigma the linear figures reach about 1.8 uA (io1p) to 2.4 uA (io1n), so the DC rows at code 16 stay open until the DC servo. Codes 7, 15 and 31 and chain_ac at code 16 were not run on this tree (open items).

## Linear analysis after the crossed taps' finger match

After every CCDU device took the drawn finger count into its schematic (core notes, the crossed taps' offset on the extracted core), `make dcmatch DCMATCH_CODES="16 15 31" JOBS=8` ran chain_op at codes 16, 15 and 31 and chain_ac at code 16 (schematic, typ, 932 and 1066 transistors, eight ngspice runs, 26 minutes in all; tables in doc/notes/dcmatch.md). Codes 3 and 7 have no Newton point (make nodesets on the same tree), so dcmatch has no table there. The seeds are 30 samples of `signoff sim signoff/meaphase.toml chain_ac chain_op --samples 30 --corner typ --at code=16` by hand on the same tree (extracted core); their sample sigma is set beside the linear sum, and every sum lies within the seeds' 95 % chi-square interval (0.80 to 1.34 times the sample sigma for 30 samples).

| one sigma at code 16 | io1p (uA) | io1n (uA) | io2p (uA) | io2n (uA) | amplitude mismatch (%) | quadrature error (deg) |
|---|---|---|---|---|---|---|
| before the output path (commit 5248419, dcmatch.md of that commit) | 0.680 | 0.680 | 0.649 | 0.649 | 3.521 | 0.352 |
| the output path as first drawn (commit fd9954f) | 0.584 | 0.745 | 0.620 | 0.611 | not run | not run |
| linear, after the finger match | 0.578 | 0.736 | 0.614 | 0.604 | 0.526 | 0.358 |
| seeds, after the finger match (mean, sigma) | -0.013, 0.636 | -0.142, 0.781 | 0.141, 0.555 | -0.146, 0.518 | 1.570, 0.590 | 0.272, 0.335 |

| linear one sigma at codes 15 and 31 (uA) | io1p | io1n | io2p | io2n |
|---|---|---|---|---|
| code 15, before the output path | 0.917 | 0.916 | 0.864 | 0.864 |
| code 15, after the finger match | 0.865 | 1.168 | 0.955 | 0.839 |
| code 31, before the output path | 0.751 | 0.750 | 0.708 | 0.708 |
| code 31, after the finger match | 0.700 | 0.921 | 0.758 | 0.698 |

The finger match moved the random part by under 0.02 uA: what it removed was the systematic offset of the crossed taps on the extracted core, whose mean at io1n had been 2.37 uA over the seeds of the signoff run of commit fd9954f and is now -0.14 uA. The amplitude mismatch's linear sigma fell from 3.52 to 0.53 % with the buffers' crossing mirrors gone. Its largest terms are now the NMOS output line of the CCDUs (xman, xmdb, xmbn4, 12/4, 0.12 to 0.15 % each) and APF2's tap-C crossing (xmcn5 0.16 %, xmdcn 0.14 %, xmdcp 0.10 %, xmxcn 0.10 %). The seeds' mean of 1.57 % is systematic, open items give its analysis.

# meaphase

meaphase is a quadrature sinusoidal current source for a wearable bioimpedance chip on IHP SG13G2. It delivers 20 uA peak at 0, 90, 180 and 270 degrees from a 3.0 to 3.6 V supply over -20 to 85 C, at a frequency set by a 5-bit code. The code is to tune it from 100 to 400 kHz, and 20 uA holds from code 4 upward, so the band below the code-4 frequency is not delivered yet (Results). Io1 (io1p, io1n) drives the electrodes and its quadrature copy Io2 (io2p, io2n) feeds the I/Q demodulator. The oscillator is two resistor-less current-mode all-pass sections, each a current-controlled current differencing unit (CCDU) with a grounded cap_cmim capacitor, closed by a CCDU current-inverting amplifier with an rppd resistor. An amplitude loop (full-wave current rectifier, five-transistor OTA) sets the inverter's bias. Every device is sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim, and every figure is untrimmed.

```
 iref, en, code[4:0]
        |
   bias, dac5 ---- IB1 ------+---------------- IB2 ---+
        |                    v                        v
        |    +----------> APF1 ---- x1, x2 ------> APF2 ---- x2 ----> INV (p terminal) --+
        |    |           ccdu, C1                 ccdu, C2           ccdu, Ra            |
        |    |            |  |                     |  |               |                  |
        |    |            |  +-- A, B, C, D        |  +-- A, C        +-- A, C           |
        |    |            |          |             |        |                |           |
        |    |            |          +-------------|--------+----------------+--> four iout, one a pin
        |    |            |                        |                                      --> io1p, io1n, io2p, io2n
        |    |            +-- x1 --+               +-- x1 --+                            |
        |    |                     +--> rect <-------------+--> ota5t, Cint -- IBa ------+
        |    +------------------------------------ x1, x2 ------------------------------+
        +--> vy, level biases, range thermometer, holds of C1 and C2
```

Taps A and B of a CCDU give +Iz and its crossed taps C and D give -Iz. io1p takes APF1's A and B, io1n APF1's C and D, io2p the inverter's A and APF2's C, and io2n APF2's A and the inverter's C, so Io2 is APF2's output less the inverter's and lags Io1 by 90 degrees. Each pin's buffer is one class-AB current stage with gain 2.5, 5, 10 or 20 by range.

## Results

Every figure in this table comes from the `signoff run signoff/meaphase.toml` that `.ci/run` made on a clean clone of commit f67b651 (section Run time), whose row figures are those of the run of commit 4489e9c. The figures marked below as read from the waveforms were taken by `make datasheet` from the osc runs of the same signoff run (doc/datasheet.md). That run simulates the extracted netlist of the drawn core (APF1, APF2, INV, C1, C2 and Ra, capacitance only) and the schematics of the other blocks, so freq_code1, freq_code31 and thd are judged on the extracted core, as the specification asks. signoff's own table labels these figures 'schematic', because the other blocks are schematics (signoff/pending, view_label). The core's layout figures below come from `signoff run signoff/core.toml`.

| figure | limit | typ | slow | fast | cold |
|---|---|---|---|---|---|
| frequency at code 1 (kHz) | at most 100 | bursts | bursts | bursts | 55.1 |
| frequency at code 4 (kHz) |  | 155.7 | 124.7 | 192.4 | 152.9 |
| frequency at code 16 (kHz) |  | 373.6 | 300.8 | 458.9 | 363.0 |
| frequency at code 31 (kHz) | at least 400 | 543.8 | 437.2 | 668.3 | 526.6 |
| phase error at code 16 (deg) | at most 1.5 at typ | 0.67 | 0.60 | 0.76 | 0.61 |
| amplitude of Io1 at code 16 (uA) | 18 to 22 | 19.11 | 19.02 | 19.18 | 19.06 |
| THD of Io1 at code 16, io1p (%) | at most 1 | 0.72 | 0.93 | 0.90 | 0.77 |
| THD at code 16, io1n, from the waveforms (%) |  | 1.15 | 1.46 | 0.93 | 0.95 |
| THD at code 16, (io1p - io1n)/2, from the waveforms (%) |  | 0.91 | 1.19 | 0.86 | 0.83 |
| settling at code 16 (cycles) | at most 100 | 14.1 | 17.7 | 15.5 | 20.0 |
| overshoot at code 31, first half-cycle counted (%) | at most 20 | 0.02 | 4.7 | 9.75 | 9.7 |
| supply current at code 16 (uA) | at most 500 at typ | 475 | 467 | 488 | 439 |
| supply current at code 31 (uA) |  | 611 | 597 | 631 | 564 |
| largest pin current with en low (nA) | at most 10 | 0.0016 | 0.0034 | 0.0015 | 0.0015 |
| amplitude of Io1 at code 4 (uA) | 18 to 22 | 18.86 | 18.78 | 18.93 | 18.82 |
| amplitude of Io1 at code 8 (uA) | 18 to 22 | 18.99 | 18.89 | 19.06 | 18.95 |
| amplitude of Io1 at code 1 (uA) | 18 to 22 | bursts | bursts | bursts | 18.72 |
| overshoot at codes 1, 4 and 8, first half-cycle counted (%) | at most 20 | bursts, 13.0, 0.05 | bursts, 139.6, 15.8 | bursts, 13.1, 0.08 | 325.9, 149.2, 52.9 |
| model frequency against the transistors at code 16 (%) | -3 to 3 | 1.11 | 1.15 | 0.19 | 1.06 |

Under 30 fixed mismatch seeds at the typical corner and code 16 (chain_ac and chain_op, same run, extracted core), the quadrature error is 1.27 degrees at mean plus three sigma (limit 3, stretch 1), the amplitude mismatch of Io2 against Io1 3.34 % (limit 3 %, mean 1.57 %, sigma 0.59 %) and the DC of the pins 1.92 (io1p), 2.48 (io1n), 1.81 (io2p) and 1.70 uA (io2n) (limit 1 uA), against 4.02 % and 2.24 to 5.02 uA on the first draw of the crossed taps. That draw split a device and its ratioed copy into fingers of different widths, and the kit's models are not linear in finger width, which put a systematic offset of up to 2.5 uA on the pins with crossed taps; every CCDU device now carries its drawn finger count in the schematic, and the layout takes it from there (doc/notes/core.md). What is left of the DC is random and comes from the CCDUs' line devices, which the DC servo is to take out; the amplitude mismatch's mean is the sections' gain below one at the crossing (doc/notes/open_items.md). At codes 15 and 31 the DC reaches 4.44 and 3.33 uA (io1n), and codes 3 and 7 have no figure, since chain_op has no Newton point in ranges 3 and 4. The osc bench now finds its disabled operating point by Newton at every corner, which brought the code-31 overshoot at cold from 22.4 to 0.07 %.

The output holds 20 uA at every corner from code 4 upward. Code 4 runs at 155.7 (typ), 124.7 (slow), 192.4 (fast) and 152.9 kHz (cold), and no code delivers 20 uA yet between 100 kHz and that frequency. At typ, slow and fast the output at code 1 comes in bursts of several times the 20 uA, with gaps between them. Read from the waveforms, the cycles within a burst run at 57.2, 45.3 and 73.8 kHz, and the largest cycle is 117.0, 107.2 and 142.9 uA (half its peak-to-peak), with Io1 up to 150.7, 137.0 and 179.4 uA. The measurement's last 20 cycles then span bursts and gaps, so its frequency and amplitude there belong to no oscillation that is present, and the table gives none. Codes 2 and 3 fail in the same way. Run by hand with `signoff sim signoff/meaphase.toml osc` at commit cc22f41, whose circuits are those of f67b651 (extracted core, other blocks as schematics), code 2 at typ and code 3 at typ, slow and fast burst, with largest cycles of 127.9 uA (code 2) and 128.5, 116.6 and 135.5 uA (code 3) and Io1 up to 154.2, 220.3, 190.2 and 271.7 uA. Code 2 at slow, fast and cold and code 3 at cold were not run. The set point and gain of range 4 (codes 1 to 3) are the work of the lower ranges (signoff/pending).

signoff's overshoot figure takes half of each cycle's peak-to-peak from the first rising crossing of Io1 after the enable edge, so the half-cycle before that crossing is not in it. The two overshoot rows above count that half-cycle as its largest Io1 over the final amplitude, read from the waveforms, and give signoff's figure where it is larger. At slow, code 4, Io1 reaches 44.5 uA in that half-cycle, 2.4 times its final 18.6 uA, and at cold, code 8, 28.7 uA (1.5 times). An excursion to one side within a counted cycle also reads low. At cold, code 4, Io1 reaches 62.7 uA, 3.4 times its final amplitude, in its first counted cycle, and at fast, code 4, 24.7 uA (1.3 times), where signoff reads 149.2 and 13.1 % (datasheet, Overshoot after enable).

The thd row is measured on io1p alone. Over the same 20 cycles io1n has more second harmonic than io1p and exceeds 1 % at typ and slow, and the pair (io1p - io1n)/2 exceeds it at slow, so an electrode driven from io1n, or the electrodes driven from the pair, see more than the 1 % of the row.

The model row compares the Verilog-A model, fitted from the CCDU block benches at each corner, with the transistors (the extracted core and the other blocks as schematics) from the same enable edge at code 16. The planted fault ccdu_loop_diode, the p-loop diode of the CCDU schematic at half width, moves the model 21.9 to 22.7 % away from the transistors (signoff run of commit 4489e9c) and is caught by model_frequency. doc/notes/model.md gives the model's equations, its fit and its sweep over all 32 codes.

The [datasheet](doc/datasheet.md) is generated by `make datasheet` from the signoff run and the model sweep, with each figure's view and run.

The specification's rows that are not met, with their best figures and attempts, are listed in `signoff/pending`, which `make check` prints; doc/notes/open_items.md records the attempts.

## Use

```
make sim CORNER=typ CODE=16    # the whole oscillator from enable, its figures as a table
make check                     # what CI runs: pytest, make layout, make rules, then signoff run on each configuration in signoff/
```

Both work on a fresh clone with nothing built: the Makefile makes its Python environment in build/venv (from pyproject.toml, with the host's python3, 3.11 or newer, or HOST_PYTHON), the model file build/model/meaphase.osdi that signoff/meaphase.toml names, and the core's layout. `make sim` exits 0 when the simulation ran and its figures were measured, whether or not they meet their rows, and non-zero when either failed. `make corners` repeats the oscillator at every corner and at codes 1, 16 and 31, and `make mc` runs the open-chain benches under 30 fixed mismatch seeds at code 16, then the pin DC at codes 1, 8 and 31. `make dcmatch` is the design tool for mismatch: a linear analysis of the open chain at typ, in which every kit transistor's threshold and then its current factor is moved by its one-sigma Pelgrom value from the nominal operating point, one at a time and by Newton, several ngspice runs in parallel with one thread each (scripts/dcmatch.py). It gives chain_op's four pin DCs at codes 3, 7, 15, 16 and 31 and chain_ac's amplitude mismatch and quadrature error at code 16, each ranked by device, by block instance and by cell device, checks each sum against the seeds of the signoff run in build/signoff/meaphase within their sampling error, and fails on an analysis that did not converge by Newton; its tables are in doc/notes/dcmatch.md. `make mc-blocks` reruns the open chain at codes 15 and 16 under 100 fixed seeds, once with every device's mismatch and once with only one block's, and writes the table of each block's share to build/mc_blocks/table.md. `make code-step` runs the oscillator with the code stepped 16 to 15, 15 to 16 and 31 to 1 while running. The block benches run through their own configuration, for example `signoff sim benches/blocks/blocks.toml ccdu_headroom --corner slow`, which also defines the crossing corners. `make layout` draws the core with its three CCDUs, the capacitor array and Ra (layout/core.py) into build/layout/core.gds and doc/layout_core.png, and `signoff run signoff/core.toml` checks its DRC and LVS and runs the open core at the code-31 bias on the extracted netlist at the four corners. `make nodesets` writes the starting points of Newton for the chain benches (benches/nodesets, scripts/nodesets.py), and must be run again after a change of a cell or of the core's layout. `make model` compiles model/meaphase.va with OpenVAF, fits it from the CCDU block benches at the four corners (the model bench, into build/model/fit), and runs it at all 32 codes, which gives build/model/sweep.md, sweep.csv and sweep.png. After `make check` and `make model`, `make datasheet` writes doc/datasheet.md and its plots in doc/datasheet/ from build/signoff/meaphase and the sweep.

meaphase has no synthesised logic. The two range gates and the enable inverters are hv transistors in the bias netlist, so there is no RTL, no OpenROAD flow and no logic fault.

The project needs the `signoff` command, which runs the benches at every corner and under mismatch and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with the OpenVAF-compiled PSP models of the kit, OpenVAF for the model, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and the klayout module, and pytest. `.ci/run` installs the Python packages into `build/venv`.

## Layout

![core layout](doc/layout_core.png)

`make layout` draws the core (APF1, APF2 and INV with C1, C2 and Ra) from the kit's PCells with layout/core.py: C1 and C2 as a 4 x 4 common-centroid array of cap_cmim units in a ring of dummies, APF2 and its mirror image APF1 on either side of the array's axis, INV and Ra at the end. signoff/core.toml holds the drawn core to zero DRC errors in the kit's KLayout deck and to an LVS match, and runs one row on its extracted netlist (capacitance only) alone. The models configuration takes the core's layout key, so the osc and chain runs of the whole circuit simulate this extracted netlist. doc/notes/layout.md gives the floorplan, the matched orders and the figures.

### Layout rules

`layout/rules.py` measures two of the kit's rules on the drawn GDS, flattened under its top cell, and prints one line a rule with its figure.

```
python layout/rules.py build/layout/core.gds --cell core
```

| rule | measured |
|---|---|
| LU.b | every part of N+ Activ outside NWell, PWell:block and the DigiSub edge lies within 20 um of a pSD substrate tie, with the worst distance to 10 nm |
| M1.e, M1.f | 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um, and 0.6 um where width and run pass 10 um |
| M2.e to M5.f | 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, and 0.6 um where width and run pass 10 um |
| TM2.bR | 5 um beside TopMetal2 (outside IND) wider than 5 um over a run above 50 um |

N+ Activ and the substrate ties are derived as in the kit's KLayout deck. The script exits 0 when every rule passes, 1 on a violation, and 2 when it cannot measure, which is a missing or unreadable file, a missing top cell or an undrawn layer that a rule needs. Activ, NWell, pSD and Metal1 to Metal5 are needed. TopMetal2, and any layer given in `--optional`, may be left undrawn, and its rule then prints that the layer is not drawn and that there is nothing to measure.

The script differs from the kit's deck in two places. The deck's wide-spacing checks are shielded. Its metal1 and metaln tables, run by the kit's run_drc.py on two wide Metal1 lines 0.21 um apart, two wide Metal2 lines 0.23 um apart and two 11 um Metal1 lines 0.55 um apart, flagged nothing, because the wide lines are a copy of the metal whose own edges shield every pair. The script checks without shielding. The deck's LU.b flags an N+ area only when no part of it is within 20 um of a tie, and the script flags one that has any part beyond. Ties are grown by a 64-sided polygon inscribed in the circle, so a distance can read up to 0.12 % high.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| iref | input | 10 uA reference current into the pin, from a source with 10 MOhm to vss, with which the rows are met (the osc bench's source) |
| en | input | enable, active high |
| code4 .. code0 | input | frequency code, code 0 holds the oscillator stopped |
| io1p, io1n | output | Io1 and -Io1, 20 uA peak into 1 kOhm parallel 10 pF at vdd/2 |
| io2p, io2n | output | Io2, lagging Io1 by 90 degrees, and -Io2 |

## Source tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ccdu, core, iout, bias, dac5, rect, ota5t, the product with both loops open (meaphase_open), which the chain benches instantiate, and the top cell meaphase, which closes them |
| benches/ | the osc, chain_ac and chain_op decks with their Python post scripts, the chain benches' Newton starting points in benches/nodesets/ (generated by make nodesets), the model bench (model.py) with its CCDU block benches in benches/model/, and design-time block benches in benches/blocks/ |
| model/ | meaphase.va, the Verilog-A model |
| meaphase/ | the waveform and AC measurement, the raw-file reader, and the model's fit and decks |
| scripts/ | make targets' scripts, among them dcmatch.py, nodesets.py, model_sweep.py and datasheet.py |
| layout/ | core.py, the script that draws the core, and rules.py, which measures LU.b and the wide-metal spacing on its GDS |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest, with tests/cases/ for the project's own inputs |
| doc/ | the datasheet (generated), the design review table, the amplitude-loop envelope model and design notes |

## Run time

`.ci/run` on a clean clone of commit f67b651, with ../shared beside it and an empty HOME, took 26 minutes 44 seconds on 8 cores and 195 CPU minutes (user and system time of all its processes, by /usr/bin/time), exit 0: SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/meaphase.toml, every miss on the pending list. The same script on commit 4489e9c, with the same circuits and figures, took 31 minutes 28 seconds and 227 CPU minutes on 8 cores. In that run the osc runs took most of the time: at 50 steps a cycle each ran 5.5 to 9 minutes on one core, and the four at code 1, where range 4 bursts, 11.5 to 16.5 minutes. Commit 4489e9c on 2 cores (the clean clone's .ci/run under `taskset -c 0,1`, which sets its job count to 2, while the other cores were in use by other work) took 1 hour 44 minutes 46 seconds and 203 CPU minutes, exit 0, with the same figures, against the 100 minutes allowed (signoff/pending, ci_time). It was not run on 2 cores at commit f67b651. doc/datasheet.md was made by `make model` and `make datasheet` on the clone of f67b651 after its run, with the generator of commit 5552041; its plots came out unchanged.

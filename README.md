# meaphase

meaphase is a quadrature sinusoidal current source for a wearable bioimpedance chip on IHP SG13G2. It delivers 20 uA peak at 0, 90, 180 and 270 degrees from a 3.0 to 3.6 V supply over -20 to 85 C, tunable from 100 to 400 kHz by a 5-bit code. Io1 (io1p, io1n) drives the electrodes and its quadrature copy Io2 (io2p, io2n) feeds the I/Q demodulator. The oscillator is two resistor-less current-mode all-pass sections, each a current-controlled current differencing unit (CCDU) with a grounded cap_cmim capacitor, closed by a CCDU current-inverting amplifier with an rppd resistor. An amplitude loop (full-wave current rectifier, five-transistor OTA) sets the inverter's bias. Every device is sg13_hv_nmos, sg13_hv_pmos, rppd or cap_cmim, and every figure is untrimmed.

```
 iref, en, code[4:0]
        |
   bias, dac5 ---- IB1 ------+---------------- IB2 ---+
        |                    v                        v
        |    +----------> APF1 ---- x1, x2 ------> APF2 ---- x2 ----> INV (p terminal) --+
        |    |           ccdu, C1                 ccdu, C2           ccdu, Ra            |
        |    |            |  |  |                  |  |                |                 |
        |    |            |  |  +-- 2 x1 --> iout1 --> io1p, io1n      |                 |
        |    |            |  |                     |  +-- x1 --> iout2 p                 |
        |    |            |  |                     |        INV x1 --> iout2 n --> io2p, io2n
        |    |            |  +-- x1 --+            +-- x1 --+                            |
        |    |            |           +--> rect <-----------+--> ota5t, Cint -- IBa -----+
        |    +------------------------------------ x1, x2 ------------------------------+
        +--> vy, level biases, range thermometer, holds of C1 and C2
```

## Results

Every figure in this table comes from the `signoff run signoff/meaphase.toml` of this tree that `.ci/run` made on a clean clone (section Run time). That run simulates the extracted netlist of the drawn core (APF1, APF2, INV, C1, C2 and Ra, capacitance only) and the schematics of the other blocks, so freq_code1, freq_code31 and thd are judged on the extracted core, as the specification asks. The core's layout figures below come from `signoff run signoff/core.toml`.

| figure | limit | typ | slow | fast | cold |
|---|---|---|---|---|---|
| frequency at code 1 (kHz) | at most 100 | 54.2 | 43.3 | 70.6 | 59.0 |
| frequency at code 16 (kHz) | | 385.2 | 309.6 | 474.2 | 373.6 |
| frequency at code 31 (kHz) | at least 400 | 559.0 | 448.3 | 688.9 | 540.1 |
| phase error at code 16 (deg) | at most 1.5 at typ | 0.72 | 0.62 | 0.85 | 0.57 |
| amplitude of Io1 at code 16 (uA) | 18 to 22 | 19.03 | 19.01 | 19.04 | 18.95 |
| THD of Io1 at code 16 (%) | at most 1 | 0.82 | 0.92 | 1.24 | 1.09 |
| settling at code 16 (cycles) | at most 100 | 21.7 | 24.3 | 19.1 | 16.7 |
| overshoot at code 31 (%) | at most 20 | 5.1 | 0.1 | 13.8 | 12.4 |
| supply current at code 16 (uA) | at most 500 at typ | 400 | 393 | 412 | 375 |
| supply current at code 31 (uA) | | 494 | 484 | 509 | 464 |
| largest pin current with en low (nA) | at most 10 | 0.0004 | 0.019 | 0.0004 | 0.0015 |
| amplitude of Io1 at code 4 (uA) | 18 to 22 | 18.30 | 18.17 | 18.41 | 18.30 |
| amplitude of Io1 at code 8 (uA) | 18 to 22 | 18.91 | 18.89 | 18.92 | 18.82 |
| amplitude of Io1 at code 1 (uA) | 18 to 22 | 14.11 | 13.63 | 14.87 | 9.14 |
| overshoot at codes 1, 4 and 8 (%) | at most 20 | 85, 20.4, 0.0 | 85, 49.8, 0.0 | 105, 22.8, 5.0 | 113, 90.8, 20.8 |

Under 30 fixed mismatch seeds at the typical corner and code 16 (chain_ac and chain_op, same run), the quadrature error is 1.35 degrees at mean plus three sigma (limit 3, stretch 1), the amplitude mismatch of Io2 against Io1 9.98 % (limit 3 %) and the DC of the pins 1.51 to 2.14 uA (limit 1 uA). At codes 3, 7, 15 and 31 the pin DC is 3.16 to 4.44, 2.46 to 3.59, 1.75 to 2.75 and 1.65 to 2.36 uA at mean plus three sigma, taken from the per-seed logs of that run, because one seed each at codes 3, 7 and 15 stopped chain_op's transient from rest at iref and leaves those rows without a figure of their own. chain_op starts at half its iba so that it does not fall into a second DC state of the closed chain at codes 3 and 7 (doc/notes/open_items.md). The planted fault dac_bit4_units is caught by quadrature_error.

The drawn core (signoff/core.toml, same tree) has zero DRC errors in the kit's deck and matches its schematic in LVS. Open at the code-31 bias on its extracted netlist, its 90-degree frequency is 537.4 (typ), 432.9 (slow), 658.8 (fast) and 523.7 kHz (cold), against at least 400. It measures 757.7 by 627.2 um.

The specification's rows that are not met, with their best figures and attempts, and every part not built yet, are listed in `signoff/pending`, which `make check` prints; doc/notes/open_items.md records the attempts.

## Use

```
make sim CORNER=typ CODE=16    # the whole oscillator from enable, its figures as a table
make check                     # what CI runs: pytest, make layout, make rules, then signoff run on each configuration in signoff/
```

`make sim` exits 0 when the simulation ran and its figures were measured, whether or not they meet their rows, and non-zero when either failed. `make corners` repeats the oscillator at every corner and at codes 1, 16 and 31, and `make mc` runs the open-chain benches under 30 fixed mismatch seeds at code 16, then the pin DC at codes 1, 8 and 31. `make mc-blocks` reruns the open chain at codes 15 and 16 under 100 fixed seeds, once with every device's mismatch and once with only one block's, and writes the table of each block's share to build/mc_blocks/table.md. `make code-step` runs the oscillator with the code stepped 16 to 15, 15 to 16 and 31 to 1 while running. The block benches run through their own configuration, for example `signoff sim benches/blocks/blocks.toml ccdu_headroom --corner slow`, which also defines the crossing corners. `make layout` draws the core with its three CCDUs, the capacitor array and Ra (layout/core.py) into build/layout/core.gds and doc/layout_core.png, and `signoff run signoff/core.toml` checks its DRC and LVS and runs the open core at the code-31 bias on the extracted netlist at the four corners. `make nodesets` writes the starting points of Newton for the chain benches (benches/nodesets, scripts/nodesets.py), and must be run again after a change of a cell or of the core's layout. `make model` and `make datasheet` are not built yet and say so.

The project needs the `signoff` command, which runs the benches at every corner and under mismatch and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is on the pending list.

It also needs ngspice 45 with the OpenVAF-compiled PSP models of the kit, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy, scipy and the klayout module, and pytest. `.ci/run` installs the Python packages into `build/venv`.

## Layout

![core layout](doc/layout_core.png)

`make layout` draws the core (APF1, APF2 and INV with C1, C2 and Ra) from the kit's PCells with layout/core.py: C1 and C2 as a 4 x 4 common-centroid array of cap_cmim units in a ring of dummies, APF2 and its mirror image APF1 on either side of the array's axis, INV and Ra at the end. signoff/core.toml holds the drawn core to zero DRC errors in the kit's KLayout deck and to an LVS match, and runs one row on its extracted netlist (capacitance only) alone. The models configuration still simulates the core's schematic, because the open-chain benches take over 15 minutes a seed on the extracted netlist, so the osc and chain figures below come from the schematic. doc/notes/layout.md gives the floorplan, the matched orders and the figures.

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
| iref | input | 10 uA reference current into the pin |
| en | input | enable, active high |
| code4 .. code0 | input | frequency code, code 0 holds the oscillator stopped |
| io1p, io1n | output | Io1 and -Io1, 20 uA peak into 1 kOhm parallel 10 pF at vdd/2 |
| io2p, io2n | output | Io2, lagging Io1 by 90 degrees, and -Io2 |

## Source tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ccdu, core, iout, bias, dac5, rect, ota5t and the top cell meaphase |
| benches/ | the osc, chain_ac and chain_op decks with their Python post scripts, and block benches in benches/blocks/ |
| meaphase/ | the waveform and AC measurement and the raw-file reader |
| layout/ | core.py, the script that draws the core, and rules.py, which measures LU.b and the wide-metal spacing on its GDS |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest, with tests/cases/ for the project's own inputs |
| doc/ | the design review table, the amplitude-loop envelope model and design notes |

## Run time

`.ci/run` on a clean clone of this tree, with ../shared beside it and an empty HOME, took 53 minutes 5 seconds on 8 cores and 403 CPU minutes, with nothing else running. The whole circuit's configuration took about 53 minutes of it, 49 in its spec check: 20 osc runs of about 6 to 9 minutes each, and at code 1 about twice that, since the osc bench steps at most 50 ns; 30 chain_ac runs of about 45 s and 150 chain_op runs of 60 to 75 s, whose operating point comes from a 60 us transient from rest; and the planted fault's 30 chain_ac runs (4 minutes). The core's configuration took 25 seconds and pytest 2 seconds. On 2 cores the same CPU time gives about 202 minutes, an estimate that was not run. Both are over the 30 and 100 minutes that CI is allowed, and stand in signoff/pending. The run before chain_op's start was changed took 40 minutes 22 seconds and 305 CPU minutes.

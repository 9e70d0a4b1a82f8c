# Core layout

The core (APF1, APF2 and INV with C1, C2 and Ra) is drawn by layout/core.py from the kit's PCells, one instance at a time, and signed off alone in signoff/core.toml, with one row on its extracted netlist (capacitance only). The models configuration simulates its extracted netlist in every run of the whole circuit.

![core layout](../layout_core.png)

## Floorplan

C1 and C2 are 16 cap_cmim units of 53.4 um on a 57 um pitch in a 4 x 4 common-centroid array (rows ABBA, BAAB, BAAB, ABBA) inside a ring of 20 dummy units whose plates are both tied to vss. The top plates are collected on TopMetal2 lines across the array, so each capacitor sees every row.

The three CCDUs sit to the right of the array. APF2 is below the horizontal bus and APF1 is its mirror image above it, so the two sections are mirrored about the array's axis and see the same gradients. INV sits at the end, beside APF2, and Ra with its three range switches beside APF1. The bus is one Metal5 line a net between the sections, and the array's plate lines and vss reach it from the left.

Each CCDU is drawn in rows from its netlist, each row with a channel above it of one Metal3 track a net. Every device terminal reaches its track by its own Metal2 column, and a net on several tracks or shared with the rest of the core gets one Metal4 column down to the bus. Matched devices are split into equal parallel units and placed in mirrored sequences within their rows. Each unit is folded into the fingers that the schematic's ng gives (ng over the units of the placement), so the schematic simulates the finger width that is drawn; layout/core.py fails where ng does not divide into the units, where a finger is wider than its row allows, or where it is not a whole multiple of 10 nm (core notes, the crossed taps' offset on the extracted core). The rows, bottom to top in APF2 and INV:

| row | widest finger | order |
|---|---|---|
| bias mirrors and loop devices, NMOS | 32 um | mbn mbn1 mbn1 mbn, mbn2 mbn3 mbn3 mbn2, mn1 mn3 mn1n mn3n mn3n mn1n mn3 mn1 |
| output diode and taps, NMOS | 12 um | mldn, mdb and its eight taps (mnfn mpfn1 mpfn2 mrcn man mbn4 mcn5 mdn5), then the same in reverse; mdbn mxn mxn mdbn |
| crossing of taps C and D, NMOS | 15 um | mdcn mxcn mddn mxdn mxdn mddn mxcn mdcn |
| common-gate stages of taps A and B, NMOS | 9 um | mlan mcan mlan, mlbn mcbn4 mlbn |
| cascodes and switches, NMOS | 8 um | one unit each |
| cascodes and switches, PMOS | 8 um | one unit each |
| common-gate stages of taps A and B, crossing of taps C and D, PMOS | 12 um | mlap mcap mlap, mlbp mcbp2 mlbp; mdcp mxcp mddp mxdp mxdp mddp mxcp mdcp |
| output diode and taps, PMOS | 18.6 um | mldp, mdt and its eight taps (mnfp mpfp1 mpfp2 mrcp map mbp mcp5 mdp5), then the same in reverse; mdtn mxp mxp mdtn |
| loop devices, PMOS, one well a bulk net | 10 um | mp1 mp4 mp1n mp4n mp4n mp1n mp4 mp1 |
| bias mirrors, PMOS | 32 um | mib mbp1 mbp2 mbp2 mbp1 mib, mibn mbp3 mbp4 mbp4 mbp3 mibn |

Every device on the lines dtop and dbot is two units, so each line's diode, taps and dummy are common-centroid about the middle of their group, and the dummies mldp and mldn close both ends. The first-stage copies of taps C and D (half a tap unit) are two units of half the finger. The crossing diodes of taps C and D share one centroid with their two-unit output copies, C and D interleaved. The capacitive devices of taps A and B flank the cascodes whose sources they load.

Every PMOS sits in an NWell on its own bulk net with an ntap1 wired to that net (vdd, vy, and the p and n terminals of each CCDU). Rows taller than 20 um get a tie strip on both sides, so no N+ area lies more than 20 um from a substrate tie. Outside the bias rows, no NMOS finger is longer than 15 um, so one strip below the row covers it.

## Results

From `signoff run signoff/core.toml -j 2` on the tree of this note (extracted core, capacitance only), which took 78 s, and `make rules`:

| figure | value |
|---|---|
| size | 869.6 x 782.4 um (core.area_um2 680,424) |
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and Netgen | match, 438 devices and 27 ports, the 20 shorted dummy capacitors dropped |
| devices in the extracted netlist | 801 MOS, 42 cap_cmim (20 of them the shorted dummies), 8 rppd |
| wiring capacitance | 12.3 pF (core.wiring_fF) |
| p1, p2 and pa to all other nets | 491, 501 and 159 fF (summed from the extracted netlist by a script, by hand) |
| open core's 360-degree frequency at the code-31 bias | 533 kHz typ, 430 kHz slow, 653 kHz fast, 520 kHz cold (at least 400) |

A first draw of this CCDU, with its output diodes and taps at 2.4 times the area and capacitor units of 48.6 um, measured 838.2 x 847.9 um and 421 kHz at slow. Its lines were taken back to their first size for distortion (core notes), which brought the units back to 53.4 um.

The project's own rule script (`make rules`) measured LU.b with a worst distance of 17.9 um over 282 N+ areas and found no wide-metal spacing under its limit. The planted layout fault, which leaves the second tie strip off rows under 40 um, gives 24 LU.b violations with a worst distance of 25.2 um, all in the bias rows of 32 um fingers, and the fault check of signoff/core.toml passed on it.

Before the crossed taps, the extracted osc run at typical, code 16 (`signoff sim` by hand, at the osc bench's earlier 200 steps a cycle) gave 380.1 kHz, 0.83 % THD, 19.09 uA, 0.78 degree phase error and 408 uA supply, against 383.8 kHz and 0.89 % on the schematic. It took 12.5 CPU minutes against about 6 for the schematic, because the unit split doubled the device count and the extraction added 2,368 capacitors. The osc run has not been repeated on the present layout.

## The extracted core in the whole circuit

A first try with the core's layout key in the models configuration took 12.5 CPU minutes for the osc run at typical, code 16, and 13 to 27 minutes for each chain_ac and chain_op seed, whose operating point then came from a 60 us transient from rest with KLU. The models configuration kept the schematic for that reason, until the chain benches moved to Newton from stored nodesets without KLU (core notes, operating point from nodesets). The transient from rest alone then took 109 s on the extracted core. The models configuration now takes the core's layout key, so every run of the whole circuit in CI, the osc runs behind freq_code1, freq_code31 and thd among them, simulates the extracted core, and its ccdu instances with it. The replica ccdu at chain_ac's opened loop and the other blocks stay schematics. `make mc-blocks` runs the schematic, because the extracted core's units each keep their mismatch whatever its copies of the cells say.

The osc run at typical, code 16 on the extracted core, at the bench's 100 steps a cycle, gave 379.8 kHz, 0.83 % THD, 19.09 uA, 0.78 degree phase error and 408 uA supply, and took 5.8 minutes (`signoff sim signoff/meaphase.toml osc --corner typ --at code=16` by hand on the layout before the crossed taps). A copy without KLU was slower and was stopped. The schematic of the core and the ccdu carries no estimated wire loads, which LVS would see as extra devices. The extraction puts 469 fF on p1 against the 50 fF of the old estimate.

## Not done

The layout's mismatch is simulated only through the device units of the extracted netlist, which each draw their own mismatch. No gradient is modelled. Density fill, antenna rules and resistance extraction were not run.

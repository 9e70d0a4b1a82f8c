# Core layout

The core (APF1, APF2 and INV with C1, C2 and Ra) is drawn by layout/core.py from the kit's PCells, one instance at a time, and signed off alone in signoff/core.toml, with one row on its extracted netlist (capacitance only). The models configuration still simulates the core's schematic, for the reason given at the end of this note.

![core layout](../layout_core.png)

## Floorplan

C1 and C2 are 16 cap_cmim units of 53.4 um in a 4 x 4 common-centroid array (rows ABBA, BAAB, BAAB, ABBA) inside a ring of 20 dummy units whose plates are both tied to vss. The top plates are collected on TopMetal2 lines across the array, so each capacitor sees every row.

The three CCDUs sit to the right of the array. APF2 is below the horizontal bus and APF1 is its mirror image above it, so the two sections are mirrored about the array's axis and see the same gradients. INV sits at the end, beside APF2, and Ra with its three range switches beside APF1. The bus is one Metal5 line a net between the sections, and the array's plate lines and vss reach it from the left.

Each CCDU is drawn in rows from its netlist, each row with a channel above it of one Metal3 track a net. Every device terminal reaches its track by its own Metal2 column, and a net on several tracks or shared with the rest of the core gets one Metal4 column down to the bus. Matched devices are split into equal parallel units and placed in mirrored sequences within their rows:

| row | order |
|---|---|
| bias mirrors, NMOS | mbn mbn1 mbn1 mbn, mbn2 mbn3 mbn3 mbn2 |
| loop devices, NMOS | mn1 mn3 mn1n mn3n mn3n mn1n mn3 mn1 |
| output diode and taps, NMOS | mdb and its seven taps, then the same in reverse; mdbn mxn mxn mdbn |
| output diode and taps, PMOS | mdt and its seven taps, then the same in reverse; mdtn mxp mxp mdtn |
| loop devices, PMOS, one well a bulk net | mp1 mp4 mp1n mp4n mp4n mp1n mp4 mp1 |
| bias mirrors, PMOS | mib mbp1 mbp2 mbp2 mbp1 mib, mibn mbp3 mbp4 mbp4 mbp3 mibn |

Every PMOS sits in an NWell on its own bulk net with an ntap1 wired to that net (vdd, vy, and the p and n terminals of each CCDU). NMOS rows taller than 20 um get a ptap1 strip on both sides, so no N+ area lies more than 20 um from a substrate tie.

## Results

From the `signoff run signoff/core.toml` of this tree (extracted core, capacitance only):

| figure | value |
|---|---|
| size | 757.7 x 627.2 um (core.area_um2 475,230) |
| DRC, the kit's KLayout deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and Netgen | match, 20 shorted dummy capacitors dropped |
| devices in the extracted netlist | 540 MOS (294 in the schematic, before the unit split), 42 cap_cmim (20 of them the shorted dummies), 8 rppd |
| p1, p2 and pa to all other nets | 471, 447 and 112 fF |
| p1 to p2 | 132 fF, 0.2 % of C1, from the plate lines that pass over units of the other capacitor |
| open core's 360-degree frequency at the code-31 bias | 537 kHz typ, 433 kHz slow, 659 kHz fast, 524 kHz cold (at least 400) |

The project's own rule script (`make rules`) measured LU.b with a worst distance of 17.9 um over 210 N+ areas and found no wide-metal spacing under its limit. The planted layout fault, which leaves the second tie strip off rows under 40 um, gives 24 LU.b violations with a worst distance of 25.2 um, and the fault check of signoff/core.toml passed on it.

The extracted osc run at typical, code 16 (`signoff sim` by hand on this tree) gave 380.1 kHz, 0.83 % THD, 19.09 uA, 0.78 degree phase error and 408 uA supply, against 383.8 kHz and 0.89 % on the schematic. It took 12.5 CPU minutes against about 6 for the schematic, because the unit split doubles the device count and the extraction adds 2,368 capacitors.

## The extracted core in the whole circuit

With the core's layout key in the models configuration, the osc run at typical, code 16 finished in 12.5 CPU minutes (figures above), but each chain_ac and chain_op seed took 13 to 27 minutes, because their operating point has to come from a 60 us transient from rest (see the core notes) and that transient runs about 25 times slower on the extracted core. A 200 ns step stopped on a timestep failure. The 210 chain runs of a signoff run would take over 45 CPU hours, so the models configuration keeps the schematic, and freq_code1, freq_code31 and thd are judged on the schematic. The schematic of the core and the ccdu no longer carries the estimated wire loads, which LVS would see as extra devices; the extraction puts 471 fF on p1 against the 50 fF that the estimate had. Both stand in signoff/pending.

## Not done

The layout's mismatch is simulated only through the device units of the extracted netlist, which each draw their own mismatch. No gradient is modelled. Density fill, antenna rules and resistance extraction were not run.

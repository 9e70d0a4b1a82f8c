# Bias and DAC design notes

The bias cell receives iref in a stacked NMOS diode pair, 32 units of 0.3125 uA, whose top diode is also the cascode gate line. Every sink is a cascoded copy of that unit, and the range-scaled sinks are built from groups of 1, 1, 2 and 4 units whose cascode gates are switched by r4, r8 and r16. The sources (idac, iset) come from a 0.625 uA PMOS leg with the same structure. dac5 uses the same unit at twice the area, with a 40 kOhm rppd between its cascode and mirror gate lines so that the idac pin stays near 1.3 V. vy comes from a 212 kOhm (Thevenin) rppd string that is opened at both ends while en is low.

| figure (typical corner) | value |
|---|---|
| supply of bias, dac5 and gates, iref included | 24.1 uA |
| vy Thevenin resistance | 212 kOhm |
| ib1/ib2 at code 16, one sigma over 30 seeds | 0.17 % |
| ibn and ibo against iref/4 at range 1, one sigma over 30 seeds | 0.27 % or less |

## Scaled widths missed their ratios

The first netlist made ibota, imax and irect by scaling the width of the 1.5 um unit. bias_op at the four corners gave ibota 12 % and imax 11 % high, and irect 15 % low with 8 % drift over corners, because the threshold of the hv NMOS depends on width. These outputs are now built from unit-width fingers, with the length stretched for the fractional part (irect at five times the unit length), and stay within 1 % of their ratio at every corner.

## DAC mirror headroom

With a 25 kOhm lift resistor, dac5_steps showed the DAC mirrors only 0.11 to 0.14 V above saturation at the four corners. The resistor is now 40 kOhm, which gives at least 0.21 V at the four corners and 0.15 V at ff, 3.0 V and 85 C. The idac source in the bias cell still has 0.32 V of margin at 3.0 V with the higher pin voltage, checked with bias driving dac5.

## Mismatch of copies made with m

A 30-seed mismatch run at typical gave an ib1/ib2 ratio error of 0.25 % one sigma at code 16 while the area predicts under 0.2 %. The kit draws its width error once per instance, so an m=16 device keeps the full error of a single unit. Every multi-unit mirror is now one device of unit fingers (ng), which gives 0.17 % in the same run.

## Floating hold nodes in the operating point

bias_op first failed its operating point with every node at NaN, because hold1 and hold2 float on their capacitors while en is high. The testbench now loads each hold node as a running CCDU would, 44 pF with about 9 kOhm to mid-supply.

## Hold preset while disabled

The hold switches connect hold1 to vy plus 20 mV and hold2 to vy while en is low, but the divider that makes both levels carries no current then. The 20 mV step therefore exists only while en is high (20.3 mV at typical), and while en is low the two capacitor nodes only share the charge left on vy. At the first enable after power-up that charge is zero, and after a long time disabled it is set by leakage, so the enable edge does not start from a preset. This is not resolved in the cell. Keeping the divider on while disabled would cost about 3.9 uA of standby current, and opening the hold switches a fixed delay after en rises would need a delay element in the enable path.

# Amplitude loop design notes

The amplitude loop is `rect` and `ota5t`. `rect` takes APF1's and APF2's rectifier taps, which are in quadrature, so |i1| + |i2| carries its ripple at 4 f0 (13.3 % of the mean before filtering) instead of the 2 f0 ripple of one tap. Each input is a class-AB translinear loop whose four devices have their sources at vy, like the CCDU input. The positive half of each tap goes from the PMOS follower straight into the detector, and the negative half through a small PMOS mirror. The detector is Crect (2.4 pF) parallel Rdet (100 kOhm rppd), 0.25 us.

`ota5t` filters vdet once more (Rf, Cf, 0.16 us) and compares it with vref = Iset x Rref in a five-transistor OTA with long PMOS inputs. The OTA drives Rz in series with Cint, returned to a reference level vs that is made by an NMOS diode at the OTA's own balance level. A PMOS steering pair compares vc with vs. Its two tails (1 and 4 units of imax/15) are joined by a 50 kOhm degeneration resistor, and its widths are in the same 1 to 4 ratio, so IBa is a fifth of the steered full scale whenever vc equals vs, at every range and corner. The IBa branch is copied twice (1:2) to iba1 and iba2, so the full scale is 8 uA at range 1. Cint is shorted while en is low, which is the preset.

## Operation

While en is low every bias is cut by the bias block, IBa is zero and Cint is shorted. At the enable edge vdet is near zero, so the OTA's full tail current flows through Rz and the proportional term alone lifts IBa from the preset (1.7 uA) to about 3.6 uA. The oscillation grows, and as vdet approaches vref the proportional term falls away, so the amplitude arrives from below. The integrator then moves IBa to the K = 1 point in a few tens of cycles. The preset is deliberately below the K = 1 point at range 1 at every corner, which is what keeps the start-up free of overshoot while the proportional gain stays low enough for the ripple of K.

## Design numbers

| quantity | value (typical, range 1) | range over typ, slow, fast, cold |
|---|---|---|
| Crect, Rdet | 2.4 pF, 101 kOhm | time constant 0.20 to 0.30 us |
| Rf, Cf | 101 kOhm, 1.6 pF | 0.13 to 0.20 us |
| OTA tail, gm | 0.125 uA, 0.38 uS | gm 0.34 to 0.42 uS |
| OTA dc gain, systematic offset | 255, -0.18 mV | 238 to 266, -0.17 to -0.20 mV |
| Rz | 1.18 MOhm (two units in range 2, four in range 3) | 1.05 to 1.31 MOhm |
| Cint | 24.6 pF (zero at 5.5 kHz) | plus or minus 10 % |
| vc pole (Rz against its own body capacitance) | 0.32 us | |
| preset IBa (vc = vs) | 1.71 uA | 1.68 to 1.74 uA |
| IBa 2 us after enable with vdet at zero | 3.65 uA | 3.55 to 3.75 uA |
| clamp IBa (OTA output at its rail) | 7.96 uA static, 8.30 uA after 290 us | 7.04 to 8.50 uA |
| proportional gain, K per unit of relative amplitude | 0.31 | 0.28 to 0.51 |
| crossover at code 16 | 61 kHz, f0/6.5 | f0/7.3 to f0/4.1 |
| phase margin at codes 16 and 31 | 65 and 59 degrees | 42 degrees or more |
| supply current, ota5t | 18.4 uA | 18.4 uA |
| supply current, rect with 5 uA taps | 8.2 uA | 8.2 uA |

At range 4 the preset is 0.218 uA and the clamp 1.09 uA, an eighth of the range-1 values within 3 %.

## Envelope simulation

`doc/amplitude_loop.py` integrates the envelope, d ln A / dt = pi f0 (K - 1) with a 0.08-cycle response delay of the two all-pass sections, against the loop as the block benches measure it: the detector and input filter, the OTA's gm and tail, Rz, Cint and the vc node capacitance, the steering curve (fitted to the bench's IBa against vc - vs at range 1 and range 4) and the OTA's output rails. K = 2 Ra / (Ra + 2 Ra') with Ra' = 9 kOhm x (5 uA / IBa)^0.7 at typical. The corner factor on Ra'/Ra (1.047 slow, 0.980 fast, 0.843 cold) comes from the gm of hv devices at 6 uA and the rppd sheet resistance at each corner, and it is an estimate, not a figure of the inverter. The amplitude starts at 0.3 of its final value. The THD from the ripple of K is taken from the ripple of vdet at f0 and 4 f0 that rect_transfer prints, through the loop's filters, and a linear model of the core that converts a K ripple into harmonics (0.41 % THD per 1 % of K ripple at either frequency).

| corner | code | K at preset | overshoot | settling to 5 % | THD from the ripple of K |
|---|---|---|---|---|---|
| typ | 1 | 0.99 | 51.5 % | 12 cycles | 0.58 % |
| typ | 16 | 0.69 | 0.0 % | 19 cycles | 0.16 % |
| typ | 31 | 0.69 | 0.0 % | 34 cycles | 0.10 % |
| slow | 1 | 0.99 | 46.9 % | 14 cycles | 0.54 % |
| slow | 16 | 0.66 | 1.9 % | 26 cycles | 0.13 % |
| slow | 31 | 0.66 | 0.0 % | 36 cycles | 0.07 % |
| fast | 1 | 0.95 | 54.3 % | 15 cycles | 0.59 % |
| fast | 16 | 0.71 | 0.0 % | 14 cycles | 0.20 % |
| fast | 31 | 0.71 | 0.0 % | 27 cycles | 0.12 % |
| cold | 1 | 1.03 | 46.1 % | 6 cycles | 0.91 % |
| cold | 16 | 0.76 | 0.0 % | 24 cycles | 0.24 % |
| cold | 31 | 0.76 | 0.0 % | 38 cycles | 0.14 % |

The project's inverter bench (inv_gain.sp, K at 400 kHz against IBa at range 1) was run at the four corners, and the script repeats codes 16 and 31 with that K in place of the model. The inverter reaches K = 1 at 2.3 uA (typ), 2.4 uA (slow), 2.25 uA (fast) and 1.9 uA (cold), and K at the preset is 0.87 to 0.96.

| corner | K at preset | overshoot, code 16 / 31 | settling, code 16 / 31 |
|---|---|---|---|
| typ | 0.90 | 0.0 / 0.0 % | 6 / 13 cycles |
| slow | 0.87 | 0.0 / 0.0 % | 15 / 25 cycles |
| fast | 0.93 | 0.0 / 0.0 % | 3 / 3 cycles |
| cold | 0.96 | 1.8 / 7.9 % | 1 / 4 cycles |

The result depends on Ra'/Ra. At the typical bench figures a factor of 0.8 or 0.9 leaves both codes without overshoot, 1.1 gives 8.9 % (code 16) and 5.2 % (code 31), and 1.2 gives 27 % and 25 % with settling in 52 and 74 cycles.

## Block benches

rect_transfer drives both inputs from cascoded PMOS and NMOS mirror outputs (quadrature sines at 400 kHz), and irect from a cascoded NMOS sink. The error is the detector current against the mean of |i1| + |i2| measured at the pins. At 2.5 and 1.25 uA with irect held at 0.5 uA the loop bias is too large for the signal, and those cases show the rectifier's curvature. With irect scaled as the range does, the error stays near 2 %.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| vdet mean at 5 uA (V) | 0.643 | 0.716 | 0.574 | 0.700 |
| ripple peak to peak at 5 uA (%) | 11.4 | 10.2 | 13.0 | 10.2 |
| ripple at 4 f0 / at f0, 5 uA (%) | 4.15 / 1.53 | 3.52 / 1.54 | 4.92 / 1.51 | 3.57 / 1.50 |
| error at 5 uA (%) | 1.55 | 1.52 | 1.61 | 1.35 |
| error at 2.5 uA, irect 0.5 uA (%) | 5.23 | 5.23 | 5.30 | 4.69 |
| error at 1.25 uA, irect 0.5 uA (%) | 18.6 | 18.6 | 18.9 | 17.2 |
| error at 2.5 uA, irect 0.25 uA (%) | 1.84 | 1.80 | 1.93 | 1.61 |
| error at 1.25 uA, irect 0.125 uA (%) | 2.09 | 2.02 | 2.24 | 1.84 |
| supply at 5 uA (uA) | 8.22 | 8.24 | 8.21 | 8.18 |

The f0 ripple includes the bench taps' own offset of about 48 nA. With ideal, offset-free sine sources the f0 ripple at typical is 1.1 %.

ota5t_loop sweeps vdet around vref with en high (gain, offset, the steering curve and the clamp), measures the transconductance into Rz with an ac run at the balance point, and runs two transients from the enable edge: vdet at vref with a step of 1 % of vref at 40 us, and vdet held at zero until the integrator reaches the clamp.

| figure | typ | slow | fast | cold |
|---|---|---|---|---|
| OTA gain | 255 | 266 | 238 | 266 |
| OTA offset (mV) | -0.18 | -0.20 | -0.18 | -0.17 |
| gm (uS) | 0.381 | 0.337 | 0.421 | 0.414 |
| IBa with en low (uA) | under 1e-5 | under 1e-5 | under 1e-5 | under 1e-5 |
| IBa 20 us after enable, vdet at vref (uA) | 1.77 | 1.74 | 1.79 | 1.75 |
| IBa 5 us after a 1 % step of vdet (uA) | -0.037 | -0.031 | -0.044 | -0.043 |
| IBa ramp after the step (uA/us) | -0.00114 | -0.00080 | -0.00159 | -0.00112 |
| IBa 2 us after enable, vdet at zero (uA) | 3.65 | 3.55 | 3.75 | 3.75 |
| clamp IBa, static / transient (uA) | 7.96 / 8.30 | 7.04 / 7.75 | 8.42 / 8.50 | 8.30 / 8.33 |
| preset and clamp at range 4 (uA) | 0.218, 1.09 | 0.213, 1.07 | 0.224, 1.12 | 0.216, 1.08 |
| supply (uA) | 18.4 | 18.4 | 18.4 | 18.4 |

Both benches were also run once at ff, 3.0 V, 85 C, at ss with bcs passives and at ff with wcs passives, by a copy of the run script with those corners. The rectifier error stayed between 1.5 and 1.7 %, and the preset between 1.75 and 1.78 uA. The clamp fell to 6.45 uA static (7.33 uA transient) at ff, 3.0 V, 85 C, because the OTA output reaches its rail at vs - 0.38 V there.

## Whole oscillator

The project's osc bench was run at typical, codes 16 and 31, through a copy that also saves vdet, vc and vs. It was run before the rect's NMOS bias sinks were widened, which moved the rect figures by under 0.02 %, and with the core cells as they stood at that time.

| figure | code 16 | code 31 |
|---|---|---|
| frequency (kHz) | 386.8 | 571.9 |
| amplitude of Io1 (uA) | 19.07 | 19.10 |
| settling (cycles) | 24.4 | 35.8 |
| overshoot as the bench reports it (%) | 918 | 933 |
| THD of Io1 (%) | 1.83 | 1.95 |
| vc - vs at equilibrium (mV) | -34 | -62 |

The settling agrees with the envelope simulation (19 and 34 cycles at typical). The overshoot figure does not come from the amplitude loop. In the first two cycles after enable the outputs swing to 150 to 190 uA and vdet reaches 2.4 V. The excursion starts within the first cycle, while vc is still at vs, so IBa is at its preset and K is below one. The loop then pulls the amplitude down to 12 uA (code 16) and brings it up to its final value from below without any overshoot of its own. The large excursion is the enable transient of the core and bias. The equilibrium IBa is near 2.1 uA (code 16), in line with the inverter bench and well below the 4.3 uA of the plant model, so the preset sits below the K = 1 point in the real core as well. At code 16 the harmonics of Io1 are 0.98 % (second) and 1.53 % (third). The ripple of vc - vs (1.9 mV at f0, 2.2 mV at 4 f0) and the steering slope of about 12.5 uA/V give a K ripple near 0.4 % at each frequency with the plant model's dK/dln(IBa), so the amplitude loop accounts for about 0.2 to 0.3 % of the THD. That share is an estimate and was not separated by a run.

## Design failures

### A preset at K = 1.1 cannot be absorbed by proportional gain

The first envelope searches kept the preset near the K = 1.1 value (5.2 uA) and looked for a proportional gain that stops the growth. With the corner spread of K at that preset (1.04 to 1.15 from the device estimates), no combination of gain, zero and ripple poles stayed under 20 % overshoot over the corners and codes 16 and 31, the best reaching 55 %. A proportional gain near 1, which the spread needs, puts the crossover near f0/2, where the ripple filters and the envelope delay leave no phase margin and the ripple of K exceeds 0.5 %. The preset now sits at a fifth of the steered full scale, below the K = 1 point at every corner, and the proportional term supplies the start-up K instead.

### A limit cycle passed as settled

One envelope search reported 0 to 11 % overshoot for designs whose linear phase margin at code 31 and the cold corner was near zero. The amplitude was in a limit cycle of plus or minus 3 %, inside the 5 % settling band. The search now rejects designs under 40 degrees of margin and prints the wander of the last 20 cycles.

### Envelope step longer than the filter poles at code 1

At code 1 the envelope script used a fixed number of steps per cycle, which made the step longer than the 0.3 us filter time constants, and the explicit integration rang at code 1. The step is now set from the shortest time constant.

### Steering clamp set by the OTA's output rail

With 50 kOhm of degeneration and 8 uA of tail, ota5t_loop showed the clamp at 4.9 uA, where vc reached the OTA's lower rail before the steering pair was fully switched. That clamp gives K of about 1.05 at the slow estimate, too little margin to start. The degeneration was halved against the tail current (25 kOhm at 8 uA, now 50 kOhm at 4 uA with a 1:2 copy), which puts the clamp near 8 uA at typical.

### Equal steering widths moved the preset at range 4

With unequal tails and equal widths, the preset fraction held at range 1 but moved toward one half at range 4, where the devices' own 1/gm outweighs the degeneration. The envelope gave K = 1.17 at the preset for code 1. The widths now follow the tail ratio, so the devices run at equal density and the preset is the tail ratio at every range.

### Ripple filter at the OTA output loaded the integrator node

A second ripple pole was first placed at the OTA output as R3 and C3 to vs. The ac run of ota5t_loop showed a pole near 60 kHz instead of the intended 0.2 us, because C3 appears directly at vc through R3 at the crossover frequency and adds to Rz's load. The second pole now sits ahead of the OTA input (Rf, Cf), and the vc pole is Rz against its own body capacitance (0.14 pF at each end).

### Lag of the mirrored half put an f0 ripple on vdet

With 96 um2 mirror devices for the negative halves, rect_transfer with ideal, offset-free sources showed 4.2 % of f0 ripple on vdet, as large as the 4 f0 ripple. The DC transfer was symmetric within 0.4 %, so the cause was the mirror's lag against the direct positive half, and a cascode on the mirror output did not change it. An f0 ripple on K comes out as second harmonic (0.42 % per 1 % of K ripple). The mirror devices are now 24 um2, which gives 1.1 % with the same sources.

### Bias sink at the edge of saturation

At ss, 3.0 V, -20 C the PMOS diodes of the input loops sit 1.3 V below vy (their wells are at vdd), which leaves the NMOS bias sinks 0.19 V of drain voltage. The sinks were widened from 2 to 8 um at 8 um length to lower their saturation voltage.

### Range 3 squegged

In the signoff run the cycle amplitude of Io1 at code 4 (range 3, typical) swung between about 2 and 31 uA and never settled. Each attempt below was one osc run per code at typical unless a corner is named.

1. Rz of 1, 2, 4 and 8 units in ranges 1 to 4: code 4 settled at 18.3 uA and code 8 held, but code 1 stopped oscillating cleanly. The vc pole, Rz against its own body capacitance, grows as the square of Rz, which is the likely cause at range 4; it was not separated by a run.
2. The OTA's tail grown per range (1, 1.5, 2.5 and 3.5 units), to keep the loop gain as vref halves per range: code 4 came out at 2.1 uA with 18.5 % THD, not settled after 172 cycles. More gm raises the integral term with the proportional one, and the loop needs damping, not gain.
3. Rz of 1, 2, 4 and 4 units: code 4 at 18.3 uA (settled in 39 cycles) and code 8 in 12 cycles, but code 1 at 88.5 kHz with 6.7 uA and 28 % THD.

Rz is now one unit in ranges 1 and 4, two in range 2 and four in range 3, by shorting rppd segments with NMOS switches. At typical code 1 is unchanged (52.3 kHz, 14.5 uA), code 4 gives 18.3 uA and code 16 is unchanged; code 4 also gives 18.4 uA at the fast corner. At the cold corner code 4 still squegs (2.0 uA, 43 % THD), and at typical code 3 (range 4, 109 kHz) gives 12.3 uA without settling in 119 cycles; both stay open in signoff/pending. The segments' body capacitance at cz lifts the preset at range 1 from 1.77 to 1.91 uA and IBa 2 us after enable from 3.65 to 3.98 uA (ota5t_loop at typical; the other corners of the table above are from the netlist before the segments).

### Start-up pulses counted as overshoot

On the extracted core the code-31 overshoot row was missed by pulses at the pins during the start-up of the bias, vy and the loops, not by the amplitude loop. A preset near K = 1 in range 1 left it unchanged. The fix is to keep the output buffers off until the holds release (section on the extracted core below).

### Testbench sources

The 10 MOhm source resistance was first placed at the pins. At the 0.5 uA irect pin (near vdd - 0.9 V) it added 48 % to the bias, and at the scaled values it dominated. Each bias now reaches its pin through a cascoded mirror at a tenth of a reference that is fed through 10 MOhm, and the received current is printed. The first cascode bias of those mirrors starved the iset copy, so vref came out at 0.35 V instead of 0.63 V, and the cascode gates are now set by stacked diodes. Case labels such as 2p5ua were read by ngspice as numbers, and the labels now begin with a letter.

## Open items

- Code 1 overshoots by 46 to 54 % in the envelope simulation. With Rp falling as IBa^0.7, halving IBa per range while doubling Ra raises Ra/Ra' by 1.23 per range, so K at the clamp is 1.5 at range 4, and the integrator, whose time constants are fixed in seconds, moves much further per cycle at 45 kHz. No binding row covers code 1. Scaling Ra by 1.62 per range, or the IBa full scale by 0.37 per range, would hold K at the preset and clamp constant across ranges.
- The osc bench's overshoot row (code 31) fails at 933 % because of the enable transient of the core and bias, not the amplitude loop. It is listed for the core.
- The THD estimated from the ripple of K is 0.13 to 0.24 % at code 16, above the 0.1 % line of the THD budget. The f0 part, set by the rectifier's lag and the taps' offset, is the larger share.
- The combined supply of rect and ota5t is 26.6 uA against the 25 uA allocation, because imax alone brings 12 uA through the OTA's diode.
- The corner factors on Ra'/Ra are estimates from device gm and rppd. Above 1.1 the overshoot with the model grows (27 % at 1.2). With the transistor inverter's K the worst case is 7.9 % (cold, code 31), but that K is small-signal at 400 kHz and range 1 only.
- No mismatch run was made. The matching of iba1 and iba2 rests on 64 um2 devices, and the OTA offset on 20 um2 input devices.

## Start from the disabled operating point

With every parked node defined, the osc run starts from the operating point with en low instead of a power-up ramp, and the enable edge releases the core from that state. At typical, code 16 the overshoot after enable fell from 87 % to 0.0 %, and at slow, code 31 from 119 % to 0.1 % (osc by hand on this tree, before the signoff run). The kick of the core and bias transient that the first build saw is gone, and the preset sits near K = 1 in each range because Ra is set for it (28, 56 and 112 kOhm in ranges 1 to 3 and 320 kOhm in range 4, see the core notes).

## Restart on a range change

A range change mutes the outputs and repeats the enable preset, through the bias cell's internal enable. enable_logic holds it low for 2.2 to 5.8 us after a range line changes, over the four signoff corners and the crossings, and a code leaving 0 restarts the core within 5 ns. `make code-step` runs the oscillator at typical with the code stepped while running; the figures are counted from the step, as the osc bench counts them from the enable edge.

| step | frequency after (kHz) | amplitude after (uA) | THD after (%) | settling after the step (cycles) | overshoot after the step (%) |
|---|---|---|---|---|---|
| 16 to 15 (range 1 to 2) | 361.2 | 18.99 | 1.76 | 35.8 | 50.4 |
| 15 to 16 (range 2 to 1) | 384.2 | 19.05 | 0.82 | 21.7 | 0.0 |
| 31 to 1 (range 1 to 4) | 54.2 | 14.11 | 29.7 | 55.6 | 81.1 |

The 31 to 1 step was run on the tree of the code-1 step change (`signoff sim benches/blocks/blocks.toml osc_step --corner typ --at codea=31 --at codeb=1`, one core, 33 minutes), after the other two. After the step the oscillator reaches the state that code 1 reaches from enable (54.2 kHz and 14.11 uA in the osc run at code 1), so the mute and preset on a range change work, and the step carries the misses of range 4 (amplitude_code1 and overshoot_code1_4_8 in signoff/pending).

## Range-1 preset and output enable on the extracted core

With the core extracted, the overshoot at code 31 rose to 22.7 (typ), 35.3 (cold) and 37.1 % (fast). Two changes were tried, each over the osc run at codes 31 and 16 at the four corners (`signoff sim signoff/meaphase.toml osc --at code=31,16`, by hand on this tree), and both were kept.

A unit steering source (xmx, 0.8 uA in range 1, switched by r16) now feeds the iba diode beside the pair in range 1 only, which lifts the preset iba from a fifth of the steered full scale to about 3.2 uA, near K = 1 at typical. The kick of the hold release then no longer decays to 1.6 uA before the integrator winds up, and settling at code 16 fell from 20.7 to 9.6 cycles at typical. The code-31 overshoot stayed at 24.5 (typ), 8.0 (slow), 35.0 (fast) and 36.1 % (cold), because it was never the loop's. The largest cycle amplitudes came from the first 8 cycles after enable, where pulses of up to 40 uA reach the pins at 1.4, 3.4 and 5.6 us, while vy sags by 0.25 V as the loops start and well before the holds release.

The two output buffers are therefore enabled by the bias cell's outen, the hold release through two inverters, instead of ena. The outputs stay off until the holds release, 6.7 us after en at typical, and the code-31 overshoot fell to 0.02 (typ), 0.08 (slow), 0.0003 (fast) and 2.5 % (cold). At code 16 the frequency, THD and phase error are unchanged, the amplitude is 19.02 to 19.12 uA and settling takes 9.2 to 21.0 cycles. At code 8 the overshoot is under 0.03 % at every corner (up to 19.7 % before), and at code 4 it is 15.7 (fast), 16.4 (typ), 40.1 (slow) and 82.1 % (cold), which the loop itself makes in range 3 (open items). A pulse of up to 25 uA still reaches io2p for about 0.5 us when the buffers start, seen in a 20 us run at typical, code 31, with the buffers switched by the hold line directly. The chain benches keep the buffers on ena, so their operating points and the nodesets did not move, and `make nodesets` was run again for the two new nets.

## A lower set point for distortion

The set point iset is 5 uA in range 1 (6.25 uA before), so the loop holds the core at 0.8 of its former amplitude, 4 uA peak at a tap in range 1, and the output buffers' gain is 2.5, 5, 10 and 20 in ranges 1 to 4, which keeps the pins at 20 uA. The third harmonic of the class-AB loops falls with the square of the swing and the second with the swing. On the schematic at typ, code 16 (osc by hand) THD of Io1 went from 1.41 to 1.05 % with the shorter buffer legs of that trial, and to 0.95 % with the buffer as built. Settling fell from 14 to 8 cycles and the overshoot from 6.5 to 3.4 % in the same runs. Every offset of a tap now reaches its pin 1.25 times larger, which the DC servo is to take out.

## The disabled operating point by Newton

On the extracted core at cold, Newton did not converge at the operating point with en low, and ngspice fell back to its transient operating point, whose 20 us at 10 ns steps left vy at 0.80 V instead of 1.36 V. The enable edge then also released vy, and at code 31 the start kicked the oscillation to 122 % of its final amplitude: the 22.4 % overshoot of the signoff run of commit fd9954f. The osc bench now sets ngspice's rshunt to 1 TOhm from every node to ground, which lets Newton converge at the disabled point at all four corners at codes 1 and 31 on the redrawn extracted core (the bench's operating point alone, by hand, 18 to 25 s each). A 1 TOhm shunt draws 1.6 pA at a pin at 1.6 V, against the 10 nA of disabled_current. The optran line keeps Newton, gmin and source stepping, and osc_post fails a run whose log shows that ngspice started its transient operating point, since that is not a DC point. With the crossed taps' finger match (core notes) and this start, osc by hand on the extracted core gave an overshoot after enable of 0.011 % at cold, code 31 (22.4 % before) and 0.02 % at typ, code 16.

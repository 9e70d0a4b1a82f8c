# Behavioural model

model/meaphase.va describes meaphase by its equations, with the same ports as the top cell (vdd, vss, iref, en, code4 to code0, io1p, io1n, io2p, io2n). OpenVAF compiles it (`make osdi`) into build/model/meaphase.osdi, which the signoff configuration loads into every ngspice run. Inside the model, signal currents are carried as voltages on internal nodes, 1 V for 1 uA. en and the code pins are read as smooth levels at vdd/2, because OpenVAF gives wrong results for cross, timer, transition, idtmod and absdelay.

## Equations

The DAC sets the all-pass bias IB = code x Iref/32, with Iref the current into the iref pin (an input resistance of 10 kOhm). The three top bits select the range, which scales the level biases and the amplitude set point by s = 1, 1/2, 1/4 and 1/8, sets Ra to 1, 2, 4 and 11.43 times its range-1 value and the iout gain r to 2/s.

Each all-pass section has one state q, the linear part of its p-loop current, and

| quantity | equation |
|---|---|
| p-terminal resistance | ln Rp = a0 + a1 x + a2 x^2, x = ln(IB/1 uA) |
| p-loop current, large signal | ip = q (1 + alpha (q/IB)^2) |
| p node | C Rp dq/dt = 2 Iin - ip |
| output before the taps | gp ip - gn Iin |
| taps | three equal poles, tau_t = tau_t16 (IB/5 uA)^-m |

APF1 takes the inverter's output and APF2 takes APF1's. The inverter's output is -K(IBa) times APF2's, through one pole that gives its lag at 400 kHz, with K = Kmax/(1 + (Ki/IBa)^m) in range 1 and Ki scaled by Ra^(-1/m) in the other ranges. Io1 is 2 r times APF1's output, and Io2 is r times APF2's output less the inverter's.

The amplitude loop takes the full-wave rectified sum of APF1's and APF2's outputs through the detector's two poles (0.25 and 0.16 us), compares it with Iset s, and drives Cint (24.6 pF) and Rz (1.2 MOhm, two units in range 2, four in range 3) with a five-transistor OTA of 0.38 uS and a 0.125 uA tail. The steering pair sets IBa = 2 (0.8 uA s - Vc/(Rdeg + Rgm/s)), held between 0 and 8 uA s, with Rdeg = 50 kOhm and Rgm = 56 kOhm the steering sources' 1/gm at range 1, and a 0.3 us pole at Vc. These values are the netlists' own and are not fitted. While en is low, or the code is 0, Cint is preset, APF1's state is held at 1.5 s uA (the kick of the hold release) and every other state and output at 0.

## Fit

The model bench (benches/model.py, a command bench of signoff/meaphase.toml) runs three CCDU block benches at the corner being judged, through the corner's header and netlist, and fits them with meaphase/fit.py.

| bench | runs | fits |
|---|---|---|
| benches/model/ccdu_rp.sp | Rp at 1 kHz at the DAC current of codes 1, 2, 4, 8, 16 and 31, and the swing of a 100 kHz sine at the running p-terminal peak at codes 1, 16 and 31 | a0, a1, a2 (every point within 5 %), alpha |
| benches/model/section.sp | the section with the core's eight capacitor units, tap response from 20 kHz to 5 MHz at the codes 4, 16 and 31 bias | C (from the code-16 tau over Rp), gp, gn and tau_t at each bias, within 8 % of the gain at every frequency, then as powers of IB |
| benches/model/inverter.sp | K and lag at 400 kHz with range 1's Ra, IBa from 0.5 to 8 uA in steps of the square root of 2 | Kmax, Ki, m over K of 0.5 to 1.5 (within 5 %), the lag pole at K near 1 |

A single tap pole left the section's response 20 to 30 % off above f0, since the tap chain of mirrors lags like a delay, about 50 ns at code 16. Three equal poles fit every point within 4 % at typical. A fit that misses its bound, a response whose sign is swapped, a missing or garbled bench line, or a failed ngspice run stops the bench with a non-zero exit.

The bench then runs the fitted model and the transistors (the extracted core and the other blocks as schematics) from the same enable edge in the osc deck, for 40 cycles of the expected tuning law at 50 steps a cycle, and measures both over their last 20 whole cycles. It prints model.freq_error_pct, the model's frequency against the transistors' at code 16.

## Results

From the signoff run of commit 4489e9c that `.ci/run` made on a clean clone (spec/model):

| corner | model (kHz) | transistors (kHz) | error (%) |
|---|---|---|---|
| typ | 377.77 | 373.61 | 1.112 |
| slow | 304.13 | 300.66 | 1.153 |
| fast | 459.83 | 458.96 | 0.190 |
| cold | 366.93 | 363.08 | 1.062 |

The same run's faults check ran the model bench with the planted fault below, which put the model 21.9 to 22.7 % from the transistors at the four corners.

Over cycles 20 to 40 at 50 steps a cycle, the transistors' frequency lay 0.27 % below the osc run's last 20 of 150 cycles at 100 steps a cycle at typical (378.79 against 379.82 kHz, by hand before the output enable was changed). The model and the transistors are measured the same way, so the comparison is like for like. Each model bench run takes about 80 s, almost all of it the transistors.

The model's amplitude at code 16 is 20.1 to 20.2 uA after 150 cycles, against 19.0 to 19.1 uA on the transistors, because the model's rectifier and detector are ideal. The amplitude and THD of the sweep are the model's and say nothing about the transistors' distortion, which comes mainly from the translinear loops.

## Sweep

`make model` runs the model bench at the four corners into build/model/fit, then scripts/model_sweep.py runs the fitted model from the enable edge for 150 cycles at every code from 0 to 31 and every corner. It writes build/model/sweep.md (table, with the transistor points of the last signoff run's osc runs), sweep.csv and sweep.png. Code 0 holds the model stopped. The sweep fails when any run fails, a code from 1 to 31 does not oscillate, or code 0 does.

Against the osc runs of the signoff run of commit 4489e9c (build/model/sweep.md of the CI clone after `make model`), the model lies 0.6 to 1.5 % above the transistors' frequency at code 16, 3.3 to 5.0 % above at codes 4 and 8, 0.9 to 2.3 % below at code 31, and 17 % above at cold and 270 to 420 % above at the other corners at code 1, where range 4 does not hold its oscillation and the transistors' figure is that of bursts (signoff/pending, amplitude_code1).

## Planted fault

tests/faults/ccdu_loop_diode.patch types the NMOS diode xmn1 of the CCDU's p-terminal loop at half its width in the schematic. The drawn core is not redrawn, so the whole circuit keeps its CCDUs, while the model's block benches see the slip. Rp at code 16 falls from 10.73 to 8.63 kOhm, and in the signoff run of commit 4489e9c the model ran 21.9 to 22.7 % fast against the transistors at the four corners, which fails model_frequency.

## Design failures

### One tap pole

A section with one tap pole missed the section bench's response by 20 to 30 % above f0, because the taps' mirror chain lags like a delay. Three equal poles fit within 4 %.

### Time constants inside ddt

With each state written as tau ddt(x) and tau a function of the bias, OpenVAF made implicit equations, and the first sweep stopped on timestep failures at cold code 5 and slow code 0 and hung at fast code 10. Each state is now ddt(x) = rate, with the rate divided by its time constant, and code 0 holds the states at rest with half an LSB of bias.

### Fixed steering resistance

The steering pair's resistance was first taken as one value, that of range 1. In range 2 the proportional gain then came out too high, and the model squegged at cold code 7. The 1/gm part now scales with the range's currents.

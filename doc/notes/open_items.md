# Failures not yet mended

These failures were seen in the signoff run of the whole circuit and are listed in signoff/pending with their figures. Each note gives what is known of the cause.

## Amplitude loop off range 1

At code 31 the first cycles after enable reach 1.7 to 3 times the final amplitude (73 to 202 % over the corners), and at codes 1, 4 and 8 at typical 2.4 to 3.2 times. The envelope model of the loop gave no overshoot at code 31, but it starts from 30 % of the final amplitude, while on the transistors the oscillation grows from the small unbalance of the turn-on, so the envelope spends many more cycles at the proportional kick's K, and the detector's lag lets it pass the set point. Range 3 squegged until Rz was made four units there (three attempts, in the amplitude-loop notes); at the cold corner code 4 still squegs (2.0 uA). Range 4 settles low at typical (14.5 uA at code 1, 12.3 uA at code 3, the rectifier and iout running near 0.16 uA of loop bias), and at slow and cold code 1 does not settle (1.3 uA with 65 % THD at slow). The plant's gain changes with the range through Ra/Ra', as the amplitude-loop notes describe, and a loop whose gain and zero follow the range is the fix left to try.

## THD of Io1 of 1.8 to 2.8 %

The open chain driven at the oscillator's amplitude showed about 1.5 % THD at APF1's output and 0.45 % at the inverter's output, mostly second harmonic. Balancing the NMOS and PMOS loop devices (55/2 against 20/2) halved it from the first cut. The translinear loops work in weak inversion, which the loop stack's headroom at ss and -20 C asked for, and there the terminal resistance falls with the signal. A stronger inversion with a lower-voltage bias of the loop, or a smaller p-terminal swing, is the way left to try.

## DC and amplitude matching

Under 30 mismatch seeds at code 16 the pin DC is 2.1 to 2.7 uA at mean plus three sigma and the amplitude mismatch 10.8 %. The tap mirrors (36 and 24 um2) and the n-path crossing mirrors (27 and 18 um2) were sized for their poles, and the iout banks run near 0.3 uA a unit. The inverter's loop offset drives Ra with a sigma near 95 nA.

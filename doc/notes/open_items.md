# Failures not yet mended

These failures were seen in the signoff run of the whole circuit and are listed in signoff/pending with their figures. Each note gives what is known of the cause.

## Amplitude loop at codes 4 and 31

At code 4 (typical) the cycle amplitude of Io1 swings between 2 and 31 uA without settling, and at code 31 the first cycles reach 1.5 to 2.5 times the final amplitude. The envelope model of the loop gave no overshoot at code 31, but it starts from 30 % of the final amplitude, while on the transistors the oscillation grows from the small unbalance of the turn-on. The envelope therefore spends many more cycles at the proportional kick's K, near 1.25, and the detector's lag lets it pass the set point. The loop was tuned for range 1, and the plant's gain changes with the range through Ra/Ra' as the amplitude-loop notes describe.

## THD of Io1 near 1.8 %

The open chain driven at the oscillator's amplitude showed about 1.5 % THD at APF1's output and 0.45 % at the inverter's output, mostly second harmonic. Balancing the NMOS and PMOS loop devices (55/2 against 20/2) halved it from the first cut. The translinear loops work in weak inversion, which the loop stack's headroom at ss and -20 C asked for, and there the terminal resistance falls with the signal. A stronger inversion with a lower-voltage bias of the loop, or a smaller p-terminal swing, is the way left to try.

## DC and amplitude matching

Under 30 mismatch seeds at code 16 the pin DC is 2.1 to 2.7 uA at mean plus three sigma and the amplitude mismatch 10.8 %. The tap mirrors (36 and 24 um2) and the n-path crossing mirrors (27 and 18 um2) were sized for their poles, and the iout banks run near 0.3 uA a unit. The inverter's loop offset drives Ra with a sigma near 95 nA.

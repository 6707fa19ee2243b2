# AGC loop on long runs

## What failed
The loops bench lights the channel with eight '1's and eight '0's at 80 Mbit/s from the dark operating point, where the gate rests at maximum gain, with the zero-trim codes held. Its post (taurx/loops.py) counts the bits of out from 1 us after the first light to the end of the record, the +-20% amplitude steps included. At 100 uA (signoff sim of the loops bench on the commit that adds the row runs_of_eight_function, schematic with the limiter, trim DAC and StrongARM extracted):

| corner | errors | tia_overshoot_pct | agc_overshoot_pct |
|---|---|---|---|
| tt | 16 | 77.2 | 3.3 |
| ss_cold | 0 | 38.1 | 20.6 |
| ss_hot | 0 | 4.2 | 7.1 |
| ff_cold | 2 | 93.9 | 219.5 |

PRBS-7, whose longest run is seven bits, gives 0 errors at the same corners from the same start. With the dummy photodiode at its four units (the tree kept), the loops bench of the clean-clone CI run of d992e60 gives 16 errors at tt and 0 at the other three corners, and tia_overshoot_pct 77.6% at tt, 31.4% at ss_cold and 97.7% at ff_cold at 100 uA.

## Cause
A copy of the tt run with the loop's nets saved (not committed) shows:
- The first run takes the gate from its dark rest at 0.60 V to 1.00 V and the second to 1.24 V, past its point near 1.16 V. The swing then stands at 34 mV, under the decision level, so no window opens and the loop waits for its timer; the runs in that time are lost. After the timer the gain rises, and the next run carries the gate to 1.23 V again.
- Once decisions come back, the gate swings inside every run by about 80 mV (1.11 to 1.19 V) on a cycle of about 95 ns, and the depth of tia_out - dum_out between 51 and 104 mV. This is what the loops bench reads as TIA overshoot.
- Inside a run the loop is continuous: the integrator runs for as long as the window is open. Its path lags by about 25 ns: about 3 ns from the depth to the sample, about 9 ns from the sample to the preamp output, and about 12 ns from the preamp output to the integrator's output current (pa_p - pa_n crosses zero 12.5 ns before the gate turns), the pole of the PMOS output mirror (xiu1 and xio1, about 2.2 pF of gate at 10 uA). With about 1.2e8 /s per volt of swing error on the gate and a slope of about 0.75 mV of swing per mV of gate at 100 uA (tt, from the loops bench's gate step of 22.4 mV for the 20% step: 75 mV x ln 1.25 / 22.4 mV), the loop's gain at the 95 ns cycle is above one.
- PRBS-7 runs are mostly short, so the integrator stops before the cycle builds up.

## Attempts
Each was run as `signoff sim signoff/taurx.toml loops` (schematic, drawn core extracted), first at tt and ff_cold at 100 uA, on a copy of the tree with the dummy photodiode at 2 pF (an attempt of the note "Dummy photodiode capacitance" that was later left out):

| attempt | change | tt 100 uA: errors, tia %, agc % | ff_cold 100 uA: errors, tia %, agc % |
|---|---|---|---|
| as built | integrator on 3.3 pF (3 pF of MIM) | 16, 77.2, 3.3 | 2, 93.9, 219.5 |
| 1 | the integrator's PMOS output mirror at L 1 and half the width (same overdrive, a quarter of the gate), so its pole moves from about 12 to about 3 ns | 0, 10.3, 9.8 | 0, 5.0, 32.8 |
| 2 | 4.5 pF of MIM on the gate: rate and slew times 0.73 | 0, 9.1, 2.8 | 0, 9.5, 12.4 |
| 3 | 6 pF of MIM on the gate: rate and slew times 0.55 | 0, 9.2, 1.9 | 0, 10.3, 1.1 |

Attempt 1 cuts the lag itself, but a quarter of the gate area doubles the mirror's mismatch, and that current error reaches the swing outside the AGC search (note "AGC loop residual after the search"); it also still cycles at ff_cold. Attempts 2 and 3 lower the loop's rate and keep the integrator's offset and mismatch as they were. At all twelve points of the loops bench, attempt 2 missed tia_stability at ss_cold and 100 uA (16.8%), and attempt 3 held every point: tia_overshoot_pct 1.2 to 13.6%, agc_overshoot_pct 0.002 to 1.9% and 0 errors at 10, 100 and 500 uA at the four corners.

## Attempt 3 in CI, left out
The clean-clone CI of 043daf5 (`.ci/run`, the integrator on 6 pF, the dummy photodiode at its four units; exit 2 after 3820 s) met tia_stability, agc_stability, runs_of_eight_function and tia_stability_100u_typical at every point, but failed two rows that held on the 3 pF loop:
- ripple: 1.028 ns at ss_hot and 10 uA against 1 ns (0.34 to 1.03 ns over the corners; 0.31 to 0.88 ns on 3 pF);
- model_agreement: -0.557 ns at ss_cold against 0.4 ns.

The lower rate makes acquisition slower: with the dummy at 2 pF, at ss_cold and 10 uA the gate came within 20 mV of its end about 1.2 us after the first light (0.65 us at tt), and at 500 uA 0.48 to 1.20 us after it, against 0.32 to 0.76 us on 3 pF. The counted periods of the ripple and channel benches then start while the gain still moves, which the quiet period of the ripple bench and the model's settled TIA do not contain. On that copy the channel's PWD at 500 uA reached +1.35 ns at ss_hot against +0.60 ns. Attempt 3 is therefore left out and the integrator is back on 3 pF; the rows stay in signoff/pending.

## Still open
The loop needs a rate low enough for the 25 ns lag inside long runs and an acquisition from maximum gain as fast as the 3 pF loop's. Cutting the lag itself (attempt 1) costs the integrator's matching, which is outside the AGC search; a lower rate near the null with the present slew far from it, or an integrator inside the search, are the next things to try.

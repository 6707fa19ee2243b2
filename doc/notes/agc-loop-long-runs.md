# AGC loop on long runs

## What failed
The loops bench lights the channel with eight '1's and eight '0's at 80 Mbit/s from the dark operating point, where the gate rests at maximum gain, with the zero-trim codes held. Its post (taurx/loops.py) counts the bits of out from 1 us after the first light to the end of the record, the +-20% amplitude steps included. At 100 uA (signoff sim of the loops bench on the commit that adds the row runs_of_eight_function, schematic with the limiter, trim DAC and StrongARM extracted):

| corner | errors | tia_overshoot_pct | agc_overshoot_pct |
|---|---|---|---|
| tt | 16 | 77.2 | 3.3 |
| ss_cold | 0 | 38.1 | 20.6 |
| ss_hot | 0 | 4.2 | 7.1 |
| ff_cold | 2 | 93.9 | 219.5 |

PRBS-7, whose longest run is seven bits, gives 0 errors at the same corners from the same start.

## Cause
A copy of the tt run with the loop's nets saved (not committed) shows:
- The first run takes the gate from its dark rest at 0.60 V to 1.00 V and the second to 1.24 V, past its point near 1.16 V. The swing then stands at 34 mV, under the decision level, so no window opens and the loop waits for its timer; the runs in that time are lost. After the timer the gain rises, and the next run carries the gate to 1.23 V again.
- Once decisions come back, the gate swings inside every run by about 80 mV (1.11 to 1.19 V) on a cycle of about 95 ns, and the depth of tia_out - dum_out between 51 and 104 mV. This is what the loops bench reads as TIA overshoot.
- Inside a run the loop is continuous: the integrator runs for as long as the window is open. Its path lags by about 25 ns: about 3 ns from the depth to the sample, about 9 ns from the sample to the preamp output, and about 12 ns from the preamp output to the integrator's output current (pa_p - pa_n crosses zero 12.5 ns before the gate turns), the pole of the PMOS output mirror (xiu1 and xio1, about 2.2 pF of gate at 10 uA). With about 1.2e8 /s per volt of swing error on the gate and a slope of about 0.75 mV of swing per mV of gate at 100 uA (tt, from the loops bench's gate step of 22.4 mV for the 20% step: 75 mV x ln 1.25 / 22.4 mV), the loop's gain at the 95 ns cycle is above one.
- PRBS-7 runs are mostly short, so the integrator stops before the cycle builds up.

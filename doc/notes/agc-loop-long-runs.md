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
| 4 | rate schedule: half of each integrator output off the gate above the wide-device trip (below) | 0, 9.4, 1.0 | 0, 10.1, 0.7 |

Attempt 1 cuts the lag itself, but a quarter of the gate area doubles the mirror's mismatch, and that current error reaches the swing outside the AGC search (note "AGC loop residual after the search"); it also still cycles at ff_cold. Attempts 2 and 3 lower the loop's rate and keep the integrator's offset and mismatch as they were. At all twelve points of the loops bench, attempt 2 missed tia_stability at ss_cold and 100 uA (16.8%), and attempt 3 held every point: tia_overshoot_pct 1.2 to 13.6%, agc_overshoot_pct 0.002 to 1.9% and 0 errors at 10, 100 and 500 uA at the four corners.

## Attempt 3 in CI, left out
The clean-clone CI of 043daf5 (`.ci/run`, the integrator on 6 pF, the dummy photodiode at its four units; exit 2 after 3820 s) met tia_stability, agc_stability, runs_of_eight_function and tia_stability_100u_typical at every point, but failed two rows that held on the 3 pF loop:
- ripple: 1.028 ns at ss_hot and 10 uA against 1 ns (0.34 to 1.03 ns over the corners; 0.31 to 0.88 ns on 3 pF);
- model_agreement: -0.557 ns at ss_cold against 0.4 ns.

The lower rate makes acquisition slower: with the dummy at 2 pF, at ss_cold and 10 uA the gate came within 20 mV of its end about 1.2 us after the first light (0.65 us at tt), and at 500 uA 0.48 to 1.20 us after it, against 0.32 to 0.76 us on 3 pF. The counted periods of the ripple and channel benches then start while the gain still moves, which the quiet period of the ripple bench and the model's settled TIA do not contain. On that copy the channel's PWD at 500 uA reached +1.35 ns at ss_hot against +0.60 ns. Attempt 3 is therefore left out and the integrator is back on 3 pF; the rows stay in signoff/pending.

## Attempt 4: the rate scheduled on the gain law, kept
The slope of the swing on the gate is not one figure: the loops bench's gate steps for the 20% amplitude step give 0.1 to 0.4 mV of swing per mV of gate at 10 uA and 0.8 to 1.6 at 100 uA (clean-clone CI run of d992e60). 10 uA needs the 3 pF loop's rate to settle in time for the ripple and model benches, and 100 uA needs about half of it for the 25 ns lag. The slope steepens where the TIA's wide AGC device and its load shunt start, and the shunt's drive xq starts with them: in a scratch DC sweep of the gate on the dummy TIA with its bias block alone (the cells of e1c95e4, not committed), xq carries 0.003 to 1.4 uA at the 10 uA gate of each corner and 4.0 to 5.6 uA at the 100 uA gate.

So each integrator output is now two equal halves (spice/agc.spice, INTEGRATOR and RATE SCHEDULE). Half a reaches the gate while run is high, as the whole output did; half b only while the gate is below the wide-device range. A quarter copy of xq on four times its source resistor, referred to dum_out as xq is, trips a 0.5 uA pull-up at a gate of 1.06 V at tt, 1.18 V at ss_cold, 0.98 V at ss_hot and 1.11 V at ff_cold (a scratch DC sweep of the copy alone, not committed, its pull-up's gate from a PMOS diode at 20 uA and dum_out held at the dark level each corner's loops run gave), 45 mV or more above the 10 uA gate and 39 mV or more below the 100 uA gate. Below the trip the loop is the 3 pF loop; above it the rate and slew are halved, as the 6 pF attempt had them everywhere. The output devices keep their size and overdrive per unit of current, so the integrator's mismatch at 10 uA, inside the threshold's budget, is as before.

The loop model took the schedule first (Loop.wide_gate_v and wide_share, and exponential_law's knee_v and steep_slope_v, a gain law whose slope steepens above a knee). On a law of slope 0.19 below the knee and 0.94 above it, test_rate_schedule_calms_long_runs_and_keeps_the_low_level_settling shows the depth inside runs of eight at 100 uA as narrow as with a rate halved everywhere, and the gate at 10 uA over PRBS-7 settling as with the full rate, where the halved rate settles it more than 100 ns later.

`signoff sim signoff/taurx.toml loops` on the working tree that became 7e0106c (schematic, drawn core extracted, the dummy photodiode at 2 pF):

| corner | 100 uA: errors, tia %, agc % | 10 uA: errors, tia %, agc % | 500 uA: errors, tia %, agc % |
|---|---|---|---|
| tt | 0, 9.4, 1.0 | 0, 6.6, 0.4 | 0, 1.6, 1.1 |
| ss_cold | 0, 17.8, 1.0 | 0, 13.4, 0.9 | 0, 5.0, 1.7 |
| ss_hot | 0, 5.2, 1.4 | 0, 6.2, 3.0 | 0, 0.9, 0.007 |
| ff_cold | 0, 10.1, 0.7 | 0, 1.7, 0.4 | 0, 2.7, 0.6 |

The points at tt and ss_hot, and the 500 uA points at ss_cold and ff_cold, ran with a first pull-up of 0.9 uA, whose trip sat 20 to 32 mV higher; the ss_cold and ff_cold points at 10 and 100 uA ran with the 0.5 uA pull-up kept, which takes the ff_cold trip to 1.108 V, 39 mV under its 100 uA gate (1.147 V), where the first one's 1.128 V left 19 mV. Ripple at 10 uA (signoff sim on that working tree, with the first pull-up): 0.04 ns at tt, 0.15 ns at ss_cold and 0.18 ns at ss_hot.

At ss_cold and 100 uA a copy of that run (first pull-up) with the schedule's nets saved shows wide high from 0.5 us after the first light, the gate within 1.279 to 1.282 V over the measured run, and tia_out falling 11 mV below its lit level 2.1 ns after the leading edge and settling by 4 ns: the TIA's own step at that gate, not the loop. tia_stability therefore still misses there (17.8% against 15) and stays in signoff/pending; runs_of_eight_function, tia_stability_100u_typical and agc_stability are met at every point.

## In CI
The clean-clone CI run of 7e0106c (`.ci/run`, exit 0, 5848 s, SIGNOFF OPEN) held every loops point as above: 0 errors at 10, 100 and 500 uA at the four corners, agc_overshoot_pct 0.007 to 2.5%, tia_overshoot_pct 0.9 to 13.4% and 17.8% at ss_cold 100 uA. Ripple is 0.04 to 0.18 ns and model_agreement -0.20 to +0.02 ns (the rows that failed with 6 pF). The gate comes within 20 mV of its end 0.25 to 0.68 us after the first light at 10 uA and 0.35 to 1.15 us at 500 uA (0.32 to 0.76 us before; 1.15 us at ss_hot), and PWD at 500 uA reaches +0.82 ns at ss_hot (+0.60 before), within 1.5 ns. After cal_done the gate falls from the rail to within 20 mV of its dark rest in 0.17 to 0.42 us (0.07 to 0.24 us before), since it crosses the wide-device range at half the rate.

The threshold error of that run is -1.56 to +1.29 mV over 19 samples (5 outside 1 mV), against -1.14 to +0.89 mV (2 outside) in the CI run of 1636df5. The schedule adds seventeen devices to the AGC, and ngspice draws each instance's mismatch in instance order, so every device after them drew other values under the same seeds. Copies of the 20 threshold runs on the tree before the schedule, with seventeen idle devices of the same kinds at the end of the AGC in place of the schedule's (so with the same draws for every later device), gave the same AGC and chain codes as the CI run in every sample and -1.54 to +1.15 mV (3 outside, mean +0.17). Against those, the schedule with its new integrator halves moves each sample by -0.25 to +0.80 mV, mean +0.10 mV: the halves draw new mismatch, and the integrator's offset is outside the AGC search. The yield bench's 100 DC samples of the same run give 76 within 1 mV, mean +0.39 and sigma 0.69 mV, against 77, +0.49 and 0.67 mV before.

## Crossings
The loops bench at 100 uA and the acquire bench at 10 uA were run at the nine other crossings of 1.62 and 1.98 V and of -40 and 125 C with tt, ss and ff devices on the tree of 8dcbe76 (`signoff sim signoff/taurx.toml loops --corner C --at vdd=V --at temp=T --at ipk=100u -j 1`, and the same for acquire at 10u, eighteen at once; schematic, drawn core extracted; none of these is a CI row):

| crossing | loops 100 uA: errors, tia %, agc % | acquire 10 uA: errors, PWD (ns) |
|---|---|---|
| tt, 1.62 V, -40 C | 0, 12.1, 1.1 | 0, +0.11 to +0.15 |
| tt, 1.62 V, 125 C | 0, 7.9, 0.3 | 0, +0.16 to +0.26 |
| tt, 1.98 V, -40 C | 0, 14.1, 0.3 | 0, +0.08 to +0.12 |
| tt, 1.98 V, 125 C | 0, 8.4, 1.3 | 0, +0.16 to +0.34 |
| ss, 1.98 V, -40 C | 0, 19.3, 0.6 | 0, +0.09 to +0.14 |
| ss, 1.98 V, 125 C | 0, 7.6, 2.0 | 0, +0.15 to +0.28 |
| ff, 1.62 V, -40 C | 0, 8.7, 0.5 | 0, +0.09 to +0.12 |
| ff, 1.62 V, 125 C | 0, 8.9, 0.5 | 0, -0.002 to +0.27 |
| ff, 1.98 V, 125 C | 0, 8.5, 1.3 | 0, -0.25 to +0.29 |

No bit is lost at any crossing. The TIA overshoot at slow devices and -40 C is 19.3% at 1.98 V, as 17.8% at 1.62 V (ss_cold), the TIA's own edge at a gate near 1.28 V; it is listed under crossing_tia_cold in signoff/pending. The acquire bench at 500, 50 and 150 uA was not run at the crossings with the schedule.


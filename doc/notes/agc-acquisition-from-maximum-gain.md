# AGC acquisition from maximum gain

## What failed
With the light starting after a dark spell, so that the first pulse meets maximum gain, the first-cut loop lost pulses or missed the PWD limit between 10 and 500 uA. The acquire bench (benches/acquire.sp: the channel with the FSM, light 1.75 us after cal_done, one PRBS-7 period counted from 1 us after the first light) gave these figures on the tree of 0b855a9 (`signoff sim signoff/taurx.toml acquire --corner tt,ss_cold,ss_hot,ff_cold --at ipk=10u,50u,150u,500u`, schematic with the limiter, trim DAC and StrongARM extracted):

| corner | 10 uA | 50 uA | 150 uA | 500 uA |
|---|---|---|---|---|
| tt | 0 errors, -0.09 to +0.27 ns | 0 errors, -2.62 to +0.88 ns | 18 errors | 0 errors, +0.04 to +0.53 ns |
| ss_cold | 0 errors, +0.04 to +0.74 ns | 22 errors | 27 errors | 3 errors, -17.5 to +0.54 ns |
| ss_hot | 18 errors | 0 errors, -1.37 to +1.13 ns | 0 errors, -0.17 to +0.69 ns | 0 errors, +0.02 to +1.79 ns |
| ff_cold | 0 errors, +0.11 to +0.28 ns | 6 errors | 6 errors | 0 errors, -0.40 to +0.60 ns |
| tt devices, 1.62 V, 125 C | 38 errors | 64 errors | 12 errors | 0 errors, -0.51 to +2.93 ns |

The channel bench had passed because its light starts 0.45 us after cal_done, while the gate is still falling from the minimum gain that cal forces.

## Cause
The true detector's hold kept the deepest minimum of the first pulses and of each edge overshoot, and gave it up only at its droop of about 20 mV/us, while the integrator moved the gate at about 2 V/us. From maximum gain the loop therefore ran far past its point, and where its gain was highest it cycled (note "AGC loop limit cycle").

## Fix
The loop acts only on readings that are known to be fresh.

- Both minimum detectors release at a constant 4 V/us, so each hold comes back to its input within a '0' run or a gain cut.
- The decision (out), delayed by about 2.5 ns, opens a window that closes with it. Inside the window, a comparator on the two OTA outputs tells whether the true detector is in contact with its input, that is, whether its sink still carries at least half the release current.
- Both hold capacitors are read through sample switches that close only inside the window while the true detector is in contact, or while a 1 us timer without decisions has run out, or during cal. The preamp therefore never sees a hold that is still releasing after a gain cut, or one that follows a trailing edge.
- The integrator runs from 2.5 ns after each sample starts until it ends, so it never integrates the preamp's reading of the previous sample. Its outputs are steered to the gate or to a rail.
- While the preamp reads about 20 mV or more of error, both holds release 12 uA more, so the loop is not held back by the release when the gain falls fast.
- A clamp rests the gate one Vgs above ground in the dark, near the onset of the AGC devices.

The timer lets the loop run free after about 1 us without a decision, so after a long dark spell the gain is at its maximum, and after a gain that is too low it rises until pulses are decided again.

The PWD at 10 uA and 125 C then still reached +1.82 ns at ss_hot on the acquire bench. Its widths grew with the length of each run (+0.65 ns for single '1's, +1.44 ns for runs of four). The TIA pair alone, with the gate held at 0.91 V at ss_hot and PRBS-7 at 10 uA (a scratch deck, not committed), showed the same spread at its output, +0.32 to +1.28 ns by run length, because the drive of the load shunt was referred to the TIA's own output through a node of about 30 ns. With that drive referred to the dummy's output the widths were +0.01 to +0.02 ns for every run length. Both TIAs now take their shunt reference from dum_out.

## Attempts
Each was run with a copy of the acquire bench that starts from the dark operating point with the reset codes held (not committed), at tt, ss_cold and ss_hot and at 10, 50 and 500 uA, and then on the acquire bench itself.

| attempt | change | result |
|---|---|---|
| 1 | release switched on only inside the window | the replica's hold fell 18 mV each time the window closed, and the integrator, gated wrongly by an inverted contact flag, barely ran; release made constant |
| 2 | samples of det_t, contact from a copy of the sink current, 6 uA release | no lost pulse at any of the 12 points, but each sample took in 17 to 28 mV of the trailing edge, and the loop held the swing at 86 mV against a Vsw of 72 mV at tt and 50 uA |
| 3 | contact from a comparator on the OTA outputs, integrator started 2.5 ns late, samples of the hold capacitors, 4 uA release | pickup at the end of a sample 2.5 to 3.2 mV, but ss_cold at 500 uA took 1.1 us to settle |
| 4 | release boost while the error is large, integrator current doubled | settled within 0.7 us of the light at every point; the flat '1' level stood 18 mV above Vsw at ss_hot and 500 uA, because the integrator's PMOS output left saturation at a gate of 1.33 V; output devices widened to L 2 for 0.1 V of overdrive, DC loop residual 0.24 to 1.78 mV (swing_ratio) |
| 5 | a further 20 uA of slew while the error is large | tt at 50 uA overshot to a 27 mV swing and lost 21 pulses; removed |
| 6 | shunt drive referred to the dummy's output | PWD at 10 uA on the acquire bench at ss_hot from +0.44 to +1.82 ns to -0.02 to +0.13 ns |
| 7 | 1 pF on each sample node | the samples had been held by the preamp's gates alone and wandered by tens of mV within 100 ns (the replica's sample 156 mV off on the detector bench at tt); now steady |

## Figures
From the clean-clone CI run of 7e939f9 (schematic, limiter, trim DAC and StrongARM extracted), the tree of 3d712f7 with the pending list changed:

| bench | figure |
|---|---|
| acquire, 10 to 500 uA from maximum gain, four corners | 0 errors at every point; PWD -0.05 to +0.14 ns at 10 uA, +0.07 to +0.49 ns at 50 and 150 uA, +0.09 to +0.60 ns at 500 uA |
| acquire, tt devices at 1.62 V and 125 C, 10 uA | 0 errors, PWD +0.04 to +0.19 ns |
| channel, light 0.45 us after cal_done | 0 errors; PWD -0.05 to +0.14 ns at 10 uA and +0.09 to +0.60 ns at 500 uA; the gate at its dark rest (0.55 to 0.63 V) within 0.07 to 0.24 us of cal_done, and within 20 mV of its end 0.32 to 0.76 us after the first 500 uA light |
| channel, regulated swing at 500 uA against its own Vsw | 5.0 to 14.8% above, so agc_settle still misses |
| ripple | 0.31 to 0.88 ns added, met at every corner (2.74 ns at ss_hot in the CI run of 9468b85) |
| model | PWD error -0.14 to +0.02 ns over the corners, met (-2.03 ns at ss_hot before) |
| loops | AGC control overshoot 0.4 to 18.0% at 11 of 12 points, 218.5% at ff_cold and 100 uA, where the gate still alternates between 1.113 and 1.162 V in successive 200 ns averages; TIA overshoot 97.7, 77.6 and 31.4% at 100 uA at ff_cold, tt and ss_cold |
| threshold, 20 samples at ss_cold | -1.14 to +0.89 mV over 19, 2 outside 1 mV; one sample's '1' level moved 1.05 mV over its last 200 ns |
| yield, 100 samples at ss_cold | 77 within 1 mV, mean +0.49 mV, sigma 0.66 mV; one sample found no operating point |


## The benches now
At 10 and 500 uA the acquire bench and the channel bench gave the same figures at all four corners in that run, because the gate rests at maximum gain before the channel's light 0.45 us after cal_done. To save CI time the channel bench now starts the light 1.75 us after cal_done (benches/channel.sp, the acquire bench's deck), so the rows function, pwd_10u, pwd_500u and agc_settle are judged from maximum gain, and the acquire bench runs the same deck at 50 and 150 uA and at the hot, low-supply point only; benches/acquire.sp is gone.

## Crossings of supply and temperature
The acquire bench (the channel deck, light 1.75 us after cal_done, one pattern counted from 1 us after the first light) was run at the other crossings of 1.62 and 1.98 V and of -40 and 125 C with tt, ss and ff devices, nine of them, on the tree of 4937c37 (`signoff sim signoff/taurx.toml acquire --corner C --at vdd=V --at temp=T --at ipk=10u,500u,50u,150u -j 1`, one clone a crossing, nine at once; limiter, trim DAC and StrongARM extracted). ss_cold and ff_cold below name the devices and passives of those corners; vdd and temperature are the crossing's.

| crossing | 10 uA: errors, PWD (ns) | 500 uA: errors, PWD (ns) |
|---|---|---|
| tt, 1.62 V, -40 C | 0, +0.10 to +0.13 | 0, +0.19 to +0.33 |
| tt, 1.62 V, 125 C | 0, +0.04 to +0.19 | 0, +0.40 to +0.66 |
| tt, 1.98 V, -40 C | 0, +0.08 to +0.12 | 0, +0.15 to +0.33 |
| tt, 1.98 V, 125 C | 0, +0.08 to +0.30 | 0, +0.39 to +0.57 |
| ss, 1.98 V, -40 C | 0, +0.09 to +0.13 | 0, +0.13 to +0.26 |
| ss, 1.98 V, 125 C | 0, +0.08 to +0.25 | 0, +0.27 to +0.45 |
| ff, 1.62 V, -40 C | 0, +0.08 to +0.11 | 0, +0.21 to +0.34 |
| ff, 1.62 V, 125 C | 0, -0.18 to +0.12 | 0, +0.58 to +0.94 |
| ff, 1.98 V, 125 C | 0, -0.39 to +0.20 | 0, +0.79 to +1.05 |

At 50 uA all nine crossings gave 0 errors and PWD -0.02 to +0.90 ns, and at 150 uA 0 errors and +0.07 to +0.85 ns; the widest at both levels is at fast devices, 1.98 V and 125 C. Every point holds 0 errors and 1.5 ns; the widest PWD, +1.05 ns, is at fast devices, 1.98 V and 125 C, at 500 uA.

## What is left
- At ff_cold and 100 uA the loop still cycles with a period near 400 ns (agc_stability). Its cause was not looked into: no run with the loop nets saved was made there.
- The swing at 500 uA stands 5 to 15% above its own Vsw, because the sampled true detector still reads the '1' level differently from the replica on pulses (stretch rows budget_detector_*).
- The TIA's undershoot on the first 100 uA pulses from maximum gain misses tia_stability at three corners.
- The AGC has no drawn layout; like the TIA and the bias, it is simulated from its schematic.


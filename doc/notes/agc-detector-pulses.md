# True detector on pulses against the replica

## What failed
The AGC compares the true detector's hold, which sees the light's pulses, with the replica's, which sees a steady level. The bench detector runs the whole channel with its logic pins at DC and 10 uA of light as 50 ns pulses, then single 12.5 ns '1's, then one long run, and prints each hold's error against the replica's. At tt with the first-cut loop it gave 22 mV on 50 ns pulses and 15 mV on single '1's (budget 0.2 mV).

## Causes
- Between pulses the detector OTA pulls the sink's gate to ground, so every '1' first slews it back to the sink's threshold.
- While the preamp reads a swing above its window, the fast release pulls the true hold up at 2.8 V/us. With single '1's or during acquisition the hold was caught and then released within 30 ns of every pulse, so its average sat far above the pulse minimum, and the integrator only saw the window's edge (the gate took 1.5 us to acquire at 10 uA).
- The fast release's PMOS mirror recovered slowly after each release and went on leaking into the hold between pulses.

## Attempts
All at tt, `signoff sim signoff/taurx.toml detector --corner tt`, schematic (drawn core extracted from attempt 4 on):

| attempt | pulse_mv | single_mv | long_mv |
|---|---|---|---|
| first cut | 21.9 | 14.9 | 0.64 |
| 1. clamp on the true sink gate, a follower biased from a diode copy of the sink at 10 nA | loop lost (the replica's own clamp conducted 3.6 uA) | | |
| 2. boost pairs into the gate beyond 2 mV and a weak linear integrator | 6.3 | 14.4 | 0.33 |
| 3. as 2, with slower droop, a 1:64 release window, boost onset at 4 mV and keep-off currents | loop wound up, -60 | -41 | -2.8 |
| 4. first-cut loop, keep-off current on the release mirror (in place) | 1.8 | 14.1 | 2.2 |

With the bench's step limit raised from 0.1 to 0.5 ns for CPU time, attempt 4 gives 2.7, 14.2 and 2.5 mV at tt, and an overshoot gap of 3.6 mV. Over the corners in the CI run of ec3ad50 the worst is ss_hot: 25.6 mV on 50 ns pulses, -37.3 mV on single '1's, 5.3 mV on a long run and a gap of 5.2 mV.

Attempt 1 failed because a subthreshold clamp that sources 10 uA at one gate voltage still sources hundreds of nA 60 mV higher, and the OTA turns that leak into an offset. Attempt 2 limit-cycled in the loops bench at 100 uA: the hold's droop between pulses crossed the boost threshold every period, and the gate moved by 70 mV within each 100 ns pulse (78% TIA overshoot by that bench's measure).

## Still open
The single '1' error and the overshoot gap (3.6 mV at the threshold at tt, the TIA's 8% overshoot caught by the detector) remain. Both need the detector's OTA held near its working point between pulses without a leaking clamp, and a TIA with less overshoot at 10 uA.

## Attempts after the AGC trim rework
With the AGC trim from equal unit fingers and the 20 kOhm second preamp stage in place, the detector bench at ss_cold (`signoff sim signoff/taurx.toml detector --corner ss_cold`, with the sink gate saved in a copy) shows why the swing stands about 4 mV above Vsw there. During a 50 ns pulse the OTA lifts the sink's gate only to about 0.73 V, so the standard sink runs in weak inversion and the hold sags towards the pulse at about 0.15 mV/ns, ending 3 to 10 mV above it. The fast release also conducts through the pulse while the loop is still moving.

| attempt | ss_cold pulse / single / long | ss_hot pulse / single / long | threshold, 4 samples at ss_cold |
|---|---|---|---|
| in place (standard sink W 1, L 0.5) | 13.7 / 18.1 / 2.17 | 26.0 / -16.4 / -2.57 | +1.73 to +2.48 mV |
| 5. low-threshold sinks W 2, L 0.5 in both detectors | 13.0 / 17.7 / 0.96 | 0.39 / -16.8 / -4.61 | +0.52 to +1.73 mV |
| 6. low-threshold sinks W 2, L 1 in both detectors | not run | 3.01 / -21.3 / -3.92 | +0.39 to +1.28 mV |

All in mV, schematic with the drawn core extracted; the threshold column is `signoff sim signoff/taurx.toml threshold --corner ss_cold --samples 4 --seed 11`. Attempts 5 and 6 bring the threshold error down by about 1 mV. At ss_hot both leave the replica's hold 15.3 mV below its input against 6.4 mV with the standard sink, and both detectors move together, so the long-run error changes by only 1 to 2 mV. The sink gates were not saved in those runs, so the cause of that shift is not established. Attempt 6 was also run at ff_cold (pulse 3.51, single 10.5, long -0.44 mV, gap 0.62 mV), and on the channel bench it gave 0 errors with a PWD of -1.06 to +1.98 ns at ss_hot and 10 uA (-2.06 to +2.05 ns with the standard sink, same day), +0.18 to +0.45 ns at ss_cold and 10 uA, and -0.55 to +0.57 ns at ff_cold and 500 uA. Attempt 6 is kept.

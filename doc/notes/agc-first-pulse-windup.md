# AGC wind-up on the first 500 uA pulse

## What failed
From maximum gain, the first 500 uA pulses drove tia_out about 0.5 V down. With a fast-release
current of 2 uA on the 2 pF hold node, the detector needed about 0.6 us to climb back, the
integrator kept slewing up meanwhile, and the gate overshot to 1.50 V (settled value 1.26 V). The
swing fell to 37 mV and the loop settled only after about 2.5 us. Scratch loop run with 200 ns
periodic light, tt, schematic.

## Cause
The release (1 V/us) was slower than the gate slew (1.4 V/us).

## Fix
The fast release now delivers up to 5.6 uA (2.8 V/us) while the preamp output is below its window
(a 1:16 pair, about 5 mV at the detector input), and the gate slews at about 2 V/us. Gate travel is
limited by that slew and by the integrator output swing; there is no separate clamp device on vg.

In a scratch run with calibration released at 0.3 us and PRBS-7 at 500 uA from 1.0 us (tt,
schematic), the gate reached its settled range (1.25 to 1.27 V) about 0.9 us after the first pulse,
with no overshoot beyond it. The gate took 0.66 us after the release of cal to fall to 0.3 V, which
is slower than the 0.5 us that the architecture budgets.

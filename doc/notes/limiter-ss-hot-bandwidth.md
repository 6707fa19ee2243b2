# Limiter bandwidth at ss_hot

## What failed

After the DAC cascodes were added, the limiter met 250 MHz at tt, ss_cold and ff_cold but gave 243.5 MHz (41.1 dB) at ss_hot.

## Cause

Two things were slow at 125 C with high resistors.

- Stage 1 (W 64 um, L 0.5 um, sized for offset) drives stage 2 through a bleed that is 20% above its tt value, and it was the slowest stage at about 610 MHz.
- The DAC cascodes took their gate from a long diode whose overdrive grows with temperature. At ss_hot the cascode source rose to 0.38 V, leaving the cascode about 0.16 V, so it isolated the unit drains poorly. The input network pole fell from 1.04 GHz (ideal sinks) to 0.82 GHz.

## Fix

- The stage 1 tail was raised from 15 to 17.5 times the bias diode (about 320 uA at tt) and the pair redrawn at W 72 um, L 0.35 um, which is faster and also gives the tail more headroom (see the note "Limiter stage 1 tail headroom at 1.57 V").
- vcas is now a diode at the cascode current density plus 10 uA from ixp in a res_high_po resistor, so the cascode source sits at 0.21 to 0.29 V over the corners.

ss_hot then gave 255 MHz and 40.5 dB. The margin at ss_hot stays small on both figures.

## Runs

- benches/limiter.sp, ss_hot, schematic: 243.5 MHz before, 255 MHz after.
- Development deck /work/scratch/lim/lim_dacB2.sp (limiter and DAC, bits tied to the rails), ss_hot and ss_cold, for the cascode bias.

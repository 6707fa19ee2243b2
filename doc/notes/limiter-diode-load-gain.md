# Limiter gain with half-current diode loads

## What failed

The first cut of the limiter put about half of each stage's current in the NMOS diode (nfet_01v8_lvt, W 3 to 4 um, L 0.15 um) and half in the res_high_po bleed. The chain of five stages gave 37.9 dB at tt and 30.9 dB at ss_hot, against 40 dB.

## Cause

At 0.45 to 0.5 V the nfet_01v8_lvt diode is below threshold at every corner. A W 2 um, L 0.5 um device carries 0.41 uA at 0.475 V at tt, 41 nA at ss_cold and 0.2 uA at ff_cold. In weak inversion its gm/I is about 25 to 38 per volt, while the bleed's conductance per ampere is 1/V, about 2 per volt. Each ampere in the diode therefore loads the stage about 12 times as much as an ampere in the bleed. With half the current in the diode the stage gain falls to about gm/I of the pair over gm/I of the diode, near 1.5 to 2.5. The diode also conducts far more at 125 C, which is why ss_hot was the worst corner (stage 1 alone fell to 4 dB).

## Fix

- The bleed carries nearly all of the stage current and sets the output level (I times R).
- The diodes are kept as weak clamps (W 0.5 um, L 0.5 um) that only conduct on large swings, so they limit the swing without costing small-signal gain.
- The pairs are tapered along the chain (72, 22, 20, 18, 16 um) and stages 2 to 5 run at about 200 uA.

After the fix and the later bandwidth changes the chain gives 40.5 dB or more at every corner.

## Runs

- Development deck in /work/scratch/lim (lim_quick.sp: the limiter alone, ideal DAC sinks, schematic), corners tt, ss_cold, ss_hot, ff_cold.
- benches/limiter.sp, schematic, at the four corners after the fix.

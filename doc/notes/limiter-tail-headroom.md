# Limiter stage 1 tail headroom at 1.57 V

## What failed

With the stage 1 pair at W 64 um, L 0.5 um, the stage 1 tail kept only 0.235 V of drain voltage at ss_cold and 1.57 V (tail_margin_mv 95), and 0.246 V at 1.62 V with the input common mode at 0.64 V. The target is 0.25 V.

## Cause

The first stage takes the TIA levels (0.55 to 0.65 V less the DAC drop of about 50 mV), and at -40 C the pfet_01v8_lvt pair needed 0.78 V of gate-source voltage at about 160 uA. The later stages take their inputs at 0.45 to 0.55 V and keep 0.27 V or more.

## Fix

The pair was redrawn at W 72 um, L 0.35 um (21% less area, so about 12% more offset), which lowers its gate-source voltage by about 0.12 V. The stage 1 tail now keeps 0.36 V at ss_cold and 1.57 V, and the smallest tail drain voltage there is 0.27 V, in the later stages.

## Runs

- benches/limiter.sp, ss_cold, schematic, --at vdd=1.57 (0.235 V before, 0.357 V after).
- /work/scratch/lim/lim_cm.sp (limiter.sp with the common mode as a parameter), ss_cold, vcm 0.56 and 0.64.

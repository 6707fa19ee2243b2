# StrongARM: offset search shifted by the time step

With mismatch samples at tt, the decision run at 0.5 mV overdrive found no transition of q in 8 of 20 samples, so decision_ns was not measured there.

## Cause

The offset search ran its input ramp with a 0.5 ns print step, which ngspice also uses as its largest internal step. The regeneration was integrated coarsely and the found offset moved by 0.4 to 0.5 mV (the nominal sample read -0.5 mV at 0.5 ns, 0 mV at 0.05 ns). The decision run used 0.01 ns, so its true overdrive was close to zero in some samples.

## Fix

- Both search passes run at 0.02 ns. The first takes 1 mV steps over +-30 mV and the second 0.125 mV steps over +-1.5 mV around the first result.
- The decision run strobes every 40 ns, so a slow corner can regenerate within the high phase of clk.

## Run

benches/strongarm.sp, tt, 20 samples, schematic.

## First strobe after the operating point

With the fix above, one of 20 samples at ss_cold still gave no rising decision, because q was already high at the strobe that should have set it. The only strobe in that run that differs from the search is the first one after the operating point, where the latch may start in either state. The decision run now spends one strobe before the measured pair, and all 20 samples at ss_cold decide in 0.90 to 0.94 ns.

Run: benches/strongarm.sp, ss_cold, 20 samples, schematic.

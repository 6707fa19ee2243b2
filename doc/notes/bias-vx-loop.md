# Bias: Vx loop out of range in the first cut

The first cut of the Vx and ix loop gave vx = 0.20 V and ix = 7.6 uA at tt instead of 0.5 V and 20 uA.

## Cause

- The PMOS mirrors were pfet_01v8. At 10 to 20 uA in W/L = 4 to 8 it needs a source-gate voltage of 1.17 to 1.26 V at tt, so the ix master diode sat at 0.63 V and pushed the follower (nfet_01v8_lvt, source on R1) into triode.
- The PTAT share was a PMOS copy into the ix master node, so it subtracted from the master current instead of adding to it.

## Fix

- Every PMOS in the block is pfet_01v8_lvt, which needs about 0.75 V at the same density.
- The PTAT share is an NMOS copy of the core that sinks from the master node, so the master carries Vgs/R1 plus the PTAT share.
- The Vgs device is a wide nfet_01v8_lvt (W = 64 um) in weak inversion, whose slope is steep enough to cancel the PTAT share.

## Run

Plain ngspice .op at tt over -40, 27 and 125 C on the block with diode stand-ins (the first form of benches/bias_levels.sp), schematic.

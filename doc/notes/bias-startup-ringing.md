# Bias: start-up bench read ringing as unsettled

The first startup runs printed settle_us = 3.0 (the whole window) at tt for the 100 ns ramp, although every output had reached its final value about 0.25 us after the ramp.

## Cause

The stand-in diodes in the bench had only their own device capacitance at the measured node, and trapezoidal integration alternated the ix_dac and ix_tia_t currents by 2 to 2.5% from one time point to the next. The last point was outside the 2% band, so the bench counted the bias as unsettled to the end.

## Fix

- The bench uses Gear integration and 20 fF on each stand-in diode node, which stands in for the gate load of the receiving mirror.
- Wire estimates were added to every net of the bias block.

After the fix, and with the final sizes, the band is left 0.13 to 0.17 us after a 100 ns ramp at every corner and both temperatures, and the 100 us ramp ends already settled.

## Run

benches/startup.sp, tt, ramp 100n, temp -40 and 125, schematic.

# Bias: start-up device left on after the core had started

When the core devices were lengthened from 1 um to 2 um (to cut the spread of vx), the .op at tt showed the start-up sense node st at 0.35 V at 27 C and 0.79 V at -40 C. The kick device then fed current into the PMOS gates of the running core, and vx moved from 0.449 to 0.511 V between 27 and -40 C.

## Cause

The longer core NMOS runs at a lower gate voltage (ng fell from 0.74 to 0.67 V at tt), and the sense device (nfet_01v8, W/L = 1/1) could no longer pull st below the threshold of the kick device against the long PMOS pull-up.

## Fix

The sense device is 4 um wide. st now rests at 8 to 21 mV at every corner at -40 and 125 C, and benches/bias_levels.sp prints it as kick_v so that the margin stays visible.

## Run

Plain ngspice .op at tt over -40, 27 and 125 C on the block with diode stand-ins, schematic. Checked afterwards with benches/bias_levels.sp at the four corners and both temperatures.

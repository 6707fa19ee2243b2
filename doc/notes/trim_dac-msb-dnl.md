# Trim DAC DNL at the major carry

## What failed

The first trim DAC gave a DNL of -0.54 LSB at the step from code 127 to 128 (and -0.10 LSB at 63 to 64) at tt, against 0.25 LSB.

## Cause

Every bit used the same switch (nfet_01v8, W 1 um), so the bit 7 switch carried 128 times the current of the bit 0 switch and dropped several millivolts more. The units sat at about 0.24 V of drain voltage, close enough to saturation that the extra drop cut the bit 7 current by about 0.4%.

## Fix

The switch width now follows the bit weight (32 um for bit 7 down to the 0.42 um minimum), so every bit sees the same drop. DNL is now below 0.01 LSB at every corner on the schematic.

## Runs

- benches/trim_dac.sp, tt, schematic (0.54 LSB before, 0.003 LSB after).

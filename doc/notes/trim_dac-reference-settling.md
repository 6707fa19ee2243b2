# Trim DAC reference settling

## What failed

After the units were enlarged for matching (the note "Trim DAC DNL under mismatch"), the DAC output took 2.4 us after ixp started to settle within 0.5 LSB at code 0 (a step of about 64 LSB between the legs) at tt. The chain search starts about 1.4 us after en.

## Cause

The gate line gu of 383 units of W 1.4 um, L 16.8 um carries about 90 pF. The 20 uA copy of ixp slews it at about 0.2 V/us from zero, and near the end it settles with the diode's gm against the same capacitance.

## Fix

The copy into the unit diode is now three times ixp (60 uA, 250 units as the diode), which costs 40 uA. The same test settles in 1.09 us at tt and 1.05 us at ss_cold. With the first units (W 1 um, L 12 um) and a copy of two, it was 0.76 us.

## Runs

- Development deck /work/scratch/lim/dac_settle.sp (limiter and DAC, ixp ramped from 0 to 20 uA in 100 ns, schematic), tt and ss_cold.

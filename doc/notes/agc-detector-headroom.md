# AGC detector headroom at ss

## What failed
headroom_tia gave -20.8 mV at ss_cold and 1.57 V (replica detector tail, W 2 L 1 at 10 uA) and
-97 mV at ss_hot in the 500 uA DC case (true detector pair). Schematic.

## Cause
The tail mirror ran at a high overdrive. At ss_hot the nfet_01v8 diode loads of the detector OTA
(W 1 L 1) sat at 0.79 V, 0.1 V under the pair sources, because the 500 uA level of tia_out is only
0.47 V.

## Fix
The PMOS bias diode and the tails are four times wider at the same currents, and the detector loads
are nfet_01v8_lvt W 4 L 1. headroom_tia now gives 196 mV at tt, 58 mV at ss_cold, 41 mV at ss_cold
and 1.57 V, 50 mV at ss_hot and 166 mV at ff_cold.

# TIA input level above 0.65 V at ss_cold

## What failed
The input and output dark level of the TIA is the Vgs of the nfet_01v8_lvt input device at its
bias current. With W 300 um, L 0.25 um and the ideal 20 uA bench bias (0.6 mA), it is 0.57 V at tt,
0.62 V at ss_cold, 0.54 V at ss_hot and 0.58 V at ff_cold (headroom_tia bench, schematic). Narrower
or shorter devices gave 0.69 to 0.79 V at ss_cold.

## Cause
The kit gives nfet_01v8_lvt a threshold near 0.59 V at L 0.15 um at tt, higher than the 0.5 V
assumed in the level plan.

## Fix
A wide input device near weak inversion keeps every corner inside 0.55 to 0.65 V except ss_hot,
which reads 0.54 V. The real constant-gm bias is lower at ss_cold, which lowers the level there
further. ss_hot is left as is for this cut.

# Wide AGC device out of gate range at ss_cold

## What failed
A regular-Vt nfet_01v8 wide AGC device (W 40 um, body to vss) reached Rt = 126 Ohm only at a gate of
1.6 V at ss_cold, on a 1.62 V supply. Scratch AC bench (TIA alone, gate swept), ss_cold, schematic.

## Cause
Body effect at 0.63 V source level and the cold threshold leave no overdrive below the rail.

## Fix
The wide device is nfet_01v8_lvt with its body on its source (isolated p-well), W 24 um. The
low-range branch then needs its own sequencing, because both devices have the same threshold.
The narrow device (xal, in series with 10 kOhm of res_high_po) takes its gate vgl from a PMOS
level shifter inside the TIA, one Vgs above vg and clamped near vdd, so it is fully on before the
wide device starts. At the settled 10 uA gate the half-swing share is 0.486 at tt, 0.493 at ss_cold, 0.460 at ss_hot
and 0.493 at ff_cold (tia_dc bench, schematic).

# StrongARM: PMOS latch dummies kept by LVS

After the li fix, LVS reported 7 pfet_01v8_lvt classes in the layout against 5 in the schematic, and extra devices with gate and body on vdd on xa and xb.

## Cause

Each PMOS latch strip (xa, oa, xa) ends in a dummy finger at both sides. The gate of each dummy is on vdd, but its diffusion on both sides is xa or xb, not vdd. netgen drops a dummy only when all its terminals are shorted together, which holds for the tail (all vdd), the NMOS latch (all vss) and the input quad (all ts), but not here.

## Fix

The dummies are real devices on xa and xb, so the schematic lists them: four pfet_01v8_lvt (W 4 um, L 0.35 um, gate and body on vdd, source and drain on xa or xb). They stay off and add junction capacitance to xa and xb that the layout has anyway. LVS then matched 29 devices and 6 ports.

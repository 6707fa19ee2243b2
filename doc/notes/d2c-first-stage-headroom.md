# D2C: diode-loaded first stage lost its gain

The first cut used a PMOS pair with NMOS diode loads and an NMOS-to-PMOS mirror as the second stage. The slow-triangle offset run read +16 mV with no mismatch, and a DC sweep showed a gain from the input to the second-stage output of 17 at 27 C and 5 at 125 C.

## Cause

- The diode loads (nfet_01v8_lvt, W/L = 4) sat at 0.82 to 0.89 V, while the pair source sat at only 0.95 to 1.08 V with inputs at 0.475 V. The pair ran at 0.14 V of drain-source voltage at 125 C, in triode.
- A diode load limits the first-stage gain to the ratio of the two transconductances, about 1.3 here, so the whole gain had to come from the mirror stage and its rest level sat 0.3 V away from the trip point of the first inverter.

## Fix

- The first stage has res_high_po loads (about 7 kOhm, 0.44 V at 60 uA), which keep the pair in saturation and give a gain of about 5 that holds over the corners, because the tail is a constant-gm current.
- The second stage is a PMOS pair with an NMOS mirror load, and the first inverter has a wide NMOS, so its trip point sits at the rest level of the high-gain node. The systematic offset is now -1.2 to +0.3 mV over the four corners.

## Run

benches/d2c.sp (offset part) and a DC sweep of the same netlist in plain ngspice, tt at -40, 27 and 125 C, schematic.

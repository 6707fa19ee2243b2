# AGC preamp gain and the regulated swing

## What failed
The first preamp was one PMOS pair with 4 kOhm source resistors (which carry the Vsw and trim
currents) and loads of an NMOS sink in parallel with 150 kOhm. Its gain near the null was about 5,
and its common mode fell to 0.34 V. In a scratch loop run (TIA pair, AGC, photodiode model, 200 ns
periodic light) the integrator offset of about -76 mV at the preamp output became -15 mV at the
detectors, and the swing settled near 95 to 100 mV instead of 80 mV. tt, schematic.

## Cause
The source resistors degenerate the pair (gm R of about 1.1), and the NMOS sinks sat near triode at
0.34 V, so the loads lost their resistance.

## Fix
- First stage: wider pair (W 80 um) with plain 47 kOhm loads, gain about 4, common mode near 0.4 V.
- Second stage: PMOS pair with light degeneration and 100 kOhm loads, common mode near 0.55 V for
  the PMOS-input StrongARM.
- Total gain near the null is 18 to 20 at tt above the null. Below the null the fast-release current
  on the true hold node lowers the apparent gain to about 13.

# AGC integrator systematic offset

## What failed
The integrator (degenerated PMOS pair, mirrors to a push-pull output on vg) delivered 0.75 uA at
zero input, which put the loop null at -125 mV at the preamp output. A DC bench of the AGC alone
(ideal tia and dum levels, vg held at 1.0 V) showed it at tt, schematic.

## Cause
The NMOS and PMOS mirrors were W 1 L 4 and W 2 L 4 at 4 uA. Their overdrive left the intermediate
mirror device near the edge of saturation at 0.5 V, so the sourcing side lost current.

## Fix
Mirrors at W 4 L 2 (NMOS) and W 8 L 2 (PMOS). The residual null is about -10 mV at the preamp
output, under 1 mV at the detectors.

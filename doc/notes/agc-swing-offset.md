# Regulated swing above Vsw

## What failed
With the bench bias at 20 uA (Vsw = 80 mV at tt), the settled swing is 84.5 mV in the DC loop of
tia_dc at 10 uA, and the '1' level at the bit centres is 89 to 90 mV with PRBS-7 light at 10 and
500 uA (scratch run, tt, schematic).

## Cause
- The loop settles with the preamp output near -30 to -60 mV, about 2 to 3 mV at the detectors,
  from the integrator's own offset and the fast-release leakage on the true hold node.
- The true detector conducts only during '1's, while the replica conducts all the time, so their
  OTA outputs sit at different points. The active detector reduces this shift, but about 5 mV is
  left at 10 and 500 uA.

## Fix
Not done in this cut. Candidates are a higher-gain detector OTA and a replica that sees the same
duty cycle. In the bench the Vsw current is ideal, so Vsw also moves with the resistor corner
(tia_dc gives 90 mV at ss_cold, 103 mV at ss_hot and 71 mV at ff_cold). With the Vx/R bias of the
chip it stays near 80 mV.

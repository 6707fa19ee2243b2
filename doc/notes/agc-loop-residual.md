# AGC loop residual after the search

## What failed
The AGC search runs at dark with Vsw off and the gate held, while in operation the loop settles with Vsw on and the integrator at its own null. Whatever differs between those two states is outside the search. The bench swing_ratio runs an ideal search on the preamp output at DC, then the loop with 10 uA of DC light, and prints the regulated swing less Vsw (loop_residual_mv). The first run gave 5.3 mV at tt, 4.1 to 7.3 mV over the corners, against 0.3 mV in the budget.

## Causes
- The first-stage pair's sources sit Vsw apart in operation and together in calibration, while its drains sit together in both. At L 0.5 um DIBL turned the 70 mV of source-drain difference into about 4 mV at the detectors.
- The integrator's mirrors ran at different drain voltages (its output follows the gate from 0.3 to 1.4 V), which left about 20 mV at the preamp output, 1.3 mV at the detectors.

## Attempts
`signoff sim signoff/taurx.toml swing_ratio --corner tt`, schematic:

| attempt | loop_residual_mv at tt |
|---|---|
| first cut | 5.3 |
| 1. pair at L 1 | 2.8 |
| 2. pair at L 2 | 2.1 |
| 3. pair at L 2, integrator mirrors at L 6 | 1.6 |
| 4. pair back at L 0.5 with each drain cascoded from a follower of its own gate, integrator at a tenth of its current with boost pairs for large errors | 0.9 (0.47 at ss_cold) |
| 5. as 4 but the first-cut integrator current, mirrors at L 6 | 1.65 |
| 6. as 5, the followers' sinks mirrored from a weak-inversion diode so they stay saturated (in place) | 1.16 (0.34 to 1.16 over the corners, CI run of ec3ad50) |

Attempt 2 also hung 0.9 pF of gate capacitance on each 2 pF hold node, and the preamp's common mode moved the replica's hold by 1.7 mV on every pulse, so the pair went back to L 0.5 behind the cascodes. Attempt 4 fixed the residual best but its boost pairs turned the loop into a limit cycle at 100 uA (see the note on the detector on pulses), so the first-cut integrator current is back. With attempt 5 the cascodes still left 8 to 10 mV of source-drain difference, partly because the followers' sinks sat in triode at ss_cold (found by the headroom bench), which attempt 6 mends.

## Still open
The integrator's mirror error scales with its tail current, which sets the gate's slew for acquisition. Putting the integrator inside the search (SA2 reading the sign of its output current while the gate is held) would null it; that needs a cal-only output switch and a reference on SA2's other input, and is not built.

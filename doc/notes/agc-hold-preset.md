# AGC detectors stuck at the bottom after power-up

After the SA2 kickback was mended, the AGC still did not regulate in the whole channel (channel bench, tt, 10 uA, schematic): the swing stayed at 155 mV and the gate sat at maximum gain with light present. A debug run showed both detector hold nodes at 0.08 to 0.13 V, rising by about 25 mV/us, while the TIA outputs rested at 0.57 V. The block benches had started from an operating point and never showed it.

## Cause

A minimum detector pulls its hold node down only. The channel starts from a dead supply, so both 2 pF hold nodes start at 0 V and can rise only through the slow bleed. The offset search then compared two hold nodes that did not follow their inputs.

## Fix

During cal, a gated 5 uA source pulls each hold node up, so both detectors track their inputs from the first cycles of calibration. In the debug run both hold nodes reached 0.582 V by 1 us, and after release the gate rose with 10 uA of light and the swing came down to 94 mV by 4.4 us.

The offset search now runs with the detectors in this tracking state, where each carries 5 uA more than in operation. Both detectors see the same change, so the difference that the search nulls moves only by their mismatch; the threshold bench measures what is left.

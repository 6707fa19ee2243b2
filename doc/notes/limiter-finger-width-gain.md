# Limiter gain at ss_hot after drawing the fingers

## What moved

On the first extracted netlist the block bench gave 40.14 dB at ss_hot against 40.48 dB on the schematic, with the supply current 3.4% higher (1.191 against 1.152 mA) and the output level at 0.588 V against 0.571 V. tt and ff_cold rose by 0.3 to 1.0 dB.

## Cause

The schematic had one wide device for each of the diode (W 10 um), the tails (W 175 and 110 um) and the pairs (W 72 to 16 um). The drawing builds the mirror from 5 um fingers and the pairs from 9 to 4 um fingers, and the kit's models take the finger width for their size terms. With nf on the schematic devices the first tail carries 339 uA and the later tails 211 uA at tt. The higher current lifts every stage level, so at 125 C the clamps conduct more and the gain falls.

## Fix

The schematic devices now carry nf and junction areas for the drawn fingers. The schematic then gives 40.06 dB at ss_hot and the extracted netlist 40.14 dB. The row holds with 0.14 dB to spare at ss_hot, and the output level at ss_hot is now 0.59 V (see the note "Limiter output level over the corners").

## Runs

- `signoff sim signoff/limiter.toml limiter_block --schematic` before and after nf, and `signoff run signoff/limiter.toml` (extracted).
- build/work/limiter/op, a copy of the tt run with the tail currents printed.

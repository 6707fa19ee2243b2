# TIA peaking in the middle of the AGC range

## What failed
With a fixed core (gain about 13, dominant pole near 0.26 ns at the gain node) the light-step
overshoot at a fixed AGC gate rose as the AGC lowered Rt. Steps with 1 ns optical edges gave
19 % at 25 uA (gate 1.1 V), 13 to 14 % at 100 uA and 7 % at 500 uA, against a limit of 15 %.
The worst case sits where the input time constant Rt x 2.25 pF meets the core pole.

Seen in a scratch step bench (TIA alone, photodiode model, gate from a DC source), tt, schematic.

## Cause
Q of the shunt-feedback loop goes as the square root of (1 + A) times the ratio of the two time
constants. Lowering Rt alone moves the ratio towards 1 at constant A.

## Fix
A load shunt lowers A with the same gate. It is a PMOS (xsh) from the gain node n1 to a replica
node n1r, which a one-tenth copy of the core holds at the dark level of n1, so the shunt carries
no DC current and the dark levels stay independent of the gain. The shunt gate is driven from vg by
xq, whose source sits on out like the wide AGC device, so it turns on together with it.

- An ideal AC ground at n1r took the overshoot below 1 % from 25 to 500 uA.
- With 1 pF on n1r the replica impedance (about 700 Ohm) spoiled it, and a wider shunt made it
  worse. 6 pF of MIM on n1r brought the worst case to 9.6 % at 13 uA and 5 % at 25 uA.
- Cost: 0.16 mA per TIA for the replica and 6 pF of MIM per TIA.

# Trim DAC array taps and dummies

## What failed

The first drawn array had a substrate tap column at its right end only. Magic reported 618 LU.2 errors (n-diffusion more than 15 um from a p-tap) and the periphery row 5 LU.3 errors (p-diffusion more than 15 um from an n-tap). LVS then found one more device group on gu in the layout than in the schematic.

## Cause

- A unit gate is 16.8 um long, so even a tap beside each source leaves the drain ends more than 15 um away.
- The ring of dummy units shares the row poly with the units, so each dummy has its gate on gu. LVS drops a dummy only when drain, gate and source are on one net.

## Fix

- Each pair of rows has a butted p+ tap in the middle of its shared source, 0.3 um from each gate (poly.6), and a tap strip runs along every bit channel and outside each dummy row. The periphery row has a p-tap after every bit and an n-tap in the middle of the PMOS group.
- The schematic lists the 104 dummy units and the two wide dummies beside the fixed group, drain and source on vss and gate on gu, so LVS matches and the schematic carries the dummies' load on gu.

## Runs

- `signoff run signoff/trim_dac.toml --only drc,lvs`, on build/gds/trim_dac.gds.

# Limiter layout: first LVS and DRC failures

## What failed

- LVS: the first extraction had 26 nets against 22. The gates of the A devices of stages 2 to 5 were a net of their own.
- KLayout ct.4: mcon outside li in 20 source and drain columns.
- KLayout m2.2 and Magic met2.2: met2 spacing of 0.085 um at the stage 2 input via.
- Magic LU.3: 96 points of the tails more than 15 um from an n-tap.

## Cause and fix

- The line carrying okp was drawn from the bleed up to its own drain strap, while the stub up to the next pair's top gate strap started from the height of the okn strap above it, which left a gap. Each line now runs from its own strap to the gate strap it feeds.
- The licon and mcon stacks in a column have different pitches (0.34 and 0.36 um), so in some widths the outer mcon passed the li. The li now covers both stacks.
- The stage 1 drain straps were 0.9 um from the row centre, so the lower one came within 0.085 um of the via to the stage 2 B gates. The straps now sit a quarter of the finger width from the centre.
- The vdd well had taps only at its ends, and the first tail is 28 um long. A tap now sits between every two tail devices.

## Runs

- `signoff extract signoff/limiter.toml limiter` and `signoff run signoff/limiter.toml --only drc`.

# Limiter output level over the corners

## What fails

The limiter output common mode (out_p, out_n) is 0.48 V at tt but 0.57 V at ss_hot and 0.40 V at ff_cold in benches/limiter.sp, against 0.45 to 0.5 V. Stages 2 to 4 move the same way (0.44 to 0.62 V).

## Cause

Each stage level is the stage current times its bleed resistor. With the diodes reduced to clamps (the note "Limiter gain with half-current diode loads"), nothing else pins the level, so it follows res_high_po (+14% high, -15% low, +0.5e-3 per K) at a fixed bench current of 20 uA. In the chip ibp is a constant-gm current, which moves further (0.5 to 0.65 of tt at ss_cold, finding R6 of the design review), so the level there will differ again.

## Status

Open. Two ways are seen:

- Take the tails from a Vx/R branch (one more bias pin). The level then tracks Vx within about 10%, but gm and so the bandwidth no longer hold over temperature.
- Keep the constant-gm tails and have SA1 and the D2C accept 0.35 to 0.65 V.

Tail headroom is not at risk in either case. The worst tail keeps 0.27 V at ss_cold and 1.57 V.

## Runs

- benches/limiter.sp at tt, ss_cold, ss_hot and ff_cold, schematic.

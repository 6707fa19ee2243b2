# Threshold code against the regulated swing

## What failed
After the chain search the FSM adds k = 80 codes, which must equal half the regulated swing. In the first cut 2 k LSB / Vsw was 0.88 at tt and 0.80 at ss_cold, so the threshold sat 4 to 8 mV off the midpoint on its own.

## Cause
Vsw was a mirror of Vx/R through a 4 kOhm tap of res_high_po of another width and length than the limiter's Rt, and the DAC LSB came through a different mirror chain. The head resistance of res_high_po has no temperature coefficient and is a different share of each resistor, and the two mirror chains do not track.

## Fix
- Vsw is now 80 units of the trim DAC's own array, off the same diode, sunk through a cascode to the isw pin. The AGC's Vsw resistor is four of Rt's unit resistors (w 2.85, l 7.5) in series, and the trim tap sits after two of them. Vsw is then 80 x 4 unit currents x unit resistors, and 2 k LSB is 80 x 2 x 2 of the same.
- The first try of that gave -1.2% at tt (benches/swing_ratio.sp). The DAC units sat at 0.22 to 0.30 V of drain, near their knee, and the p side, the n side and the Vsw units each had a different drain voltage, so the unit currents differed by about 1%. The cascode bias resistor went from l 46 to l 70 (units at 0.35 to 0.45 V) and the two output cascodes from W 10 to W 40, so their Vgs hardly moves with the code.

`signoff sim signoff/taurx.toml swing_ratio --corner C`, schematic, before the layout keys:

| corner | k LSB (mV) | Vsw (mV) | 2 k LSB / Vsw - 1 |
|---|---|---|---|
| tt | 35.02 | 70.07 | -0.04% |
| ss_cold | 29.31 | 58.60 | +0.04% |
| ss_hot | 33.07 | 66.07 | +0.09% |
| ff_cold | 37.56 | 75.18 | -0.09% |

The budget line is 0.25%. With the drawn DAC and limiter extracted, the CI run of ec3ad50 gives -0.14 to +0.12% over the corners. Vsw itself now moves with the unit current, 59 to 75 mV over the corners, and the threshold follows it.

## Cost
The output cascodes now keep less drain voltage: inj_p less cp is 146 mV at tt, 131 mV at ss_cold and 83 mV at ss_hot in the limiter bench of the CI run of ec3ad50, and less in the channel, whose TIA outputs sit lower at ss_hot. This is on the pending list.

The wider output cascodes add drain capacitance on inj_p and inj_n. The limiter bench at ss_cold now gives 215 MHz against the project row of 250 MHz (see the pending list).

# AGC trim DAC bit weights

## What failed
In the threshold run of the clean-clone CI run of ec3ad50 the samples with the largest errors ended their AGC search at codes 31, 96 and 112, next to the major carries, and their regulated swings sat 6 to 14 mV from the cluster of the other samples. Each bit of the AGC trim was a single mirror of the Vx/R diode with its own width and length (1.5/1 for bit 6 down to 0.42/17.92 for bit 0). The kit's width- and length-dependent terms and the narrow devices' mismatch gave weights far from binary, so the step at a carry was several LSB wide or negative, and a successive-approximation search ends up to that step away from the null.

## Measurement
The bench agc_trim runs the whole channel at DC, reads the drain current of each bit's mirror and prints the LSB current, the full scale and the worst step at a carry less one LSB (0 for an ideal DAC). The stretch rows budget_agc_trim_dnl (every corner) and budget_agc_trim_dnl_mismatch (20 samples at ss_cold) hold it to 0.5 LSB.

| design | ss_cold | tt | ff_cold | ss_hot | 20 samples at ss_cold |
|---|---|---|---|---|---|
| single mirror a bit | -4.46 | -4.48 | -5.54 | -3.33 | -7.21 to +5.48 |
| 4/8 fingers, nf = 2^k, 0.42 wide switches | -0.32 | -0.40 | -0.54 | -0.30 | not run |
| same, bit 6 and 5 switches 2 and 1 wide | +0.34 | -0.06 | -0.14 | +0.18 | +0.18 to +0.65 |
| 4/2 fingers, 64-unit diode at 20 uA (in place) | +0.67 | -0.15 | -0.23 | +0.31 | +0.34 to +1.40 |

All in LSB, schematic, `signoff sim signoff/taurx.toml agc_trim` at each corner, and `--samples 20 --seed 11` for the last column (samples drawn by signoff sim, not the CI run's). The old design's full scale was 97.9 to 114 LSB instead of 127.

## Fix
- Every bit is now a device of 2^k fingers of the same 4 um wide unit, mirrored from a reference diode of such fingers that a PMOS of the preamp's bias feeds. Nominal ratios at the typical corner are then exact. At the other corners the kit's corner terms depend on a device's total width, and fingers 4 wide hold the resulting error to about 0.13 LSB at each carry in a bench of the mirrors alone with equal drain voltages (units 4 by 8).
- The first units were 4 um by 8 um with a diode of 16 units at 3.75 uA. Their gate line carries about 39 pF, and in the threshold run it was still charging 4 us after power-up (tn from 0.12 V at 0.5 us to 0.625 V at 4.2 us, sample 110002 of `signoff sim signoff/taurx.toml threshold --corner ss_cold --samples 4 --seed 11`, rerun with the internal nodes saved). The trim currents, and with them the first stage's branch currents, ramped through the whole search, so the null moved by several LSB while it was searched. The units are now 4 um by 2 um and the diode has 64 of them at 20 uA, so the line (about 13 pF) settles 0.3 us after the supply ramp in a power-up transient of the channel at ss_cold. The shorter units cost DNL at the slow corners (+0.67 LSB at ss_cold against +0.34) and mismatch (+0.34 to +1.40 LSB over 20 samples against +0.18 to +0.65), so budget_agc_trim_dnl_mismatch misses its 0.5 LSB. The search error that this leaves is up to about 0.5 mV at the threshold in the worst sample.
- The bit 6 and bit 5 switches were widened, because their drop at 15 and 7.5 uA moved those units' drain voltage against the others' and cost 0.4 LSB at ff_cold.
- The preamp tail went from 70 to 80 uA, because the 127 units draw 25 to 41 uA over the corners and the branches must keep their current.
- The LSB current is 196 to 331 nA over the corners against 203 to 355 nA before, and the range is 122 to 129 LSB against 98 to 114.

## Result
`signoff sim signoff/taurx.toml threshold --corner ss_cold --samples 4 --seed 11`, schematic with the drawn core extracted:

| design | error_mv | swing_mv | agc_code |
|---|---|---|---|
| 4/8 units, 100 kOhm second stage | 0.28 to 8.84 | 60.2 to 78.5 | 56 to 96 |
| 4/8 units, 20 kOhm second stage | 1.90 to 8.43 | 62.8 to 80.3 | 55 to 96 |
| 4/2 units with the 64-unit diode, 20 kOhm second stage | 1.73 to 2.48 | 62.5 to 67.7 | 56 to 81 |
| as above, with the low-threshold detector sinks (in place) | 0.39 to 1.28 | 59.1 to 64.6 | 55 to 77 |

The first two rows had the 4/8 units, whose gate line was still charging during the search. The CI run of ec3ad50, with a single mirror a bit, gave -3.28 to +6.77 mV over its own 20 samples. The spread of the error over these four samples fell from 8.6 to 0.75 mV. Over the 20 samples of the clean-clone CI run of 1a948b6 (the design in place) the error is -0.35 to +3.09 mV, a spread of 3.4 mV against 10 mV in the CI run of ec3ad50, and the AGC codes run from 37 to 92. What is left is a common offset of about +2 mV, the swing standing about 4 mV above Vsw on the bench's 50 ns pulses (the note "True detector on pulses against the replica").

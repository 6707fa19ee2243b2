# Dummy photodiode capacitance

## What failed
The dummy TIA's input carries four MIM units of 22.36 by 22.36 um to vdd and one of 11.18 by 11.18 um to vss. The netlist's comment took each large unit for 0.5 pF, but the kit gives 2 fF/um2 over each side grown by 0.15 um, so each is 1.00 pF. The dummy bench (schematic, signoff sim on 74bdf98) read 4.05 pF to vdd at tt, 4.56 pF with cap high (ss_cold, ss_hot) and 3.58 pF with cap low (ff_cold), against the photodiode model's 2 pF.

Supply ripple reaches both TIA inputs through their capacitance to vdd, and it is common to tia_out and dum_out only while the two are equal. At 1 MHz, in the dark, at maximum gain and with the zero-trim codes held, tia_out - dum_out moved 190 mV per volt of vdd at tt, 237 at ss_cold, 281 at ss_hot and 123 at ff_cold, more than tia_out alone (155 to 216 mV/V).

## Why no bench saw it
No bench measured the dummy's capacitance or the differential transfer from vdd. The ripple bench calibrates before its ripple starts and met its 1 ns at every corner (0.31 to 0.88 ns in the CI run of 1636df5).

## Benches
The dummy's capacitors are a cell of their own (spice/dummy_pd.spice), so that the dummy bench can measure them. It holds two project rows: dummy_capacitance (1.95 to 2.05 pF to vdd at tt) and dummy_supply_transfer (70 mV/V or less at every corner, a quarter of the ripple row's 1 ns at the model's 0.07 ns of PWD per mV of threshold error). Both miss with the capacitors as built.

## Attempt 1: two units, left out
Two units of 22.21 um square give 2.00 pF to vdd at tt, and one of 11.03 um square 0.25 pF to vss (commit 8eaf1c7). signoff sim on that tree (schematic cells, drawn core extracted):
- dummy bench: 2.00 pF and 0.25 pF at tt; the transfer is 0.05 mV/V at tt, 22.9 at ss_cold, 27.1 at ss_hot and 18.3 at ff_cold. What is left at the three outer corners is the kit's cap corner, which moves the MIM by about 11% while the photodiode model stays at 2 pF.
- ripple at 10 uA: pwd_added_ns 0.04 at tt, 0.15 at ss_cold, 0.18 at ss_hot and 0.04 at ff_cold, against 0.40, 0.54, 0.88 and 0.31 ns in the CI run of 1636df5.
- noise: 0.046 to 0.051 uA rms, against 0.055 to 0.061.
- channel at ss_cold: the same PWD as before (0.06 to 0.14 ns at 10 uA, 0.09 to 0.27 ns at 500 uA).
- loops at ss_cold and 100 uA: tia_overshoot_pct 38.1 against 31.4, and agc_overshoot_pct 20.6 against 18.0 on the tree before (the same bench and corner on 74bdf98).
- threshold, the 20 samples at ss_cold with the seeds of CI, 17 of them run: error_mv -0.40 to +1.81 mV, mean +0.54, 3 outside 1 mV, against -1.14 to +0.89 mV, mean -0.06, 2 outside, on 74bdf98, whose samples that were compared (8 and 10) gave the figures of the CI run of 1636df5.

The threshold error is a listed miss, and its worst figure grew from 1.14 to 1.81 mV, so under the issue's rule the attempt was left out and the four units stayed.

## Why the threshold moved
It was not the capacitance. ngspice draws each instance's mismatch in instance order, so with two capacitor instances fewer in the dummy, every device instantiated after it in the channel (the AGC, the limiter, the trim DAC, both StrongARMs and the converter) drew other values under the same seed. The two runs compared different Monte Carlo samples: the untrimmed decision level of the same seed moved by up to 9.6 mV (sample 1: +4.56 mV with four units, -3.86 mV with two), and the AGC and chain codes changed with it.

Copies of the threshold runs of the clean-clone CI run of d992e60 (ss_cold, CI seeds, the drawn core extracted), rerun with `ngspice -b run.sp` and signoff's start-up file, show it:

| sample | four 1.00 pF units (as built) | two 1.00 pF units | two 1.00 pF units and two units shorted on the input | four 0.50 pF units |
|---|---|---|---|---|
| 1 | -0.244 mV, codes 35/75 | +0.702 mV, codes 83/53 | -0.241 mV, codes 35/75 | not run |
| 2 | -1.084 mV, codes 65/51 | +0.492 mV, codes 63/66 | -1.088 mV, codes 65/51 | -1.092 mV, codes 65/51 |
| 4 | -0.987 mV, codes 72/77 | not run | not run | -0.989 mV, codes 72/77 |
| 6 | +0.885 mV, codes 69/61 | +0.485 mV, codes 82/61 | +0.886 mV, codes 69/61 | +0.889 mV, codes 69/61 |
| 12 | -1.143 mV, codes 78/51 | +0.514 mV, codes 61/70 | -1.156 mV, codes 78/51 | -1.137 mV, codes 78/51 |
| 20 | +0.877 mV, codes 46/67 | -0.977 mV, codes 59/64 | +0.877 mV, codes 46/67 | +0.881 mV, codes 46/67 |

The shorted units carry no charge but keep the draw count. With the same draws the dummy's capacitance moves error_mv by 0.013 mV at most and leaves the codes as they were.

## Fix
Four units of 15.66 um square, 0.50 pF each at tt, 2.00 pF to vdd, and a pad unit of 11.03 um square, 0.25 pF to vss (spice/dummy_pd.spice). Four units keep the cell's instance count, so the samples of the rest of the channel stay those of the earlier cell. signoff sim of the dummy bench on the working tree that became 7e0106c (schematic): 2.00 pF at tt, 1.76 pF with cap low and 2.26 pF with cap high; the supply transfer is 0.07 mV/V at tt and 18.8 to 28.0 mV/V at the other corners, where the kit's cap corner moves the MIM by about 11% while the photodiode model stays at 2 pF. Both rows are met.

The clean-clone CI run of 7e0106c has this cell together with the AGC's rate schedule (note "AGC loop on long runs"): dummy_capacitance 2.00 pF at tt, dummy_supply_transfer 0.07 to 27.97 mV/V, ripple 0.04 to 0.18 ns at 10 uA (0.31 to 0.88 ns with the four 1.00 pF units in the CI run of 1636df5) and noise 0.046 to 0.051 uA rms (0.055 to 0.061). The schedule adds devices to the AGC and so draws other samples for the devices after it; its threshold figures, and a comparison on the same draws, are in that note.

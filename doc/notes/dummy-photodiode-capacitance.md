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

The threshold error is a listed miss, and its worst figure grew from 1.14 to 1.81 mV, so the attempt is left out and the four units stay. Why the dummy's input capacitance moves the calibrated threshold by about half a millivolt on average was not found; dum_out is the reference of both TIAs' shunt drive and the replica detector's input, so the dummy's response to the shared gate and supply reaches the regulated swing. That is the next step before the dummy can be sized to the photodiode.

# Dummy photodiode capacitance

## What failed
The dummy TIA's input carried four MIM units of 22.36 by 22.36 um to vdd and one of 11.18 by 11.18 um to vss. The netlist's comment took each large unit for 0.5 pF, but the kit gives 2 fF/um2 over each side grown by 0.15 um, so each is 1.00 pF. The dummy bench (schematic, signoff sim on 74bdf98) read 4.05 pF to vdd at tt, 4.56 pF with cap high (ss_cold, ss_hot) and 3.58 pF with cap low (ff_cold), against the photodiode model's 2 pF.

Supply ripple reaches both TIA inputs through their capacitance to vdd, and it is common to tia_out and dum_out only while the two are equal. At 1 MHz, in the dark, at maximum gain and with the zero-trim codes held, tia_out - dum_out moved 190 mV per volt of vdd at tt, 237 at ss_cold, 281 at ss_hot and 123 at ff_cold, more than tia_out alone (155 to 216 mV/V).

## Why no bench saw it
No bench measured the dummy's capacitance or the differential transfer from vdd. The ripple bench calibrates before its ripple starts and met its 1 ns at every corner (0.31 to 0.88 ns in the CI run of 1636df5).

## Fix
- The dummy's capacitors are a cell of their own (spice/dummy_pd.spice): two units of 22.21 by 22.21 um, 2.00 pF to vdd at tt, and one of 11.03 by 11.03 um, 0.25 pF to vss, as the pad on the true input.
- The dummy bench holds two project rows: dummy_capacitance (1.95 to 2.05 pF at tt) and dummy_supply_transfer (70 mV/V or less at every corner, a quarter of the ripple row's 1 ns at the model's 0.07 ns of PWD per mV of threshold error).

After the fix (signoff sim of the dummy and noise benches at the four corners, and of the ripple bench at 10 uA, on the commit of the fix): 2.00 pF and 0.25 pF at tt; the transfer is 0.05 mV/V at tt, 22.9 at ss_cold, 27.1 at ss_hot and 18.3 at ff_cold. What is left at the three outer corners is the kit's cap corner, which moves the MIM by about 11% while the photodiode model stays at 2 pF. The ripple bench's pwd_added_ns is 0.04 at tt, 0.15 at ss_cold, 0.18 at ss_hot and 0.04 at ff_cold, against 0.40, 0.54, 0.88 and 0.31 ns in the CI run of 1636df5. The noise bench gives 0.046 to 0.051 uA rms against 0.055 to 0.061 uA before; the dummy's input capacitance, halved, is the only change in that bench.

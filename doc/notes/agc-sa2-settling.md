# SA2 settling during the AGC search

## What failed
The AGC search reads SA2 50 ns after each code change. On sample 110002 of `signoff sim signoff/taurx.toml threshold --corner ss_cold --samples 4 --seed 11` (rerun with the preamp and SA2 inputs saved), the preamp output followed a step of 32 codes with a time constant of 40 to 60 ns, so at the strobe it had covered only part of the step. SA2 hangs 0.5 pF behind 10 kOhm on each preamp output during cal, and the second stage drove it from 100 kOhm loads.

## Fix
The second stage runs at 50 uA on 20 kOhm loads, with a pair of W 32 um and lighter degeneration, so its gain stays near 7 and its common mode near 0.5 V. The 10 kOhm resistors are gone and the switch connects the 0.5 pF straight to the preamp output, which settles in about 10 ns. The kick of the StrongARM on the capacitors is unchanged. The stage draws 40 uA more.

## Result
In the same rerun with the 20 kOhm stage the fast part of the step settled within 20 ns. The same sample still ended 9 codes from its null, because the first AGC trim units' gate line was still charging during the search (note "AGC trim DAC bit weights"). The threshold figures of both changes together are in that note.

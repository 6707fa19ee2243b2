# SA2 kickback broke the AGC offset search

In the first whole-channel runs (channel bench, tt, 10 and 500 uA, schematic) the AGC did not regulate after calibration: the gate fell to maximum gain with light present and the swing at 10 uA stayed at 155 mV. A debug run of the first 2.8 us showed the AGC search ending at code 6, although the preamp output at code 32 was already within 2 mV of its null. SA2 answered high for preamp differences of -31 and -48 mV.

## Cause

At each strobe the StrongARM's tail node jumps to vdd and its 16 um2 input pair kicks both gates. On the preamp outputs, which have 100 kOhm loads, pre_p and pre_n rose from 0.54 to 1.15 V in common mode. That is above the input range of the PMOS-input StrongARM, so its decision followed its own imbalance rather than the input. The same kick reached the integrator and the fast-release pair, which share those nodes.

## Fix

The preamp now drives SA2 through 10 kOhm of res_high_po into 0.5 pF of MIM on each side, and the integrator and fast release stay on the preamp's own outputs. In the debug run the common-mode kick at SA2 fell to about 0.15 V, SA2 followed the sign of the preamp output at every step, and the search ended at code 32 with the preamp 0.9 mV below its null (0.05 mV at its input).

A first version left the RC connected in operation. Its 0.5 pF behind 10 kOhm put a pole near 3 MHz on the 100 kOhm preamp output, inside the AGC loop, and the loops bench at tt went from 13% to 33% TIA overshoot at 100 uA and from 10% to 59% AGC overshoot at 500 uA. A switch driven by cal now connects the RC during calibration only, and the loops bench at tt returned to 13.5% and 10.0%.

The 10 kOhm resistors were removed later, when the second stage moved to 20 kOhm loads (note "SA2 settling during the AGC search").

# AGC search range and the half step

## What failed
In the threshold run of the first cut one sample of twenty ended its AGC search at code 0. The detector pair and preamp offsets at ss_cold are near 12 mV rms, against a range of +-16 mV at 0.5 mV a step.

## Fix
- The AGC trim has seven bits now. Each bit steers a binary-weighted Vx/R current between the two trim taps, two Rt units from the tail node, so a step is 0.235 uA x 2 x 2 units, 0.94 mV at the detectors, and the range is +-60 mV around code 63.5. The FSM searches it MSB first in seven cycles, one more than before, so calibration takes one cycle longer.
- A search ends within one step on one side of the null. During cal only, one LSB current sinks from the tb tap (half a step toward the lower code) and one DAC unit sinks from inj_p (half an LSB of the chain toward the lower code). Both move back onto the tail node or vdd when cal falls, so the residual after release is centred on zero. A static shift would have moved the null and the found code together.
- The threshold bench prints both codes for every sample and a code_margin, the least distance of either code from the ends of its range (the chain's ends are 0 and 175, because k must still fit). The project row search_codes fails on a margin under 1.

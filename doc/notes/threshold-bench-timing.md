# Threshold bench: untrimmed figure and timing

## What failed
- In the first cut 8 of the 20 samples gave no error before trim, because the limiter never crossed in the light triangle before calibration.
- After the seventh AGC bit, cal_done came at 3.95 us, the start of the dark window, so every sample of the first run of 8d7ad64 reported that calibration had not finished.

## Cause
The trim DAC's unit gates (the gu line, about 130 pF with the Vsw units) take about 1.5 us to charge after the supply ramp, so during the first triangle (0.3 to 1.3 us) the chain's threshold was still moving, and in two of eight samples of that run the limiter sat in its light state from 0.2 us to the end of the triangle.

## Fix
The triangle before calibration now runs from 1.3 to 1.8 us and peaks at 40 uA, so it crosses at any AGC state, and en comes at 1.8 us. The windows after calibration moved by 0.5 us and the run ends at 7 us. In the channel bench (en at 0.2 us) the AGC search starts about 1 us and the chain search about 1.8 us after the supply ramp, so the chain search also comes after the DAC has settled.

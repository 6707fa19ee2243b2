# AGC gate following the light pattern

## What failed
The loops bench (schematic, 200 ns periodic light, -20 % step at 2.6 us and back at 4.6 us) gives:

| corner | 10 uA tia / agc % | 100 uA tia / agc % | 500 uA tia / agc % |
|---|---|---|---|
| tt | 4.2 / 8.0 | 13.1 / 16.5 | 0.8 / 11.1 |
| ss_cold | 4.1 / 5.7 | 26.2 / 0.0 | 14.6 / 0.0 |
| ss_hot | 7.6 / 26.5 | 9.9 / 16.7 | 1.8 / 38.0 |
| ff_cold | 2.7 / 1.7 | 24.8 / 32.9 | 12.7 / 2.1 |

The limits are 15 % and 20 %. With the gate held by a source, the same TIA gives 13 % at ss_cold and
7.6 % at ff_cold at 100 uA, so the loop adds the rest. A saved waveform at ss_cold and 500 uA shows
the gate dropping 8 mV at each light edge and climbing 22 mV during the 100 ns pulse. In a PRBS-7
run at 500 uA (tt), the gate wanders by about 20 mV with the pattern and the '1' swing at the bit
centres spreads from 85 to 96 mV, so a 5 % settling criterion is still missed 2.1 us after the
first pulse, although the gate reaches its range after about 0.8 us.

## Cause
- The linear integrator (about 7 uS into 3 pF) is fast enough to act within a pulse, and the gate
  picks up a few mV through the gate capacitance of the wide AGC device and the shunt driver.
- After a step that lowers the swing needed, the held minimum releases only at the droop rate once
  the error is inside the fast-release window, so the gate runs past its final value. This is
  largest at ss_hot, where the window is widest.

## Tried
- Dropping the droop from 80 to 20 nA lowered ss_cold 500 uA from 18.3 to 14.6 % and ss_hot 500 uA
  from 58.7 to 38 %, but raised ss_hot 10 uA from 11.9 to 26.5 %. This is the version in place.
- Doubling the integrator degeneration (300 kOhm) left the ss_hot 500 uA loop unsettled after 2.2 us
  of light, and the gate took over 1 us to leave the rail after calibration.
- Separate dead-zone boost paths with a 75 nA linear integrator. The fast release then held the
  error at its window edge, and acquisition took 1.6 us at 500 uA and over 2 us at 10 uA.

## Still open
The loop needs a small gain near the null and a fast path far from it that does not depend on the
released detector value. Until then the ss_cold, ff_cold and ss_hot rows above stay unmet.

# TIA overshoot at 10 uA, ss_hot and ss_cold

## What failed

The row tia_stability (step overshoot of tia_out with the AGC loop closed, 15 % at most) gave 20.2 % at ss_hot with 10 uA in the clean-clone CI run of ec3ad50, and 14.7 % at ss_cold with 10 uA. The loops bench judges the pulse that starts at 2.0 us. At ss_hot the figure was an undershoot: tia_out reached its lowest point 10 ns after the rising light edge and then climbed by 8 mV, or 20 % of the 38 mV swing, before the level was taken 80 to 99 ns into the pulse. The falling edge overshot by 10.5 %.

## Cause

We split the figure with two scratch benches made from the loops deck (whole channel, drawn core extracted, same light). In the first, the AGC output was left open and the gate was held by a source at the value the loop had at 2.0 us (0.99 V at ss_hot, 1.144 V at ss_cold). In the second, the feedback of the true TIA was broken on the feedback side of out with a 1 V AC source, so the return ratio could be read next to the transimpedance.

- With the gate held at ss_hot, the TIA alone gave 7.6 % undershoot and 10.9 % overshoot. The rest of the 20.2 % is the gate itself. At ss_hot the AGC is still acquiring at 2.0 us and the gate rises by about 17 mV during the measured pulse. With the wide AGC device in weak inversion, the swing changes by 0.35 mV for each mV of gate, so the lit level drifts up by about 5 mV (12 % of the swing) within the pulse.
- The TIA's own overshoot at ss_hot came from the load shunt. The 10 uA gate already has the shunt fully on there (xsh about 500 to 650 Ohm), but the one-tenth replica held n1r at about 1.3 kOhm. With the 6 pF on n1r, the core gain fell from 12.7 at 1 MHz to under 5 at 50 MHz, with 36 degrees of extra phase lag around the loop crossover (55 MHz). The phase margin was 75 degrees at dark and 66 degrees with 10 uA of DC light.
- With the shunt turned off, the phase margin at ss_hot fell to 50 to 58 degrees and the held-gate step gave 17.5 %, so the shunt is needed at this gate. It only has to stop adding phase.
- At ss_cold the 10 uA gate left the shunt off. The core gain was 29 dB, the crossover 92 to 123 MHz and the phase margin 60 degrees at dark and 51 degrees at 10 uA, and the held-gate step gave 14.7 % undershoot and 12.1 % overshoot.

At maximum gain (gate 0.1 V, shunt off, Rt 16 kOhm) the loop has 79 degrees of phase margin at 42 MHz and no peaking at ss_hot, with and without the candidate fix.

## Candidate fix

The TIA changes below meet tia_stability at the three points run, but they are backed out, because the whole channel then loses pulses at ss_hot (next section).

- The input pair of the gain node replica becomes a half copy of the core (xldr 216 um, xinr 150 um), and the replica follower stays at one tenth. n1r drops to a few hundred Ohm, so the shunt no longer adds phase at the 10 uA crossover. At ss_hot with the gate held at 0.99 V and 6 pF on n1r, the phase margin is 93 degrees at dark and 83 degrees at 10 uA, with no peaking.
- n1r gets 12 pF instead of 6 pF. With the half copy and 6 pF, the pole-zero pair moved up to the 100 uA crossover, and the held-gate step at 100 uA (gate 1.22 V) rose from 0 to 5.3 %.
- The shunt drive returns to outr, the dark level of out, instead of out. With the stiffer n1r, a drive that followed out turned the shunt further on during every '1' and compressed the low range (half_share 0.441 at ss_hot).
- The shunt drive turns on earlier, so the shunt is on by the 10 uA gate at ss_cold: xq is 40 um wide, xrp is 234 kOhm and xrs is 4 kOhm.

The cost is 6 pF more MIM per TIA and more supply current (5.24 mA against 4.86 mA in the channel bench at ss_hot). The gate ramp at ss_hot remains and now sets most of the figure at 10 and 100 uA. It comes from the AGC's acquisition, not from the TIA.

## Attempts

Loops figures are from `signoff sim signoff/taurx.toml loops --corner CORNER --at ipk=I` (schematic, drawn core extracted). Held-gate figures are from the scratch bench above, as undershoot and overshoot.

| attempt | change | held gate, ss_hot 10 uA | held gate, ss_hot 100 uA | loops ss_hot 10 uA | loops ss_hot 100 uA | loops ss_cold 10 uA |
|---|---|---|---|---|---|---|
| CI run of ec3ad50 | | 7.6 / 10.9 % | 0.0 / 0.0 % | 20.2 % | 9.1 % | 14.7 % |
| 1 | replica input pair at one half | 0.0 / 0.1 % | not run | 11.8 % | not run | not run |
| 2 | as 1, shunt drive returned to outr | 1.2 / 0.1 % | not run | 14.6 % | not run | 13.5 % |
| 3 | as 2, earlier shunt drive (xq 40 um, xrp 234 kOhm, xrs 4 kOhm) | 1.3 / 0.0 % | 5.3 / 2.5 % | 12.0 % | 16.5 % | 0.6 % |
| 4 | as 3, 12 pF on n1r | 2.7 / 1.5 % | 1.6 / 0.0 % | 13.4 % | 12.3 % | 0.7 % |

Attempt 1 missed half_share (0.441 at ss_hot against 0.45). Attempt 2 gave half_share 0.458 at ss_hot. Attempt 3 gave half_share 0.475 at ss_hot, and the held-gate step at ss_cold fell from 14.7 % to 0.5 %. Attempt 4 gave half_share 0.475 at ss_hot and 0.479 to 0.488 at the other corners, follower current 372 uA at ss_hot, TIA headroom 25.7 mV at ss_cold and 1.57 V, and 0.051 uA rms of input noise at tt (0.060 before).

## Whole channel

The channel bench at ss_hot with 10 uA (`signoff sim signoff/taurx.toml channel --corner ss_hot --at ipk=10u`, schematic, drawn core extracted) gave 14 bit errors with attempt 4 and 17 with attempt 2, so pwd_10u had no figure. The same run with the TIA as in ec3ad50 gave 0 errors and a PWD of -3.70 to +2.06 ns, as in CI.

With attempt 4 the AGC gate follows the PRBS-7 pattern between 0.85 and 1.015 V, and the pulse depth falls from 95 mV to 33 mV at the top of that swing. The threshold sits at half of Vsw (67 mV), so the shallow pulses are lost. The mean depth was 49.4 mV with attempt 4, 53.4 mV with attempt 2 and 60.8 mV as before. The TIA change makes the pattern-driven gate wander of the AGC, which already sets pwd_10u at ss_hot, deep enough to cross the threshold. The TIA change should wait until the AGC holds its gate through the pattern.

Also tried with the gate held at ss_hot and not kept:

- shunt drive returned to outr with the one-tenth replica: 7.3 / 10.6 % at 10 uA
- 32 fF of MIM across Rf: 6.9 / 9.7 % at 10 uA
- replica input pair at one quarter: 3.2 / 4.4 % at 10 uA with the first-cut drive, 6.2 / 4.7 % at 10 uA and 2.4 / 0.2 % at 100 uA with the drive of attempt 3
- replica input pair as a full copy, 6 pF: 0.0 / 0.0 % at 10 uA, 7.0 / 4.4 % at 100 uA
- shunt at half width (W 40 um): 10.8 / 6.6 % at 100 uA

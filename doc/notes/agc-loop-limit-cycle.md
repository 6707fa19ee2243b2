# AGC loop limit cycle

## What failed
agc_stability missed at 11 of 12 points in the CI run of ec3ad50, and pwd_10u, ripple and agc_settle missed at ss_hot through a gate that wandered with the pattern. The loops bench at tt and 100 uA, rerun with the detector, preamp and gate saved (`signoff sim signoff/taurx.toml loops --corner tt --at ipk=100u` on a copy with a wrdata line added, schematic with the drawn core extracted), shows that the loop never settles. The gate cycles between 1.11 and 1.21 V with a period of about 600 ns, and the swing with it between about 45 and 80 mV.

## Cause
The cycle is a relaxation between the integrator and the true detector's hold.
- While the gate raises the gain, the integrator keeps going through a whole 100 ns '1' and the detector catches the deepest point of the pulse, including the TIA's overshoot.
- The loop then lowers the gain, but the hold keeps the deep minimum. It drifts back only with the droop (about 25 mV/us here), and the fast release hardly conducts, because the preamp reads the error at -0.14 V while the 1:16 pair needs about -0.1 V and the bleed takes the first 0.6 uA.
- The loop gain depends on the slope of the swing against the gate, which the loops bench shows as 0.05 mV/mV at ss_cold and 10 uA and 1.6 mV/mV at ss_cold and 100 uA, where the feedback MOS runs in weak inversion. With the first-cut integrator (about 6 uS into 3 pF) the gate moves 20 to 30 mV within one 100 ns '1' at 100 uA, far more than the droop can follow.

## Attempts
Loops bench, schematic with the drawn core extracted. The rerun of the first cut was on a copy with the AGC trim from units of 4 by 8 (the note "AGC trim DAC bit weights"), and attempts 1 to 3 on copies that also had the 20 kOhm second preamp stage.

| attempt | tt 100 uA | ss_cold 100 uA | ss_hot 10 uA |
|---|---|---|---|
| first cut (CI run of ec3ad50) | agc 110%, tia under 5% | agc 295% | agc 34%, tia 20.2% |
| first cut, rerun with nodes saved | agc 359%, tia 8.2%, cycle 1.11 to 1.21 V | not run | not run |
| 1. integrator tails 6 to 2 uA, degeneration 150 to 450 kOhm (gain a third, slew a third) | agc 112%, tia 12.9%, cycle 1.125 to 1.172 V | agc 28%, tia 66%; gate steady after 2.2 us | agc 4.4%, tia 2.8%, but the gate still acquiring at 2 us (swing 170 mV) |
| 2. fast release tail 2 to 8 uA | agc 6.3%, tia 22.8%, loop lost: swing 366 mV, gate at 0.79 V | not run | not run |
| 3. attempts 1 and 2 together | agc 6.2%, tia 31%, loop lost: swing 554 mV | agc 2.0%, tia 26% | not run |

- Attempt 1 shrinks the cycle but does not remove it at tt, and it acquires too slowly. On the channel bench the copy with attempt 1 gave no output pulses at ss_hot and 10 uA (swing 7.7 mV) or at tt and 500 uA (swing 23.5 mV) within the record. That copy still had the first AGC trim units, whose gate line charged for 4 us, so the failure is not the integrator's alone, but the loops bench shows the slow acquisition on its own.
- Attempts 2 and 3 pull the true hold up between pulses so hard that the detector no longer reads the swing, and the loop runs the gain to its top. Their agc_stability figures are not a pass, because the gate sits at the end of its range.
- None is kept. The first-cut integrator and release stay in place.

## What is left
The loop needs a gain that does not change thirtyfold with the light level, or an integrator whose small-signal gain is low and whose large-signal path only acts on the side that the detector reads at once (a swing too small). The detector must also stop catching the TIA's overshoot (the note "TIA overshoot at 10 uA, ss_hot and ss_cold" and the stretch row budget_overshoot_gap).

In the clean-clone CI run of 1a948b6, with the 20 kOhm second stage and the low-threshold detector sinks but the first-cut integrator, agc_stability misses at 10 of 12 points (worst 3309% at ff_cold and 100 uA) and tia_stability at 4 (worst 91.4% at ss_cold and 100 uA). Those changes made the 100 uA points worse; they were kept for the threshold row.

## Fixed
The cycle is gone with the sampled loop of the note "AGC acquisition from maximum gain": the loop only acts on a hold that is in contact with its input inside a window that the decision opens, and both holds release at a constant 4 V/us. The figures are in that note.

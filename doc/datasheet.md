# taurx datasheet

taurx is the optical input channel of an isolated gate driver on SKY130. It takes 10 to 500 uA of peak photocurrent at 80 Mbit/s from a 2 pF photodiode whose cathode sits at vdd, and gives a CMOS data edge on `out`. A shunt-feedback TIA holds its output swing near Vsw over the whole input range with automatic gain control: a MOS device across the poly feedback resistor, driven by an active minimum detector and a slow OTA integrator. The integrator acts only on samples of the detector holds, taken inside a window that each decision opens while the detector is in contact with its input, and after about 1 us without a decision the loop runs free, so in the dark the gain rests at its maximum. Half of the integrator's output leaves the gate once the gate enters the range of the TIA's wide AGC device, where the swing's slope on the gate is steepest, so the loop keeps calm inside long runs at high light and keeps its full rate at 10 uA. A matched dummy TIA with a MIM capacitor equal to the photodiode gives the pseudo-differential reference. A five-stage limiter with a trim DAC on its input, a differential-to-CMOS converter and two StrongARM comparators complete the channel. At every enable a calibration FSM nulls the AGC and chain offsets by two SAR searches at dark and then moves the threshold to half the regulated swing.

```
            vdd                          trim[7:0]
             |                               |
   pd ---+--[TIA true ]--tia_out--+--[ limiter: Rt network, 5 stages ]--lim_p/n--[D2C]--out
         |   ^ AGC gate           |   ^ trim DAC (also sinks isw)         |        ^ cal_done
         |   |                    |                                     [SA1]--sa_out[0]
   Cd ---+--[TIA dummy]--dum_out--+--(limiter other input)                ^ sa_clk
  2 pF       ^                    |                                       |
  to vdd     +--[AGC: minimum detector on tia_out, replica on dum_out,   [cal FSM, clk 10 MHz, en]
                 Vsw from isw, 7-bit trim, preamp, integrator]--[SA2]--sa_out[1]
                 ^ cal (minimum gain during both searches)
```

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | analog in | photodiode anode, cathode at vdd |
| out | out | data, CMOS, held low until cal_done |
| clk | in | 10 MHz calibration clock |
| en | in | low resets the calibration FSM asynchronously; must stay low until the supply is valid, and high in operation. Its rising edge starts a calibration |
| cal_done | out | high once both codes are applied; out follows the light from then on |

## Operating conditions

| parameter | min | max | unit |
|---|---|---|---|
| supply vdd | 1.62 | 1.98 | V |
| temperature | -40 | 125 | C |
| peak photocurrent | 10 | 500 | uA |
| data rate, NRZ | | 80 | Mbit/s |
| photodiode capacitance, max 2 pF, plus 0.25 pF of pad | | 2 | pF |
| calibration clock | | 10 | MHz |

The input must be dark from the rising edge of en until cal_done, because both searches run at dark.

## Calibration

| cycles of clk | action |
|---|---|
| 2 | en synchronised, cal asserted, AGC forced to minimum gain |
| 6 | bias, TIAs and chain settle |
| 7 | AGC search, SA2 on the preamp, 7-bit agc_trim MSB first |
| 8 | chain search, SA1 on lim_p/n, 8-bit trim MSB first |
| 1 | threshold code 80 added to the chain code, cal released |
| 1 | cal_done asserted |

Each trial bit is set on a rising edge of clk, strobed in the low phase and decided at the next rising edge. While cal is high both DACs carry a half-LSB current toward the lower code, so each search ends on the code nearest its null. After release the AGC gate falls from the rail to within 20 mV of its dark rest, at maximum gain, 0.17 to 0.42 us after cal_done (channel bench, clean-clone CI run of 7e0106c); it crosses the wide-device range at half the integrator's rate. The channel and acquire rows below hold for light that starts 1.75 us after cal_done. Earlier light was not run with the rate schedule; before it, with the light 0.45 us after cal_done, the channel bench of the CI run of 7e939f9 gave the same errors and PWD at 10 and 500 uA as with 1.75 us.

## Electrical characteristics

All figures are from the clean-clone CI run of 7e0106c (`.ci/run`, signoff run on every configuration), except where a row names another run. Every channel-level bench simulated the limiter, trim DAC and StrongARM from their extracted layouts (Magic, capacitance only) and the other blocks from their schematics with estimated wire loads, in ngspice. Rows marked model come from the error model. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C). The whole table, one column a corner, is in the characterisation table (doc/characterisation.md), generated from the values of the same run. The calibration logic's and the drawn core's figures below are from the run of 9468b85.

| parameter | condition | figure | limit | met |
|---|---|---|---|---|
| bit errors, PRBS-7 | 10 and 500 uA, every corner; one pattern counted from 1 us after the first light, light 1.75 us after cal_done (from maximum gain) | 0 | 0 | yes |
| pulse-width distortion | 10 uA, every corner, counted and started as above | +0.03 to +0.16 ns | within 1.5 ns | yes |
| pulse-width distortion | 500 uA, every corner, counted and started as above | +0.14 to +0.82 ns | within 1.5 ns | yes |
| bit errors, PRBS-7 | 50 and 150 uA, every corner, counted and started as above | 0 | 0 | yes |
| bit errors and PWD | 10 uA, typical devices, 1.62 V, 125 C, counted and started as above | 0, +0.16 to +0.26 ns | 0, within 1.5 ns | yes |
| AGC settled within 5% of Vsw | 500 uA | not settled: the mean depth stands 4.6 to 14.0% above its own Vsw, and pulses outside 5% go on to the end of the record | 1 us | no |
| calibration time after en | every corner | 2.55 us | 3 us | yes |
| supply current | tt, 10 and 500 uA | 5.19 to 5.44 mA | 8 mA | yes |
| threshold error after calibration | ss_cold, 20 samples | -1.56 to +1.29 mV over 19 samples, 5 outside 1 mV; one sample printed no figure, its '1' level moving 0.93 mV over its last 200 ns | within 1 mV | no |
| threshold error before trim | ss_cold, 20 samples | -8.40 to +9.33 mV | reported | |
| threshold yield (model searches at DC) | ss_cold, 100 samples | 76 within 1 mV, -1.38 to +2.12 mV | 98 | no |
| input noise, 1 kHz to 200 MHz (.noise estimate) | every corner | 0.046 to 0.051 uA rms | 0.15 (stretch 0.08) | yes |
| PWD added by 100 mV, 1 MHz ripple | 10 uA | 0.04 to 0.18 ns | 1 ns | yes |
| model PWD less the transistors' | 10 uA, every corner | -0.20 to +0.02 ns | within 0.4 ns | yes |
| TIA overshoot, loop closed | 10, 100, 500 uA | 0.9 to 13.4%, 17.8% at ss_cold 100 uA | 15% | no |
| AGC control overshoot | +-20% steps | 0.007 to 2.5% | 20% | yes |
| bit errors, runs of eight '1's and eight '0's (loops bench's light, 20% steps included) | 100 uA, every corner; counted from 1 us after the first light to the end of the record, light from the dark operating point at maximum gain with the zero-trim codes held | 0 | 0 | yes |
| dummy photodiode capacitance to vdd (project row) | tt | 2.00 pF | 1.95 to 2.05 pF | yes |
| supply to tia_out - dum_out, 1 MHz, dark (project row) | every corner | 0.07 to 28.0 mV/V | 70 mV/V | yes |
| bias settled after the supply ramp | 100 ns and 100 us ramps | 0.17 us | 0.5 us | yes |
| out edges before the first light | every corner | 0 | 0 | yes |

![Eye at tt, 10 uA](curves/eye_tt_ipk_10u.png) ![Eye at ss_hot, 10 uA](curves/eye_ss_hot_ipk_10u.png)

![Eye at tt, 500 uA](curves/eye_tt_ipk_500u.png) ![Eye at ss_hot, 500 uA](curves/eye_ss_hot_ipk_500u.png)

ss_hot is the worst corner for PWD at 500 uA.

![AGC acquisition of the first 500 uA pulse at tt](curves/agc_tt_ipk_500u.png)

The first 500 uA pulse drives tia_out - dum_out 0.54 V deep at maximum gain at tt. The gate is within 20 mV of its final value 0.47 us after the first light at tt, and 0.35 to 1.15 us over the corners (channel bench, CI run of 7e0106c); above the wide-device trip it moves at half the rate.

![Input noise density at tt](curves/noise_tt.png)

![Threshold error over the threshold bench's 20 transistor samples and the yield bench's 100 DC samples, from the CI run of 50de71e](curves/threshold.png)

This histogram is from the CI run of 50de71e: in the run of 9468b85 the threshold bench printed no error for 19 of its 20 samples, and in that of 7e0106c for one of them, so the curve could not be drawn again. The threshold bench runs the real calibration in a transient, and the yield bench runs the model's searches on the channel at DC. Both are at ss_cold on the same kind of netlist.

## Calibration logic

The FSM's self-checking bench and reset test ran in Icarus with 0 failures and 0 unknowns. The stock OpenROAD flow on sky130hd placed and routed it with no violation:

| figure | slow (ss, 100 C, 1.60 V) | fast (ff, -40 C, 1.95 V) |
|---|---|---|
| worst setup slack | 43.14 ns | 44.00 ns |
| worst hold slack | 1.374 ns | 0.131 ns |

The netlist has 328 cells (fill excluded) on a core of 5237.5 um2, one netlist for both corners.

## Drawn core

| block | row on the block alone | figure on the extracted netlist | area |
|---|---|---|---|
| limiter | gain 40 dB or more | 40.14 dB at ss_hot | 4869 um2 |
| trim DAC | DNL 0.25 LSB or less | 0.0031 LSB | 53861 um2 |
| StrongARM | offset 6 mV rms or less, 20 samples at ss_cold | 3.82 mV rms | 439 um2 |

![Limiter](layout_limiter.png) ![Trim DAC](layout_trim_dac.png) ![StrongARM](layout_strongarm.png)

## Model

The error model (taurx/model.py) gives the pulse-width distortion at 10 uA from the TIA's second-order step, fitted at the gate that the AGC settles to at 10 uA, the regulated swing, the threshold error after calibration and the skew of the limiter and converter. Its figures come from block runs that the model bench makes at each corner. The threshold error is found by the yield bench's searches: the FSM's SAR, taken by the model, runs on the channel at DC, with one operating point a trial. After the release the AGC loop settles at 10 uA, vg is held there as the integrator holds it over a pattern, and the decision is found by a search of operating points on the light. The yield bench draws one mismatch sample a run and takes its SA1, SA2 and converter offsets from instances of their own. Its searches see the comparators' offsets and the DC state of the detectors, but not the true detector's error on pulses or any decision noise. The model has no noise term yet.

`make records` runs the model over PRBS-15 at each corner with the block figures of a run.

## Not met and not run

Every unmet row is listed with its figure and reason in signoff/pending, and the reasons and attempts are in the design notes. In short:

- At 500 uA the mean depth stands 4.6 to 14.0% above its own Vsw, and pulses outside 5% go on to the end of the record, so the AGC never counts as settled within 5%.
- The TIA overshoot misses 15% at one point, ss_cold and 100 uA (17.8%): tia_out rings 11 mV below its lit level 2.1 ns after the leading edge while the gate stays within 3 mV, the TIA's own step at that gate (note "AGC loop on long runs").
- The calibrated threshold misses 1 mV on 5 of the 20 samples at ss_cold, and the 100-sample DC yield is 76 against 98, its mean +0.39 mV mostly the regulated swing above Vsw after the AGC search.
- The limiter bandwidth on the extracted netlist is 164 MHz at ss_hot against 250.

Not run or not built:

- The model has no noise term, and the yield's searches no decision noise.
- PWD against peak current from 10 to 500 uA was not drawn. The model bench fits the TIA at 10 uA only; the channel runs at 10 and 500 uA, and the acquire bench at 50 and 150 uA.
- The trim DAC over every code with mismatch and the AGC over the whole input range have no model record.
- The photodiode leakage-sink loop and the missing-pulse flag are later work.

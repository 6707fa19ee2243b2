# taurx datasheet

taurx is the optical input channel of an isolated gate driver on SKY130. It takes 10 to 500 uA of peak photocurrent at 80 Mbit/s from a 2 pF photodiode whose cathode sits at vdd, and gives a CMOS data edge on `out`. A shunt-feedback TIA holds its output swing near Vsw over the whole input range with automatic gain control: a MOS device across the poly feedback resistor, driven by an active minimum detector and a slow OTA integrator. A matched dummy TIA with a MIM capacitor equal to the photodiode gives the pseudo-differential reference. A five-stage limiter with a trim DAC on its input, a differential-to-CMOS converter and two StrongARM comparators complete the channel. At every enable a calibration FSM nulls the AGC and chain offsets by two SAR searches at dark and then moves the threshold to half the regulated swing.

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
| photodiode capacitance, with 0.25 pF of pad | | 2 | pF |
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

Each trial bit is set on a rising edge of clk, strobed in the low phase and decided at the next rising edge. While cal is high both DACs carry a half-LSB current toward the lower code, so each search ends on the code nearest its null. After release the AGC returns to maximum gain in about 0.5 us.

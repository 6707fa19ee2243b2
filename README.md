# taurx

taurx is the optical input channel of an isolated gate driver on SKY130. It takes 10 to 500 uA of photocurrent at 80 Mbit/s from a 2 pF photodiode and gives a CMOS data edge on `out`. A shunt-feedback TIA with automatic gain control holds the output swing near 80 mV over the whole input range: a MOS device across the poly feedback resistor, driven by an active minimum detector and a slow OTA integrator, lowers the transimpedance as the light grows. A matched dummy TIA, loaded with a MIM capacitor equal to the photodiode and sharing the AGC gate, gives the pseudo-differential reference. A limiting chain with a trim DAC on its input, a differential-to-CMOS converter and two StrongARM comparators complete the channel. At every enable a calibration FSM nulls the AGC and chain offsets by two SAR searches at dark and then sets the threshold at half the regulated swing.

The circuits are hand-written SPICE on the kit's 1.8 V devices, res_high_po and cap_mim_m3_1, simulated in ngspice. The calibration logic is SystemVerilog, run in the channel benches through ngspice's d_cosim with Icarus.

```
            vdd                          trim[7:0]
             |                               |
   pd ---+--[TIA true ]--tia_out--+--[ limiter: Rt network, 5 stages ]--lim_p/n--[D2C]--out
         |   ^ AGC gate           |   ^ trim DAC                          |        ^ cal_done
         |   |                    |                                     [SA1]--sa_out[0]
   Cd ---+--[TIA dummy]--dum_out--+--(limiter other input)                ^ sa_clk
  2 pF       ^                    |                                       |
  to vdd     +--[AGC: minimum detector on tia_out, replica on dum_out,   [cal FSM, clk 10 MHz, en]
                 Vsw and 6-bit trim, preamp, integrator]--[SA2]--sa_out[1]
                 ^ cal (minimum gain during both searches)
```

## Results

All figures are from schematic simulations in ngspice (no layout is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C). They were taken with `signoff sim` on the benches named, and the threshold figure from the 20 samples of the first CI run, which repeated every other figure here. Each CI run writes its table to build/signoff/taurx/spec/table.md.

| row | limit | figure, worst over the corners | bench | status |
|---|---|---|---|---|
| PRBS-7 bit errors at 10 and 500 uA, after calibration | 0 | 0 at every corner | channel | met |
| pulse-width distortion at 10 uA | within 1.5 ns | +0.60 to +1.59 ns (1.59 at ss_hot) | channel | missed at ss_hot; extracted core not built |
| pulse-width distortion at 500 uA | within 1.5 ns | +0.57 to +1.47 ns | channel | met |
| AGC settled within 5% of its own Vsw | 1 us | not settled: the swing holds 12 to 20% high | channel | missed |
| calibration time after en | 3 us | 2.45 us | channel | met |
| supply current, tt | 8 mA | 5.02 mA at 10 uA | channel | met |
| out edges between en and the first light | 0 | 0 | channel | met |
| threshold error after calibration, ss_cold | within 1 mV | 7.5 to 18.6 mV over 20 samples | threshold | missed |
| input noise, 1 kHz to 200 MHz | 0.15 uA rms | 0.060 uA rms (stretch 0.08 met) | noise | met |
| PWD added by 100 mV, 1 MHz ripple | 1 ns | 1.39 ns at ss_hot, 0.70 to 1.00 elsewhere | ripple | missed at ss_hot |
| TIA overshoot, loop closed | 15% | 25.7% at ss_cold, 100 uA | loops | missed |
| AGC control overshoot after +-20% steps | 20% | 36.6% at ss_hot, 500 uA | loops | missed |
| bias settled after the supply ramp | 0.5 us | 0.17 us | startup | met |
| calibration FSM bench and reset test | 0 failures, 0 unknowns | 0, 0 | cal_logic (Icarus) | met |
| FSM through the stock flow | 0 violations, slack 0 ns or more | 0, +0.13 ns (hold) | cal_flow | met |
| threshold yield and model agreement | 98%, 0.4 ns | model not built yet | | pending |

Block figures, also schematic: limiter gain 40.5 to 55.4 dB and bandwidth 255 to 342 MHz, raw offset 2.6 mV rms (20 samples, ss_cold); trim DAC LSB 0.50 mV and DNL 0.08 LSB or less; StrongARM offset 2.0 mV rms and decision 1.22 ns or less; converter offset 3.8 mV rms and skew within 0.18 ns; Vx 0.493 to 0.511 V; half swing at 0.45 to 0.50 of the peak current at 10 uA; follower current 296 uA at ss_hot and 390 uA or more elsewhere at 500 uA, so that row misses at ss_hot. The block figures come from the block benches (limiter, trim_dac, strongarm, d2c, bias_levels, tia_dc), which feed their blocks through a source resistance of the driving stage; tia_dc, noise and headroom_tia run the whole channel with its logic pins at DC. What is still open, with its figure and reason, is listed in signoff/pending.

![Whole channel at tt, 10 uA](doc/channel_tt_10u.png)

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 125 C |
| pd | analog in | photodiode anode (cathode at vdd) |
| out | out | data, CMOS, held low until cal_done |
| clk | in | 10 MHz calibration clock |
| en | in | low resets the calibration FSM asynchronously; must stay low until the supply is valid and high during operation. Its rising edge starts a calibration of about 2.5 us |
| cal_done | out | high once both codes are applied; out follows the light from then on |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block (bias, tia, agc, limiter, trim_dac, strongarm, d2c) and the top, taurx.spice |
| rtl/ | the calibration FSM, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice testbenches, one per figure group |
| taurx/ | Python measurement code for the benches, the light pattern generator and the flow report reader |
| flow/ | the stock OpenROAD flow set-up for the FSM |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the measurement code, planted faults |

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, the SKY130A PDK in `$PDK_ROOT`, the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off tool `signoff`. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

```
make sim     # whole channel at typical, 10 uA, and a plot of light, TIA outputs and out in doc/
make test    # measurement tests, then signoff run on each configuration in signoff/, then the pending list
```

`.ci/run` installs what the project uses and runs `make test`.

# taurx

taurx is the optical input channel of an isolated gate driver on SKY130. It takes 10 to 500 uA of photocurrent at 80 Mbit/s from a 2 pF photodiode and gives a CMOS data edge on `out`. A shunt-feedback TIA with automatic gain control holds the output swing near Vsw (61 to 78 mV over the corners in the CI run of 1a948b6) over the whole input range: a MOS device across the poly feedback resistor, driven by an active minimum detector and a slow OTA integrator, lowers the transimpedance as the light grows. The integrator acts only on samples of the detector holds, taken inside a window that each decision opens while the detector is in contact with its input, and after about 1 us without a decision the loop runs free, so in the dark the gain rests at its maximum. Half of the integrator's output leaves the gate once the gate enters the range of the TIA's wide AGC device, where the swing's slope on the gate is steepest, so the loop keeps calm inside long runs at high light and keeps its full rate at 10 uA. A matched dummy TIA, loaded with a MIM capacitor equal to the photodiode and sharing the AGC gate, gives the pseudo-differential reference. A limiting chain with a trim DAC on its input, a differential-to-CMOS converter and two StrongARM comparators complete the channel. At every enable a calibration FSM nulls the AGC and chain offsets by two SAR searches at dark and then sets the threshold at half the regulated swing. Vsw is 80 units of the trim DAC's own array through four of the limiter's Rt unit resistors, so the threshold code of 80 tracks it over the corners.

The circuits are hand-written SPICE on the kit's 1.8 V devices, res_high_po and cap_mim_m3_1, simulated in ngspice. The calibration logic is SystemVerilog, run in the channel benches through ngspice's d_cosim with Icarus.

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

## Results

All figures below are from the clean-clone CI run of commit 7e0106c on this machine (8 cores, `.ci/run` with an empty HOME, SIGNOFF OPEN for taurx), except where a row names another run. Everything is schematic simulation in ngspice, with the limiter, trim DAC and StrongARM taken from their extracted layouts (Magic, capacitance only), except the rows marked model. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C). Each CI run writes its own table to build/signoff/taurx/spec/table.md, and what is open is listed with its figure in signoff/pending. The datasheet (doc/datasheet.md) gives the channel's use, its characteristics and curves from the same run.

| row | limit | figure, worst over the corners | bench | status |
|---|---|---|---|---|
| PRBS-7 bit errors at 10 and 500 uA, one pattern counted from 1 us after the first light, light 1.75 us after cal_done (from maximum gain) | 0 | 0 at every corner | channel | met |
| pulse-width distortion at 10 uA, counted and started as above | within 1.5 ns | +0.03 to +0.16 ns | channel | met |
| pulse-width distortion at 500 uA, counted and started as above | within 1.5 ns | +0.14 to +0.82 ns | channel | met |
| PRBS-7 bit errors at 50 and 150 uA, counted and started as above | 0 | 0 at every corner | acquire | met |
| the same at 10 uA with typical devices at 1.62 V and 125 C | 0 errors, within 1.5 ns | 0 errors, +0.16 to +0.26 ns | acquire | met |
| AGC settled within 5% of its own Vsw | 1 us | not settled: at 500 uA the mean depth of the counted pulses stands 4.6 to 14.0% above its own Vsw (14.0% at ss_hot), and pulses outside 5% go on to the end of the record at every corner | channel | missed |
| calibration time after en | 3 us | 2.55 us | channel | met |
| supply current, tt | 8 mA | 5.44 mA at 10 uA | channel | met |
| out edges between en and the first light | 0 | 0 | channel | met |
| threshold error after calibration, ss_cold | within 1 mV | -1.56 to +1.29 mV over 19 of 20 samples, 5 outside; one sample printed no figure, its '1' level moving 0.93 mV over its last 200 ns; before trim -8.4 to +9.3 mV | threshold | missed |
| input noise, 1 kHz to 200 MHz | 0.15 uA rms | 0.051 uA rms (stretch 0.08 met) | noise | met |
| PWD added by 100 mV, 1 MHz ripple | 1 ns | 0.18 ns at ss_hot; 0.04 to 0.15 ns elsewhere | ripple | met |
| TIA overshoot, loop closed | 15% | 17.8% at ss_cold, 100 uA, the TIA's own edge at that gate; 0.9 to 13.4% at the other 11 points | loops | missed at ss_cold, 100 uA |
| AGC control overshoot after +-20% steps | 20% | 2.5% at ss_hot, 10 uA; 0.007 to 1.6% at the other 11 points | loops | met |
| bit errors at 100 uA, runs of eight '1's and eight '0's, counted from 1 us after the first light to the end of the record, light from the dark operating point at maximum gain with the zero-trim codes held | 0 | 0 at every corner | loops | met |
| dummy photodiode capacitance to vdd, tt (project row) | 1.95 to 2.05 pF | 2.00 pF | dummy | met |
| 1 MHz supply transfer to tia_out - dum_out, dark (project row) | 70 mV/V | 28.0 mV/V at ss_hot, 0.07 at tt | dummy | met |
| bias settled after the supply ramp | 0.5 us | 0.17 us | startup | met |
| calibration FSM bench and reset test | 0 failures, 0 unknowns | 0, 0 | cal_logic (Icarus) | met |
| FSM through the stock flow | 0 violations, slack 0 ns or more | 0, +0.13 ns | cal_flow | met |
| threshold yield from 100 DC samples, ss_cold (model) | 98 passing | 76 passing, -1.38 to +2.12 mV over 100 | yield (model searches on the channel at DC) | missed |
| model PWD at 10 uA less the transistors' (model) | within 0.4 ns | -0.20 to +0.02 ns | model | met |

The threshold budget is split into lines, each with a bench of its own at every corner and a stretch row (budget_*), with figures from the same run:

| line | budget | figure over the corners | bench |
|---|---|---|---|
| 2 k LSB against Vsw, less one | 0.25% | -0.13 to +0.16% | swing_ratio |
| regulated swing less Vsw after the AGC search, DC | 0.3 mV | 0.36 to 1.83 mV | swing_ratio |
| AGC trim step at a carry less one LSB | 0.5 LSB | -0.23 to +0.67 LSB, -0.70 to +1.73 over 20 samples at ss_cold | agc_trim |
| true detector against the replica on single '1's | 0.2 mV | +3.98 to +10.58 mV | detector |
| the same on 50 ns pulses | 0.2 mV | +3.00 to +9.53 mV | detector |
| the same on a long run | 0.2 mV | -0.48 to -0.002 mV | detector |
| caught overshoot against the flat '1' level, at the threshold | 0.05 mV | 0.53 to 4.25 mV | detector |

Project rows of the same run: follower current 372 uA at ss_hot with 500 uA into pd, half swing at 0.457 of the peak current at worst, TIA headroom 15.4 mV at ss_cold, search codes at least 21 from an end of their ranges, limiter gain 40.18 dB at ss_hot, limiter tails 97 mV at 1.57 V, limiter raw offset 3.0 mV rms, StrongARM offset 3.8 mV rms and decision 1.46 ns, converter offset 3.8 mV rms and skew within 0.17 ns, trim DAC DNL 0.003 LSB, Vx 0.493 to 0.511 V, and 0.04 to 0.33 mV of SA2's kick left on the AGC preamp output at the end of a strobe (row sa2_kick_residual, limit 1.25 mV). The limiter bandwidth misses on the extracted limiter and DAC, 164 MHz at ss_hot against 250. The corner crossings and what misses there are in the note "Corner crossings".

The drawn blocks have their own configurations, each with one row on the block alone, and each ended in SIGNOFF PASS in the CI run of 7e0106c (zero DRC errors in KLayout and Magic, LVS match, row met on the extracted netlist, planted layout fault caught):

| block | row | figure on the extracted netlist | area |
|---|---|---|---|
| limiter | gain 40 dB or more | 40.14 dB at ss_hot, 43.2 dB at tt | 4869 um2 |
| trim DAC | DNL 0.25 LSB or less | 0.0031 LSB at worst | 53861 um2 |
| StrongARM | offset 6 mV rms or less, 20 samples at ss_cold | 3.82 mV rms | 439 um2 |

![Whole channel at tt, 10 uA, from the CI run of 1a948b6](doc/channel_tt_10u.png)

The three layouts, drawn by layout/render.py from the built GDS:

![Limiter](doc/layout_limiter.png) ![Trim DAC](doc/layout_trim_dac.png) ![StrongARM](doc/layout_strongarm.png)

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
| spice/ | one subcircuit a block (bias, tia, dummy_pd, agc, limiter, trim_dac, strongarm, d2c) and the top, taurx.spice |
| layout/ | one klayout.db script each for the limiter, trim DAC and StrongARM, and the PNG renderer |
| rtl/ | the calibration FSM, its d_cosim wrapper and its self-checking bench |
| benches/ | ngspice testbenches, one per figure group |
| taurx/ | Python measurement code for the benches, the error model (model.py) with its two command benches (model_bench.py, yield_bench.py) and records, the light pattern generator, the datasheet curves and the flow report reader |
| flow/ | the stock OpenROAD flow set-up for the FSM |
| signoff/ | the channel's sign-off configuration with the locked limits, one configuration of kind analog for each drawn block, the corner-crossing configuration and the pending list |
| doc/ | design review table and design notes |
| tests/ | tests of the measurement code, planted faults |

## Use

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, netgen, KLayout's Python module (`$PYTHON_EXE`, or a python3 that imports klayout), the SKY130A PDK in `$PDK_ROOT`, the stock OpenROAD flow in `$FLOW_HOME`, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off tool `signoff`. Only `SIGNOFF PASS` on the last line of `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is on the list in signoff/pending.

```
make sim        # whole channel at typical, 10 uA, and a plot of light, TIA outputs and out in doc/
make layout     # build/gds/NAME.gds for the limiter, trim DAC and StrongARM
make test       # measurement tests, then signoff run on each configuration in signoff/, then the pending list
make crossings  # each block's shortest bench at the corner crossings, outside CI
make curves     # datasheet curves in doc/curves/ from the run folders of signoff run (RUN=build/signoff/taurx)
make datasheet  # the curves and the characterisation table (doc/characterisation.md) of a run (RUN, RUN_NAME)
make records    # the model's PWD at 10 uA over PRBS-15 from the model bench's block figures of a run, outside CI
```

`.ci/run` installs what the project uses and runs `make test`.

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

RESULTS_TABLE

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

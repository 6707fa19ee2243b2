# Model bench

The row model_agreement compares the error model's pulse-width distortion at 10 uA with the channel's own. The bench is the command `python3 -m taurx.model_bench`, which runs once a corner through signoff's header and netlist. Its decks are in benches/ (model_dc.sp, model_tia_step.sp, model_chain.sp), and the command puts the header, the netlist and the run's parameters after each deck's title line.

## Block runs

We feed the model from three short runs at the corner, and take nothing from the channel run.
- The channel settles at 10 uA of DC light with the FSM pins at DC, as in benches/dc_rig.inc (cal low, loop closed). This gives the AGC gate vg, the level of dum_out and the regulated swing (dum_out - tia_out).
- A TIA pair with its gate held at vg, the true TIA on the photodiode model and the dummy on its MIM capacitors, takes a light step from 0 to 10 uA with a 1.25 ns edge. f0 and Q come from `model.second_order_fit` on the depth, taken from its level before the step.
- The limiter, trim DAC, SA1 and converter, connected as in spice/taurx.spice and fed by the bias block, see ideal sources in place of tia_out and dum_out. A DC sweep in 0.5 mV steps gives the depth at which out flips. A pattern of single bits and runs of two and seven, with the regulated swing as its depth and 1.25 ns edges, then gives the chain skew as the mean of the output width at vdd/2 less the input width at the flip level.

The trim code is 144 (the zero-trim code 64 plus 80), as in dc_rig.inc. It puts the flip near the middle of the swing at both corners run so far, and the bench fails when the flip falls outside the swing.

The threshold error after calibration comes from `calibrated_threshold` in taurx/yield_bench.py, the yield bench's searches on the channel at DC with the corner's nominal devices. The results below were taken before it was in the tree, with 0 mV in its place; with it, a DC run on the same header and cells gives +0.45 mV at tt and +0.38 mV at ss_hot, about +0.03 ns through the model.

The channel run is benches/channel.sp with ipk = 10u. ngspice does not expand $ROOT, so the command inlines every include that resolves inside the project and replaces $ROOT by the project root. It refuses an include that holds its own copy of a listed cell.

## Hazards

- The TIA step stopped with "Timestep too small" at the last time point at ss_hot when .tran had a maximum step, and at tt under Gear integration. The deck uses neither.
- The chain transient stopped at a pattern edge with the trapezoidal rule at tt, so it uses Gear, as the channel bench does.
- The DC sweep of the chain goes through gmin stepping at nearly every point at ss_cold and ff_cold, so the chain run takes 7 and 14 min there against 6 min at tt.
- An aborted run leaves a partial record that still reads, so the command fails on "Error", "aborted" and "Timestep too small" in the log as well as on the exit code.

## Results

From `signoff sim signoff/taurx.toml model --corner tt,ss_hot -j 2` and `--corner ss_cold,ff_cold -j 2` on commit f32e728, schematic with the limiter, trim DAC and StrongARM extracted. Each corner took 20 to 29 min of CPU time: about 10 s for the settled channel and the TIA step, 6 to 14 min for the chain and 13 to 16 min for the channel.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| AGC gate vg (V) | 0.940 | 0.919 | 1.128 | 0.822 |
| regulated swing (mV) | 73.41 | 69.50 | 62.81 | 78.32 |
| step depth of the TIA pair (mV) | 73.48 | 69.62 | 62.86 | 78.37 |
| f0 (MHz) | 142.4 | 150.0 | 130.7 | 153.9 |
| Q | 0.759 | 0.653 | 0.930 | 0.648 |
| flip level at code 144 (mV) | 36.25 | 35.25 | 32.75 | 37.25 |
| chain skew, mean (ns) | +0.026 | -0.101 | +0.024 | +0.054 |
| threshold error (mV) | 0, not measured | 0, not measured | 0, not measured | 0, not measured |
| model PWD, largest and smallest (ns) | +0.027, +0.025 | -0.101, -0.101 | +0.029, +0.018 | +0.054, +0.053 |
| channel PWD, largest and smallest (ns) | +0.286, +0.177 | +1.982, -1.063 | +0.450, +0.176 | +0.274, +0.110 |
| pwd_error_ns | -0.260, -0.152 | -2.083, +0.962 | -0.421, -0.158 | -0.221, -0.057 |

The row is met at tt and ff_cold, and missed at ss_hot and, by 0.02 ns, at ss_cold. At ss_hot the channel's own widths wander with the AGC limit cycle (the note "AGC loop limit cycle"), which a linear model with a fixed swing cannot follow.

With the decision at half the swing, a linear second-order TIA hardly spreads the widths at these f0 and Q (11 ps at ss_cold, where Q is highest), so the model's PWD is almost the chain skew alone until the threshold error is supplied. The channel is 0.06 to 0.42 ns wider than that at the three corners without the limit cycle. Through the model, each mV of threshold error (crossing above the midpoint) adds 0.07 ns at tt, so a few mV would cover the offset, but we have not measured it. The channel's own spread of 0.11 to 0.27 ns between its largest and smallest pulse is not in the model.

## Attempts on model_agreement

Three versions of the model were compared with the channel runs above. The block figures and the channel PWD are those of the runs on f32e728; attempts 2 and 3 were computed from them by a scratch script that is not in the tree, with the extra inputs named below.

| corner | 1: second order, decision at half the swing | 2: with the DC threshold error | 3: 2 with the TIA's static compression |
|---|---|---|---|
| tt | -0.260, -0.152 | -0.229, -0.120 | -0.191, -0.083 |
| ss_hot | -2.083, +0.962 | -2.054, +0.992 | -1.979, +1.067 |
| ss_cold | -0.421, -0.158 | -0.382, -0.119 | -0.313, -0.049 |
| ff_cold | -0.221, -0.057 | -0.229, -0.065 | -0.208, -0.043 |

- Attempt 1 is the bench as first committed, with the threshold error at 0 mV.
- Attempt 2 adds the threshold error of `calibrated_threshold` on the same header and cells, nominal devices: +0.45, +0.38, +0.51 and -0.13 mV at tt, ss_hot, ss_cold and ff_cold. This is the bench as it now stands.
- Attempt 3 also passes the light through the TIA pair's DC transfer at the settled gate before the second-order response (a DC sweep of 0 to 10 uA in 0.1 uA steps on the deck of the TIA step). Half the swing falls at 0.478, 0.456, 0.461 and 0.487 of the peak current, so the '1's widen by about 0.05 to 0.1 ns. It is not in the bench yet.

None of them follows ss_hot, where the channel's own widths spread over 3 ns with the AGC limit cycle. At the other corners the model stays 0.04 to 0.4 ns narrower than the channel, and its widest and narrowest pulse differ by under 0.02 ns against 0.11 to 0.27 ns in the channel. The rest of that spread is likely the AGC gate's pattern dependence, which a model with a fixed gate does not have.

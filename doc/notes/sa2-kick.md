# SA2 kick on the AGC preamp output

SA2 reads the AGC preamp through pre_p and pre_n, which carry 0.5 pF of MIM each. During cal the switches xks_p and xks_n put them straight on pa_p and pa_n, the 20 kOhm outputs of the second stage. The 10 kOhm series resistors of the first fix (note "SA2 kickback broke the AGC offset search") went when the second stage moved to 20 kOhm (note "SA2 settling during the AGC search"), and the kick had not been measured since. It now reaches pa_p and pa_n directly, and with them the fast release and the integrator, which both read those nodes. The integrator's gate vg is pulled to vdd by cal during both searches.

## Measurement

The bench sa2_kick runs the whole channel at dark with the FSM in Icarus, from enable at 200 ns to the end of the chain search at 2.55 us. SA2 strobes 15 times: 7 in the AGC search and 8 in the chain search, in which the AGC code stands at its result. It prints:

| figure | meaning |
|---|---|
| kick_mv | largest excursion of pa_p - pa_n within a strobe's high phase against its value 1 ns before the strobe, AGC search |
| residual_mv | pa_p - pa_n at the code change that ends the strobe, less its value before the strobe, AGC search |
| lsb_mv | one AGC trim LSB at pa_p - pa_n, from the last trial, which moves the code by exactly one step |
| flipped | AGC decisions against the sign of pa_p - pa_n before their strobe |
| smallest_input_mv | smallest magnitude of pa_p - pa_n before an AGC strobe |
| hold_kick_mv, hold_residual_mv | kick_mv and residual_mv on strobes 10 to 15, the AGC code standing for 250 ns or more; hold_residual_lsb is the latter in LSB |
| carry_mv | change of pa_p - pa_n from one strobe to the next over strobes 12 to 15, reset edge included; an upper bound, because the chain code's steps also reach the detectors through the TIA outputs |
| cm_kick_mv | rise of the common mode of pre_p and pre_n within a strobe |
| first_kick_mv, det_kick_mv, gate_kick_mv | excursions of qn - qp, det_t - det_d and vg within a strobe |
| agc_code | result of the AGC search |

The row sa2_kick_residual holds hold_residual_mv within 1.3 mV, a tenth of the smallest LSB at pa_p - pa_n over the corners (13.7 mV at ss_cold). A kick left at the end of a strobe then moves the next decision, 50 ns later, by less than 0.1 LSB.

## Results

Schematic, with the limiter, trim DAC and StrongARM from their drawn layouts, nominal devices, `signoff sim signoff/taurx.toml sa2_kick --corner C -j 1 --out build/runs/K_C` on the tree of main with this bench added (the tree of 94f6a29 less a comment); the clean-clone CI runs of 9468b85 and c653ccd printed the same four hold_residual_mv values:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| kick_mv | 56.9 | 48.0 | 51.4 | 72.4 |
| residual_mv | 4.05 | -12.6 | 10.3 | 2.07 |
| lsb_mv | 14.1 | 13.6 | 12.5 | 16.6 |
| flipped | 0 | 0 | 0 | 0 |
| smallest_input_mv | 3.36 | 6.22 | 4.37 | 1.65 |
| hold_kick_mv | 6.38 | 4.37 | 5.71 | 7.29 |
| hold_residual_mv | 0.089 | 0.093 | 0.278 | 0.023 |
| hold_residual_lsb | 0.006 | 0.007 | 0.022 | 0.001 |
| carry_mv | 0.120 | 0.088 | 0.129 | -0.128 |
| cm_kick_mv | 182 | 116 | 150 | 229 |
| first_kick_mv | 4.35 | 9.84 | 5.25 | 8.03 |
| det_kick_mv | 1.03 | 1.29 | 1.53 | 1.05 |
| gate_kick_mv | 0.55 | 1.01 | 0.84 | 0.37 |
| agc_code | 63 | 63 | 63 | 63 |

Every search ended at code 63 and no decision went against its input. The kick is met with a wide margin: 0.02 to 0.28 mV is left at the end of a strobe, 0.02 LSB at most. The row's limit is 1.25 mV, a tenth of the smallest LSB at pa_p - pa_n over the corners (12.5 mV at ss_hot).

The search figures are set by other things than the kick:
- kick_mv comes from the second strobe, where the preamp is saturated about 32 LSB from its null. That decision is far from its threshold.
- residual_mv is mostly the preamp still settling from the code step 50 ns before the strobe, about 5% of the previous step, against 0.1 mV across strobes that follow no code step.
- Just after the strobe's rise pa_p - pa_n moves by a few mV in the direction of its input, which is also that of the decision, then reverses by about 2 mV and decays within 10 to 15 ns. A spike toward the input cannot turn the decision around.
- The common mode at SA2's inputs rises by 116 to 229 mV within a strobe, and SA2 followed the sign of its input at every decision.

The bench was first written on the branch where the new AGC loop is being built; there the transient did not run at ss_hot and the operating point with every supply at zero ended in NaN at ss_cold and ss_hot. On main it runs at all four corners.

## Open

- The bench starts with the supplies at vdd and the FSM held in reset until 200 ns, where the other whole-channel benches ramp the supplies, because of the zero-supply operating point on the branch.
- The figures are for nominal devices; no mismatch samples were run.

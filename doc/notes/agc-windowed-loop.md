# Windowed AGC loop, first cut

The free-running detector and its fast integrator limit-cycle (note "AGC loop limit cycle"). The new loop refreshes both holds inside a window that each decided '1' opens, and a cascoded integrator with a gated slew drives the gate. It is built on the branch agc-loop and is not yet in the channel on main. The TIA changes that it needs (gain law, dark clamp, ringing) are on the branch agc-tia. This note gives what was run on each branch and what still fails. Every figure is from `signoff sim signoff/taurx.toml BENCH --corner C` on the schematic, with the limiter, trim DAC and StrongARM taken from their drawn layouts. The loop figures were run here on agc-loop while it was being built; the last row of the loops table and the integrator figures are the state of its commit 2082689.

## Design

- agc_detector: the decision, delayed about 2.75 ns by a stage starved from the Vx/R line, opens the window, and its fall closes it. Inside the window each hold follows its input down through the OTA's sink and up through a release that is a copy of the sink current, clamped near 1.2 uA. A refresh of about 3.5 ns at each opening adds a balanced pull-up and sink, so the hold can also rise at once. A timer of 0.72 pF, charged from a Vx/R copy and emptied by every decided '1', puts both holds in track and raises no_light.
- agc_integrator: a degenerated PMOS pair on the first preamp stage, cascoded mirrors on both output devices, and two slew comparators. The slew toward lower gain is gated by the window. Its gate lower_b also tells both detectors to refresh for as long as the gain slews down, because the gain then falls far faster than the normal release reports.

## Loop model

We sized the refresh with the loop model after giving its gain law the TIA's output range (550 mV). With an unlimited range the model asked for an infinite release while slewing, because the 500 uA swing at maximum gain was 8 V. With the range, a release of 20 V/us or more while slewing settles within 0.35 us at 10, 100 and 500 uA with no lost pulse (4 start phases). Refreshing only at the window's opening, with the slew limited to that refresh, settles in 0.68 to 0.93 us. These model changes stay on the branch until the first-cut test of the model passes with the loops bench started from the dark.

## Block figures at tt

| figure | value | target |
|---|---|---|
| window delay (detector) | 2.75 ns | 2 to 5 ns |
| integrator K (integrator, 1 uA tail, 40 kOhm) | 2.3e6 /s per V | near 4e6 |
| integrator slew toward lower gain, window open | 2.51 V/us | about 2 |
| integrator slew toward higher gain | 4.08 V/us | about 2 (row at most 4) |
| integrator slew toward lower gain, window closed | 0.005 V/us | at most 0.2 |
| integrator DC gain | 6630 | 5000 or more |
| integrator offset at the detectors | -0.04 mV | within 0.2 mV |
| integrator headroom at 1.57 and 1.62 V | -173 and -129 mV | 0 or more |
| missing_pulse at 10 uA | delay 1.80 us, no edge in PRBS-7, fall 2.3 ns | 1 to 3 us, none, 100 ns |
| budget_detector_single, _pulse, _long, overshoot gap | 6.5, 3.6, 0.02, 1.9 mV | 0.2, 0.2, 0.2, 0.05 mV |

## Loops bench at 100 uA

| version | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| helpers' merge, window release only | agc 20.1%, swing 25 mV | | | |
| refresh while slewing, 0.4 uA tail and 6 uA slew | agc 2.5%, tia 6.2% | agc 3.6%, tia 104% | agc 6.4%, tia 3.1% | agc 55%, tia 10.5% |
| 1 uA tail, 40 kOhm, 10 uA slew | agc 226%, lost pulses | agc 67%, tia 120% | not run | agc 214% |
| as above, refresh 14 uA, 0.5 pF holds | agc 25.6%, tia 7.5% | not run | not run | not run |

## What fails and why

- Edge pickup. A refresh that is a constant pull-up keeps following tia_out up its rising edge for the decision's latency, so a hold that closes while the gain slews reads too small a swing, and the integrator then raises the gain through the whole '0' run. A sink-referenced fast release (a second clamp of 14 uA in the release path) avoids that in principle, but the release then sat in its unclamped region, where the net current grows with the sink, and it tracked at about 1.75 V/us only.
- Replica charge. With the loop settled at tt and 100 uA, the replica hold steps down by about 3 mV each time the window closes and back up when it opens, while the true hold is held within 0.2 mV, because its OTA has already cut the sink on the rising edge. The integrator sees a sawtooth error whose mean depends on the pattern. A dummy switch on each hold and a slower window release (0.2 V/us, as in the model) are the next attempt.
- Acquisition from 0 V. Without a dark clamp the gate starts at 0 V, and at ss_cold the slew gives about 0.7 V/us with the window half open, so the loops bench measures the step while the loop is still acquiring. The clamp on agc-tia rests the gate at 0.23 to 0.41 V, 40 to 90 mV below maximum gain.
- Headroom. The integrator's output cascodes leave saturation at the ends of the old gate range (0.4 and 1.4 V). The TIA on agc-tia moves the working range to about 0.23 to 0.81 V, so the headroom case has to be set for that range.

## TIA on agc-tia

A gain stage on the gate (about 2.2 x (vg - Vth), from two equal resistor units), a wide device of 160/0.3 near weak inversion driven by a follower, a low-range branch one follower higher, 0.29 pF across Rf and a dark clamp (gate_clamp). The figures below are those recorded on that branch (its note "TIA gain law and gate travel", commit 7e4f95b, from tia_dc and tia_step); they were not run again here.

| corner | S at 10 / 100 / 500 uA | ratio | travel | overshoot at 10 uA | half share | follower |
|---|---|---|---|---|---|---|
| tt | 0.61 / 1.43 / 1.27 | 2.34 | 0.357 V | 0.004% | 0.466 | 526 uA |
| ss_cold | 0.44 / 1.42 / 1.24 | 3.25 | 0.359 V | 0.039% | 0.490 | 470 uA |
| ss_hot | 0.64 / 1.22 / 0.97 | 1.91 | 0.445 V | 0.005% | 0.461 | 369 uA |
| ff_cold | scratch sweep only | 2.41 | 0.306 V | 0.002% | 0.453 | not run |

Noise was 0.028 and 0.031 uA rms at ss_cold and ss_hot, and tia_headroom 70.6 mV at 1.62 V and 42.7 mV at 1.57 V. The DC gate sweeps cost 17 to 32 CPU minutes a corner and did not finish at ff_cold, so the bench needs the faster transient gate ramp (28 s, within 8 mV of the sweep at ss_hot) before it can go into CI. The step is well damped but slower than before (10 to 90% in 6.8 to 8.6 ns at 10 uA), and neither the channel nor the loops bench has been run with this TIA.

## Second round: the TIA merged in

The branch agc-loop took the TIA of agc-tia in its merge commit 6f34b65, and we then worked on the loop at tt with the loops bench (`signoff sim signoff/taurx.toml loops --corner tt --at ipk=LEVEL`, schematic, the limiter, trim DAC and StrongARM from their drawn layouts). The model was run first for the detector without a window release (`python3 -m taurx.agc_model` on the branch, TIA time constant 3 ns, refresh 3.5 ns, K 2.3e6 /s per V, e-fold 56 mV of gate, output range 550 mV, 4 start phases). With a refresh that follows the swing at 20 V/us or more while the gain slews down, it settles in 0.18 to 0.49 us at 2 V/us and in 0.49 to 1.01 us at 1 V/us, with no lost pulse and 0.3% gate overshoot. Slewing up only on no_light gives the same figures in the model. Each row of the table below is one recorded attempt.

| attempt | change | 10 uA: agc, tia, swing | 100 uA | 500 uA |
|---|---|---|---|---|
| 1 | 6f34b65 with the window release removed and slew toward higher gain only in the window or on no_light | 56.2%, 18.2%, 110 mV | 638%, 4.9%, 225 mV | 217%, 22.8%, 242 mV |
| 2 | 3e08bdb: the TIA's control-gain node at 35 fF, preamp followers at 1 uA | 11.3%, 5.0%, 120 mV | 83%, 56.7%, 105 mV | 164%, 602%, 37 mV |
| 3 | as 2, slews near 1 V/us | 7.1%, 4.0%, 112 mV | 11.2%, 34.6%, 96 mV | 6.2%, 33.9%, 95 mV |
| 4 | 9946bc1: as 3, slew toward higher gain only on no_light | 5.8%, 0.12%, 95 mV | 305%, 52.8%, 98 mV | 2934%, 58.3%, 82 mV |
| 5 | 482f6d4 (branch agc-loop-b): as 4, slews near 2 V/us | 226%, 1.8%, 95 mV | 231%, 2.7%, 51 mV | 610%, 7.8%, 55 mV |

Attempt 3 meets agc_stability at tt at all three levels and tia_stability at 10 uA only. It was not run at the other corners. No attempt regulates the swing to the corner's Vsw (about 72 mV at tt): it stands at 95 to 112 mV.

What the saved nets showed (the loops deck rerun to 2.3 to 2.6 us with the detector, window, integrator and control-gain nets saved):

- The TIA's control-gain node vgi is 105 kOhm with 0.5 pF, so it followed vg with 52 ns of lag. A slew of 2.5 V/us ran about 0.13 V of gate past the point where the swing was right. It is 35 fF in attempt 2.
- With the window closed and every switch current on the hold below 1 pA, det_t rose from 0.5415 to 0.5682 V in 90 ns, and det_d fell toward the same level. The preamp's cascode followers ran at 0.25 uA into about 0.7 pF of cascode gate, so by estimate they lagged the hold by microseconds, and their gate charge then moved the hold. They run at 1 uA on a quarter of the gate area in attempt 2.
- In attempt 3, a refresh held on by lower_b while the gain slewed down followed the trailing edge of each pulse to the dark level before the window closed. At the next window the slew toward higher gain ran for about 20 ns, which is how long the preamp took to report the refresh (its first stage is about 14 ns on qn and qp by estimate). The gain therefore rose and fell within every pulse, and that is the 34% on the TIA step.
- In attempt 4 the gate no longer cycles, but it moved by only 0.2 mV at 500 uA for a 20% step against about 12 mV expected. Both holds sat 8 to 12 mV below their inputs, and the saved window signal was high for only a few ns per pulse. The cause is not established.

Other findings on the merged branch, from the TIA DC bench on a gate ramp (branch tia-ramp, 5646702) and the headroom and SA2 benches (branch part8):
- The channel's DC operating point at 10 uA does not converge at ss_cold or ss_hot. At tt it settles at a 151 mV swing, which puts the 10 uA point on the flat top of the gain law (S ratio 138 at tt and 214 at ff_cold, against 4).
- The headroom bench's dark margin is -69.2 mV at 1.62 V and -96.5 mV at 1.57 V (ss_cold) on the detector tails xott and xotd, and its 500 uA operating point does not converge.
- The ramp version of the TIA DC bench takes 87 to 98 s at tt against 17 to 32 min for the DC sweeps, and agrees with them at tt within 1.1 mV of travel and 1.6% of S.

None of this is on main. The next attempt should make the merged channel converge at every corner first, then close the loop at 1 V/us with a detector whose hold does not follow a trailing edge.

# AGC loop model

The loop is sized with a behavioural model of its own before its transistors (taurx/agc_model.py). It steps the loop every 0.1 ns over PRBS-7 and over the loops bench's amplitude steps. Its parts are:

- a gain law, the DC swing of the true TIA against the gate at 10, 100 and 500 uA, interpolated in log swing against the gate and in log current between the levels (from the TIA pair's DC sweep, benches/agc_model_law.sp, in the command bench);
- a first-order TIA output of time constant tia_ns, and a decision at half of Vsw after latency_ns;
- a window that opens window_delay_ns after the decision rises and closes when it falls;
- a true detector whose hold, inside the window, is refreshed both ways for refresh_ns, follows deeper levels with attack_ns, and follows shallower ones at release_mv_per_us only while its input is within release_band_mv of the hold; outside the window it holds;
- a fast release, with the time constant release_ns and no slew limit, while the integrator slews toward lower gain;
- the replica on the dummy, which sees a steady level, so the held depth is the swing the preamp reads;
- an integrator with K (gate rate per volt of swing error) over +-20 mV, a slew of 2 V/us beyond it toward higher gain at any time and toward lower gain only while the window is open, and a finite DC gain;
- a gate clamped between its dark rest and the supply, and a timer that puts both holds in track when no '1' has been decided for 1 us.

It prints settle_us (first pulse to the end of the last pulse whose depth is outside 5% of Vsw, as the channel bench judges agc_settle), lost_pulses (light runs with no decided '1') and gate_overshoot_pct (the loops bench's measure on the gate averaged over each 200 ns period), each the worst over 16 start phases of PRBS-7 and over 10, 100 and 500 uA.

## What the model showed

All figures in this section are from the model alone, on the exponential law that its tests use (16 kOhm up to an onset of 0.5 V, a factor e of transimpedance every 36 mV of gate, so S = 2.2 at Vsw = 80 mV), run as `python3 -m taurx.agc_model --phases 4 NAME=VALUE ...` over four of the sixteen phases.

| variant | settle_us | lost_pulses | gate_overshoot_pct | edge_pickup_mv |
|---|---|---|---|---|
| as sized (defaults, K 4e6) | 0.36 | 0 | 0.68 | 0.16 |
| no fast release while slewing (`release_fast_mv_per_us=0`) | 2.45 | 161 | 0.68 | 0.16 |
| the same with a slew of 0.5 V/us toward lower gain | 1.14 | 0 | 0.68 | 0.16 |
| no band on the slow release (`release_band_mv=1000`) | 0.31 | 0 | 0.39 | 0.98 |
| no refresh at the window's opening (`refresh_ns=0`) | 2.45 | 295 | 6.99 | -55 |
| first cut (free-running detector, 20 mV/us droop, 70 uS into 3 pF), from the settled gate | | | 72 | |

- A hold that only follows shallower levels at a slew the edge cannot disturb (0.2 V/us) misses a gain cut made at 2 V/us of gate inside a long run. The slew then carries on, the next pulses fall under the threshold, and the loop waits for the timer (the review's case D1). The fix is a release with no slew limit while, and only while, the integrator slews toward lower gain. When a run ends during the slew the hold picks up some of the edge, which reads as a smaller swing and ends the slew early, so the error is on the safe side, and the next window refreshes the hold.
- The window closes only when the decision falls, after tia_out has already risen past half swing. A release that follows the input all the way up there takes about 1 mV of that edge into the hold. Limiting the slow release to inputs within 3 mV of the hold keeps the pickup at 0.16 mV, inside the 0.2 mV of the detector's budget line.
- A hold that is not refreshed when the window opens keeps the first pulse's deep minimum through the whole acquisition.
- The first cut's loop cycles in the model as it did on the loops bench: with the gate started at its settled value, the gate moves by 5.3 mV peak to peak at 100 uA against 0.14 mV for the new loop (test_first_cut_limit_cycles_and_new_loop_holds).

## Integrator gain against S

The sampled nature of the loop sets the integrator's gain. The detector is refreshed once per run of '1's, and the linear path acts on the held value through every '0' run, so a large K S overshoots on the loops bench's 100 ns gaps. A small K S makes the linear tail of the acquisition slow. Same model, four phases, K and the law varied:

| K (/s per V) | linear range | S 4 | S 2.2 | S 1 |
|---|---|---|---|---|
| 4e6 | +-20 mV | settle 1.34 us, 21 lost, overshoot 47% | 0.36 us, 0.7% | 0.63 us, 0.1% |
| 3e6 | +-20 mV | 0.44 us, 4.2% | 0.35 us, 0.0% | 0.76 us, 0.4% |
| 2e6 | +-20 mV | 0.35 us, 0.0% | 0.45 us, 0.0% | 1.08 us, 1.3% |
| 2e6 | +-10 mV | 0.45 us, 75% | | |

K near 3e6 /s per volt of swing error, with the linear range kept at +-20 mV, settles within 0.5 us with at most 5% of gate overshoot for S from about 1.5 to 4. The plan's 4e6 with S up to 4 overshoots in this model. S therefore has to stay within a factor of about 2.7 over 10 to 500 uA for 0.5 us of model settling, tighter than the factor of 4 of the project row, and the loops bench on transistors is the judge.

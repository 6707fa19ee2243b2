# AGC loop model

The AGC loop was sized with a behavioural model (taurx/agc_model.py) before its transistors. It steps the loop every 0.1 ns over PRBS-7 and over the loops bench's amplitude steps. Everything is in depth, the drop of tia_out below its dark level in mV, so light gives a positive depth. The model contains:

- a gain law, the DC swing of the true TIA against the gate at 10, 100 and 500 uA, interpolated in log swing against the gate and in log current between the levels (from the TIA pair's DC sweep, benches/agc_model_law.sp, in the command bench);
- a first-order TIA output that moves toward the law's swing with tia_ns;
- a decision, the depth above threshold_mv delayed by latency_ns, and a window that opens once the decision has been high for window_delay_ns and closes when it falls;
- a timer that expires when the decision has had no rising edge for timer_us;
- a true minimum detector whose hold follows deeper depths with attack_ns and shallower ones at release_mv_per_us, the latter only while the window is open or the timer has expired;
- contact, the depth within contact_mv of the hold on the shallow side, seen contact_ns late;
- the sample, asserted while the window is open and contact is seen, or while the timer has expired. The preamp's input tracks the hold only while the sample is asserted, and its output follows with preamp_ns;
- the replica on the dummy, which sees a steady level, so the held depth is what the preamp reads;
- an integrator that moves the gate at k_per_s per volt of error from run_delay_ns after the sample is asserted until it ends, and holds otherwise; its rate follows the error through a first-order lag of integrator_ns, the output mirror's pole, at all times. The error is the preamp output less Vsw, less the gate's distance from mid-range over dc_gain. The rate is clipped to slew_up_v_per_us toward higher gain (gate down) and slew_down_v_per_us toward lower gain, and the gate is clamped between gate_rest_v and gate_top_v. Above wide_gate_v only wide_share of the rate reaches the gate, as the rate schedule takes half of each output off it in the wide-device range.

A case started from the dark begins at gate_rest_v with the timer expired. A case started from a settled gate begins with the timer cleared.

| field | default | unit |
|---|---|---|
| vsw_mv | 75 | mV |
| threshold_mv | vsw_mv / 2 | mV |
| tia_ns | 2.5 | ns |
| latency_ns | 2.0 | ns |
| window_delay_ns | 3.0 | ns |
| attack_ns | 0.5 | ns |
| release_mv_per_us | 3000 | mV/us |
| contact_mv | 1.0 | mV |
| contact_ns | 2.0 | ns |
| preamp_ns | 3.0 | ns |
| k_per_s | 8.7e7 | /s per V |
| slew_up_v_per_us, slew_down_v_per_us | 5.3 | V/us |
| dc_gain | 5000 | |
| gate_rest_v, gate_top_v | 0.1, 1.8 | V |
| timer_us | 1.0 | us |
| integrator_ns, run_delay_ns | 0, 0 | ns |
| wide_gate_v, wide_share | none, 1 | V, share |

Three flags are kept for comparisons. gate_by_contact set false samples during the whole window, release_outside_window lets the hold release at any time, and free_running gives the first cut's loop (`first_cut`), with a hold that droops at droop_mv_per_us toward the depth and an integrator that is never gated (about 70 uS into 3 pF, 2 V/us).

The command prints settle_us (first pulse to the end of the last pulse whose depth is outside 5% of Vsw, as the channel bench judges agc_settle), lost_pulses (light runs with no decided '1'), gate_overshoot_pct (the loops bench's measure on the gate averaged over each 200 ns period) and the lowest and highest pulse depth in the last microsecond of the PRBS-7 records. Each is the worst over the start phases and over 10, 100 and 500 uA, and the PRBS-7 records start from the dark.

## What the model showed

All figures in this section are from the model alone. They were run as `python3 -m taurx.agc_model --phases 4 NAME=VALUE ...`, so over the first four of the sixteen phases, on the command's default exponential law: 16 kOhm up to a gate of 0.1 V, a factor e of transimpedance every 150 mV of gate, and the swing cut at 550 mV. That gives S = 0.5 at Vsw = 75 mV, near the TIA's own law. The last row uses `--onset-v 0.5 --efold-v 0.036` (S = 2.1).

| variant | settle_us | lost_pulses | gate_overshoot_pct | late depths (mV) |
|---|---|---|---|---|
| as sized (defaults) | 0.76 | 0 | 0 | 75.0 to 78.7 |
| contact ignored, hold released at any time (`gate_by_contact=0 release_outside_window=1`) | 2.45 | 24 | 0 | 75.8 to 80.9 |
| contact ignored (`gate_by_contact=0`) | 2.45 | 211 | 0 | 2.9 to 279 |
| hold released at any time (`release_outside_window=1`) | 0.60 | 0 | 0 | 75.0 to 78.7 |
| contact seen after 0.7 ns, no preamp lag (`contact_ns=0.7 preamp_ns=0`) | 0.71 | 0 | 0 | 74.7 to 76.7 |
| first cut (`free_running=1 droop_mv_per_us=20 k_per_s=2.333e7 slew_up_v_per_us=2 slew_down_v_per_us=2 preamp_ns=0`) | 2.45 | 525 | 36 | 0.0 to 0.1 |
| as sized, S = 2.1 | 2.45 | 0 | 0 | 76.2 to 80.8 |

A settle_us of 2.45 means the record never settled. The run with all sixteen phases gives the same figures as the first row.

- Contact gating is what keeps the regulation. Without it the integrator reads a hold that has not yet come down after a gain cut, so it cuts the gain further, the pulses fall under the threshold and the loop waits for the timer. Releasing the hold at any time shortens that wait but still loses pulses, while with contact gating the release outside the window does no harm.
- The regulated depth sits above Vsw. The sample stays asserted for contact_ns after contact is lost at the end of a run, and the hold releases 3 mV/ns inside the window, so the preamp takes in a hold up to 6 mV too shallow. The preamp's lag then carries that value into the start of the next sample. The loop balances this by running deeper, so the late pulses reach 78.7 mV against the 78.75 mV edge of the settling band. With a contact delay of 0.7 ns and no preamp lag the late pulses stay within 74.7 to 76.7 mV. At S = 2.1 they reach 80.8 mV and settle_us is never met, so contact_ns times release_mv_per_us must be kept small.
- The first cut's hold droops at only 20 mV/us, so after the first deep pulse from the dark it keeps the gate at its top and every later pulse is lost.
- From a settled gate over PRBS-7 at 100 uA on the S = 2.1 law, the first cut's gate moves by more than 2 mV peak to peak and the new loop's by less than 5 mV, with no lost pulse. With one '1' in eight, the first cut cycles over more than 50 mV of gate and the new loop stays within 1 mV, so the new loop's movement over PRBS-7 comes from the run lengths and is not a cycle (test_first_cut_limit_cycles_and_new_loop_holds).

## The loop as built

The transistors follow the model's structure (spice/agc.spice, note "AGC acquisition from maximum gain"), with these differences, which the model does not contain:

- The release is 4 V/us, and 16 V/us while the preamp reads about 20 mV or more of error, which keeps acquisition from waiting on contact.
- The integrator starts 2.5 ns after each sample, so the preamp's lag does not carry the previous sample into the next one. This is what the model's late depths above Vsw came from.
- The integrator takes about 400 uS per volt of swing error at tt and 250 uS at ss_hot (a DC run of the channel with the gate forced at 0.93 V and the light swept from 8 to 13 uA, a scratch deck that is not committed), and about 8 uA at most. On the gate's 3.3 pF that is about 1.2e8 and 7.5e7 /s per volt.
- The gate rests at a dark clamp near 0.55 to 0.65 V, not at 0.1 V.

## Long runs
`runs_case` lights the loop from the dark with runs of eight '1's and eight '0's, as the loops bench does, and returns the bit errors counted from 1 us after the first light and the depth at the centre of every counted '1'. On a law of S = 0.75 at Vsw (16 kOhm up to 0.95 V, a factor e every 0.1 V of gate, the loops bench's slope at tt and 100 uA), with preamp_ns = 9, integrator_ns = 14, run_delay_ns = 2.5, 1.2e8 /s per volt and 4 V/us, the centre depths of the counted '1's spread from 53 to 111 mV: the loop swings inside each run, as the transistors do (note "AGC loop on long runs"). With the rate and the slew times 3.3/4.5 they spread from 64 to 86 mV, and without the two lags (integrator_ns = 0, preamp_ns = 3) from 69 to 76 mV (test_integrator_lag_swings_the_depth_inside_long_runs). These figures are from the model alone. It showed the lag as the cause, and a smaller rate as a cure that keeps the integrator's offset and mismatch. On the transistors 6 pF held the long runs but slowed acquisition enough to fail two other rows (note "AGC loop on long runs"); on this law the model did not rank 4.5 and 6 pF as the transistors do, and in scratch runs of the model (not committed) its PRBS-7 records did not show that slowing as a failure.

The rate schedule was sized here first. exponential_law with knee_v and steep_slope_v gives a law whose transimpedance falls by e every 0.4 V of gate from 0.6 V and every 0.08 V above a knee at 0.95 V, so the slope of the swing on the gate is 0.19 at the 10 uA gate (0.90 V) and 0.94 at the 100 and 500 uA gates (1.13 and 1.25 V), as the transistors' 0.1 to 0.4 and 0.8 to 1.6. With the loop of the paragraph above, wide_gate_v = 0.95 and wide_share = 0.5 narrow the centre depths inside runs of eight at 100 uA as a rate halved everywhere does, and the gate at 10 uA over PRBS-7 settles within 20 mV as soon as with the full rate, where the halved rate takes more than 100 ns longer (test_rate_schedule_calms_long_runs_and_keeps_the_low_level_settling; scratch runs of the same cases gave 63 to 84 mV of depth with the schedule against 54 to 96 mV without, and the gate at 10 uA within 20 mV 0.41 us after the first light with the schedule, as without it, against 0.62 us with the rate and slew times 3.3/6.3). These are the model's figures alone.

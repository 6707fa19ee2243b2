# CPU time of the benches

Each ngspice run is single-threaded. Since the limiter, trim DAC and StrongARM are simulated from their extracted layouts, every whole-channel run carries about 860 devices of the drawn core (525 in the DAC, 215 in the limiter, 62 in each StrongARM) against about 240 in their schematics, and the CPU time of those runs roughly tripled.

| bench | runs in a sign-off | CPU per run | how it was read |
|---|---|---|---|
| channel | 8 | about 13 min at tt | process table of the run of 8d7ad64, the machine shared |
| threshold | 20 samples at ss_cold | 5 min (298 s) at a 1 ns step | /usr/bin/time on a copy of sample 1 |
| ripple | 4 | over 40 min of wall time on a shared machine at a 0.1 ns step | time-out in the run of 8d7ad64 |
| loops | 12 | over 30 min of wall time on a shared machine at a 50 ps step; now at 0.25 ns | time-out in the run of 8d7ad64 |
| detector | 4 | 134 s for 0.8 us at a 0.1 ns step; the bench runs 3.5 us at 0.5 ns | /usr/bin/time on a shortened copy |
| tia_dc | 4 | over 30 min of wall time with 0.05 uA sweep steps; a few minutes with 0.5 uA steps | time-out, then the crossing runs |
| swing_ratio, noise, headroom_tia | 4, 4, 2 | about 1 to 2 min | |
| limiter, trim_dac, strongarm, d2c, startup, bias_levels | | seconds to half a minute; trim_dac at ff_cold about 2.5 min, because every code steps gmin | helpers' runs |

The same 0.8 us copy of the detector bench took 109 s with KLU instead of the default sparse solver, 19% less. That is not used, because it would change the solver under every row at once for a small gain.

The clean-clone CI run of 1a948b6 (`.ci/run`, this machine, 8 cores) took 4436 s of wall time, against an aim of 30 minutes (5125 s for ec3ad50). A machine with 2 cores was not measured; scaled by the cores it would take well over the 120 minutes that CI allows.

Before the drawn core, one channel run took about 4 CPU minutes at tt with the schematic DAC (11.7 before its units became fingers of shared devices), and the whole CI took 979 to 1170 s of wall time on 8 cores.

## The CI limit

The CI of 66b184a, which added the model and yield benches and the planted fault dac_bit6_half_weight, did not finish inside the 7200 s that CI allows; it was stopped after the taurx configuration had printed its verdict. The clean-clone CI of 50de71e on this machine took 7597 s (673 CPU minutes): 4308 s for the taurx spec group and 3164 s for its faults group, almost all of it the planted fault, which reruns threshold_yield's 100 samples two at a time. The yield bench cost about 61 CPU s a sample against 6 in the plan. The note "Yield bench: the searches on the channel at DC" gives the cause and the fix, which brings a sample to about 29 CPU s at -j 8 (`signoff sim` of 53cb3e3's code, 100 samples, 48 CPU minutes) with the same 100 figures. The spec group's other benches are unchanged.

The clean-clone CI of 1c11d0c (`.ci/run`, empty HOME, this machine, 8 cores) then took 5887 s of wall time and 607 CPU minutes, with exit 0: 4171 s for the taurx spec group, 1284 s for its faults group, of which the yield rerun under the planted fault took almost all, and the yield bench's 100 samples about 3100 s of run time in the spec group. The fault's 100 samples gave the same figures as before (0 of 100, -13.76 to +16.45 mV), and so did the 100 samples without it. That leaves about 22 minutes of the 120; the other benches' cost is as in the table above, and a machine with 2 cores would still take well over the limit.

The clean-clone CI of f512757 (the yield bench with remcirc, otherwise the same benches) took 6576 s with exit 0: 4577 s for the taurx spec group and 1514 s for its faults. The benches that f512757 did not touch ran 15 to 50% slower than in the run of 1c11d0c (loops 4000 against 2670 s of run time, ripple 4804 against 4154, model 6232 against 5400), so the spread between runs on this machine is large, and about 10 minutes of the 120 remain. A run a little slower than this one would not fit. The next cut in CPU time has to come from the whole-channel benches (channel, threshold, ripple, model and loops), which hold about three quarters of the spec group.

## KLU, a 0.5 ns step limit and a shorter fault

The channel bench was run at ss_hot and ss_cold with 10 uA (`signoff sim signoff/taurx.toml channel --corner ss_hot,ss_cold --at ipk=10u -j 2`, schematic with the drawn core extracted), once on a clone of 8392d9e (Sparse 1.3, 0.1 ns step limit) and once with `.option klu` and a 0.5 ns step limit, both at the same time on this machine while three more designers' runs shared it. User CPU time is from /usr/bin/time around each sim, both corners together.

| figure | ss_hot before | ss_hot after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| pwd_ns | -1.063 to +1.982 | -1.069 to +1.959 | +0.176 to +0.450 | +0.187 to +0.448 |
| latency_ns | 5.567 | 5.584 | 4.035 | 4.057 |
| vsw_mv | 67.39 | 67.32 | 60.86 | 60.83 |
| swing_mv | 70.02 | 70.08 | 73.49 | 73.54 |
| errors, cal_time_us, idd_ma | 0, 2.551, 4.909 | the same | 0, 2.551, 4.098 | the same |
| CPU of both runs | 3663 s | 1374 s | | |

No pulse width moved by more than 0.023 ns, so the same two levers went into the ripple and loops benches (ripple from a 0.1 ns, loops from a 0.25 ns step limit), and KLU into the threshold and detector benches, which already had 1 and 0.5 ns limits. The noise bench keeps the default solver, because KLU breaks .noise.

The planted fault dac_bit6_half_weight is now judged on threshold_nominal, the model's calibrated threshold at nominal devices at every corner (four yield-bench runs, 330 CPU s in all with `signoff sim signoff/taurx.toml yield --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2`), in place of the 100 samples of threshold_yield. Without the fault that row gives -0.13 to +0.51 mV over the four corners, and with the fault applied to a clone it gives -11.5 mV at ss_cold and -13.9 mV at tt. threshold_yield keeps its 100 samples in the spec group.

With these levers the clean-clone `.ci/run` of 624ec32 took 2967 s of wall time on 8 cores (exit 0, SIGNOFF OPEN for taurx, PASS for the three drawn blocks), against 5887 to 6576 s before. That meets the 60-minute limit but not the 30-minute aim.


## Per bench in the CI of 624ec32

Each run folder under build/signoff/taurx/spec of that clean-clone run holds one ngspice or command run on one thread, with eight at once on eight cores. The time of a run is read as the span of its folder's file times, from the command file written at its start to the last file written, so it is the run's wall time, close to its CPU time while no more runs than cores are active. The figures were read from the run's folders after it ended; they are not ngspice's own CPU counters.

| bench | runs | sum, min | longest run, min |
|---|---|---|---|
| threshold | 20 | 55.6 | 3.0 |
| model | 4 | 55.1 | 19.9 |
| yield | 104 | 49.9 | 0.9 |
| limiter | 26 | 38.7 | 2.4 |
| channel | 8 | 35.8 | 5.1 |
| ripple | 4 | 28.1 | 7.3 |
| loops | 12 | 22.5 | 2.2 |
| tia_dc | 4 | 11.7 | 6.5 |
| strongarm | 24 | 8.1 | 0.4 |
| detector | 4 | 5.6 | 1.5 |
| trim_dac | 4 | 5.0 | 2.6 |
| swing_ratio | 4 | 2.6 | 0.9 |
| agc_trim | 24 | 2.2 | 0.1 |
| cal_flow | 1 | 1.7 | 1.7 |
| d2c | 24 | 1.7 | 0.1 |
| noise | 4 | 0.9 | 0.4 |
| startup, headroom_tia, bias_levels, cal_logic | 23 | 0.8 | 0.2 |
| all | 294 | 326.0 | |

The taurx rows took 44.2 minutes from the first run folder to the last, and the spans of the three drawn blocks' own configurations and of the planted faults add up to about 8 minutes more. The model bench's longest run (19.9 minutes, one corner) sets a floor near 20 minutes under any number of cores, so the 30-minute aim needs it cut before anything else.

## The CI of 9468b85

The clean-clone `.ci/run` of 9468b85, which adds the sa2_kick bench to the run of 624ec32 and changes no other deck or circuit, took 3907 s of wall time (exit 0, SIGNOFF OPEN for taurx, PASS for the three drawn blocks), over the 60-minute limit. Every figure that both runs print came out the same, but the run folders, read in the same way as above, took 437.8 minutes in all against 326.0: the model bench 74.5 against 55.1, the threshold bench 69.6 against 55.6, the channel 47.4 against 35.8, and each bench 14 to 59% longer. The sa2_kick bench accounts for 12.0 of the difference. No other job of ours ran on the machine during that run; the cause of the rest was not found, and the same tree was not run twice to separate the machine from the tree.

## The CI of 7e939f9 and the cuts after it

The clean-clone `.ci/run` of 7e939f9, which adds the sampled AGC loop and the acquire bench, was still running after 110 minutes; the CI of its successor e814762 (documents only) did not finish within the 7200 s that CI allows. Read from the run folders of 7e939f9 as above, the taurx rows took 834 minutes of run time against 437.8 for 9468b85: acquire 181.2 (17 runs), threshold 117.4, yield 103.1, model 89.0, channel 85.4, limiter 56.8, ripple 54.5, loops 52.5, tia_dc 30.1 (its ff_cold run had not ended after 26 minutes), sa2_kick 19.5, and 13 or less for each of the rest. A channel run took 9.1 to 12.2 minutes against 5.1 at most in the run of 624ec32, and the limiter bench, which did not change, 1.47 times as long, so the machine was slower in that run as well.

Cuts made after it, each timed on this machine with one ngspice run on one thread (ngspice's start-up file of signoff, OMP_NUM_THREADS=1) on copies of that run's decks, with the figures compared:

| cut | before | after | figures |
|---|---|---|---|
| The channel bench starts the light 1.75 us after cal_done, as the acquire bench did, and the acquire bench runs the same deck at 50 and 150 uA and at the hot, low-supply point only. At 10 and 500 uA the two benches had given the same figures at all four corners, because the gate rests at maximum gain 0.07 to 0.24 us after cal_done, before the channel's light at 0.45 us. | 25 whole-channel runs | 17, each 1.25 us longer in the dark | the same errors, PWD, swing and gate figures at 10 and 500 uA (CI run of 1636df5) |
| The limiter offset sweep runs at 2.5 mV over the 25 mV range, then at 0.25 mV across the bracket of the null alone; every point goes through gmin stepping at ss_cold | 97 s, sample 3 at ss_cold | 17 s | offset 0.146635 mV, tail margin 181.254 mV, gain 55.151 dB and 214.664 MHz, the same to the printed digit |
| The model's flip level: a 5 mV sweep, then 0.5 mV across the bracket | 554 s for the sweep at ff_cold | 82 s | flip 37.25 mV, the same |
| The model's chain pattern at a 50 ps step limit in place of 10 ps | 429 s at tt | 111 s | every output edge 6.4 to 6.5 ps later, so widths and skew move by 0.1 ps or less |
| The TIA's half-swing point: a 2.5 uA sweep, then 0.5 uA across the bracket; at ff_cold every point needs a transient operating point | 21 points | 11 points, 573 s for the whole run at ff_cold | 0.478928 against 0.478927 at tt; 0.486985 at ff_cold, where the run of 7e939f9 had not ended |

The clean-clone `.ci/run` of 1636df5 with these cuts (empty HOME, this machine, 8 cores) took 6171 s of wall time with exit 0 (SIGNOFF OPEN for taurx, PASS for the three drawn blocks): 5387 s for the taurx spec group, 131 s for its faults, and 260 s each for the trim DAC's spec and faults groups, which run after the taurx configuration. Its run folders, read as above, took 661.3 minutes against 834 for 7e939f9:

| bench | runs | sum, min | longest run, min |
|---|---|---|---|
| yield | 104 | 110.9 | 1.8 |
| threshold | 20 | 108.7 | 6.2 |
| acquire | 9 | 91.4 | 11.1 |
| channel | 8 | 89.6 | 12.6 |
| model | 4 | 59.2 | 18.9 |
| ripple | 4 | 57.5 | 16.3 |
| loops | 12 | 46.4 | 5.6 |
| tia_dc | 4 | 24.3 | 20.8 |
| sa2_kick | 4 | 17.0 | 4.7 |
| detector | 4 | 13.6 | 4.9 |
| limiter | 26 | 11.2 | 0.7 |
| strongarm | 24 | 10.1 | 0.5 |
| the other ten | 84 | 21.4 | 4.6 |

The tia_dc run at ff_cold started 70 minutes into the spec group and ended last, 20.8 minutes later, so it set the end of the group. The run is still over the 60-minute limit and well over the 30-minute aim; 6171 s leaves about 17 minutes of the 7200 s that CI allows. The whole-channel benches (yield, threshold, acquire, channel, model, ripple, loops) hold 85% of the run time.

## The integrator on 6 pF
The clean-clone CI of 043daf5, with the AGC integrator on 6 pF, took 3820 s of wall time (478 CPU minutes in all, `time` on `.ci/run`) and failed two rows, so that attempt was left out (note "AGC loop on long runs"). Its taurx spec group took 3605 s. The whole-channel transients took fewer CPU minutes than on 3 pF; why was not looked into, and the per-bench times of that run were not read.

The clean-clone CI of d992e60 (the circuits of 1636df5 with the dummy bench and the loops count added; `.ci/run`, empty HOME, 8 cores) took 4870 s of wall time and 558 CPU minutes, with exit 0; its taurx spec group took 4271 s. That is still over the 60-minute limit.

## The rate schedule
The clean-clone CI of 7e0106c (the dummy photodiode at 2 pF and the AGC's rate schedule; `.ci/run`, empty HOME, 8 cores) took 5848 s of wall time and 661 CPU minutes (`time` on `.ci/run`), with exit 0; its taurx spec group took 5190 s, 16 minutes more than in the CI of d992e60. Summed from the run folders' file times (the start of each run's command to the last write of its log, so wall time on the shared cores, the model and yield commands not counted), the ngspice runs took 487 minutes against 400 in the CI of d992e60: channel 110 against 57, threshold 126 against 84, acquire 83 against 91, ripple 49 against 47 and loops 36 against 44. Whether the schedule's switching makes the channel and threshold transients take more steps was not looked into.

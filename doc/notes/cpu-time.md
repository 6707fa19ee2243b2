# CPU time of the benches

Each ngspice run is single-threaded. The figures below are the CPU time of one run at tt unless stated, read from the process table while six to nine runs shared the eight cores of this machine. They are rounded, and the longer ones are likely high because the cores were oversubscribed at times.

| bench | runs in a sign-off | CPU per run | note |
|---|---|---|---|
| channel | 8 (2 levels at 4 corners) | about 7 min at tt with the trapezoidal rule, 11 min at ff_cold with Gear | 5.9 us of simulated time |
| ripple | 4 | about 12 min | 7.45 us |
| threshold | 20 samples at ss_cold | about 6 min | 6.5 us |
| loops | 12 | 2.3 to 2.5 min | |
| tia_dc | 4 | about 3 min | whole channel at DC, then a sweep of a TIA copy |
| strongarm | 4, and 20 samples at ss_cold | 16 s | |
| limiter | 4, 2 at ss_cold for the headroom, 20 samples at ss_cold | 6 to 9 s | |
| trim_dac | 4 | 7 to 11 s | |
| d2c | 4, and 20 samples at ss_cold | 5 to 6 s | |
| startup | 16 | 2 to 4 s | |
| noise, headroom_tia | 4, 2 | 3 s, under 1 min | whole channel at DC |
| bias_levels | 4 | 1 s | |
| cal_logic | 1 | under 1 s | Icarus |
| cal_flow | 1 | about 2.5 min | stock OpenROAD flow |

Before the trim DAC's units became fingers of shared devices, one channel run took 11.7 CPU minutes at tt with the trapezoidal rule, against about 7 now. The threshold bench, with its 20 samples, is the largest share of a sign-off.

The first whole CI run (`.ci/run` on a clean clone, this machine, 8 cores) took 979 s of wall time, of which the spec check took 970 s. That run had tia_dc, noise and headroom_tia on the TIA pair alone, which took seconds. The second run, with those benches on the whole channel, took 1170 s, of which the spec check took 1162 s. A machine with 2 cores has not been measured. Scaled by the cores it would need a little over an hour, inside the 120 minutes that CI allows.

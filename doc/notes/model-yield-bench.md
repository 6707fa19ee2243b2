# Yield bench: the searches on the channel at DC

The threshold_yield row needs 100 mismatch samples at ss_cold. The threshold bench runs the whole calibration in a transient and costs about 4 CPU minutes a sample, so the yield bench works at DC instead. For each sample, taurx.yield_bench:

- finds the SA1, SA2 and converter offsets on instances of their own in a short transient (benches/yield_offsets.sp), drawn from the same mismatch as those in the channel;
- builds the channel without its logic buffers and comparators, its trim and cal nets driven by sources, in one ngspice in pipe mode;
- runs the model's SAR (model.sar) on it, AGC first with cal high and the chain at its reset code, then the chain, each trial one operating point, and SA high (input above its offset) clearing the bit as the FSM does;
- adds the threshold code, releases cal and finds the light at which the converter input crosses the converter's offset, by bisection and then regula falsi;
- prints error_mv, the TIA difference there less the midpoint between dark and 10 uA, and passed.

## What failed first

- Each trial as its own `op` in the whole channel took about 10 s, with gmin stepping every time.
- A DC sweep of the trim code through B-sources, to visit every code in one analysis, was no faster. Every sweep point fell back to gmin stepping, even on a smooth light sweep and with ramped code bits, and itl2 = 2000 made it slower (6 min for 9 points). Bias and TIA alone converge directly. With the limiter and trim DAC, or with the AGC, each point needs gmin stepping.
- Without the logic buffers and comparators an operating point takes about 2 s. The comparators' inputs and the clock and cal_done nets then keep only capacitors, so each gets 1 GOhm to vss, and the singular-matrix warnings stop.

A sample now takes about 53 CPU seconds (24 operating points and a 410 ns offset transient; 3 min 30 s of CPU for 4 samples in `signoff sim` at ss_cold on 84f1ab7), against 10 s in the plan's cost table. The timings above come from single decks run by hand on the header and cells of that sim's sample 1.

## What the bench does not see

- The detectors see a DC level, so the difference between the true detector on pulses and the replica on a level (the budget_detector rows, up to several mV) does not enter. The threshold bench, which runs the real calibration and a 10 uA square wave, does include it.
- The SA offsets come from their own instances, so they are the same distribution as the channel's comparators, not the same devices.
- The searches take no decision noise. The offset run's 1 mV steps at the comparator inputs are a few tens of uV at the TIA output.

## Review findings not mended

- SA2 and the converter are measured with a 5 kOhm source at 0.475 V common mode, as on the strongarm bench, not behind the preamp's 20 kOhm and 0.5 pF or the limiter's own output.
- The DC channel drives the trim and cal nets from ideal sources in place of the kit buffers, which carry no DC current, and puts 1 GOhm on four nets left with capacitors only.

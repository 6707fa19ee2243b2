# Yield bench: the searches on the channel at DC

The threshold_yield row needs 100 mismatch samples at ss_cold. The threshold bench runs the whole calibration in a transient and costs about 4 CPU minutes a sample, so the yield bench works at DC instead. For each sample, taurx.yield_bench:

- finds the SA1, SA2 and converter offsets on instances of their own in a short transient (benches/yield_offsets.sp), drawn from the same mismatch as those in the channel; this second ngspice runs beside the channel's first operating points, which do not need the offsets yet;
- builds the channel without its logic buffers and comparators, its trim and cal nets driven by sources, in one ngspice in pipe mode;
- runs the model's SAR (model.sar) on it, AGC first with cal high and the chain at its reset code, then the chain, each trial one operating point, and SA high (input above its offset) clearing the bit as the FSM does;
- adds the threshold code, releases cal, lets the AGC loop settle at 10 uA, and then holds vg there through a switch, as the integrator's 3 pF holds it over a pattern;
- with vg held, finds the dark level and the light at which the converter input crosses the converter's offset, by a search on the TIA difference (first aim the middle of the dark and lit levels, then the chain's slope, then regula falsi);
- prints error_mv, the TIA difference there less the midpoint between dark and 10 uA, and passed.

## What failed first

- Each trial as its own `op` in the whole channel took about 10 s, with gmin stepping every time.
- A DC sweep of the trim code through B-sources, to visit every code in one analysis, was no faster. Every sweep point fell back to gmin stepping, even on a smooth light sweep and with ramped code bits, and itl2 = 2000 made it slower (6 min for 9 points). Bias and TIA alone converge directly. With the limiter and trim DAC, or with the AGC, each point needs gmin stepping.
- Without the logic buffers and comparators an operating point takes about 2 s. The comparators' inputs and the clock and cal_done nets then keep only capacitors, so each gets 1 GOhm to vss, and the singular-matrix warnings stop.

A sample took about 53 CPU seconds (24 operating points and a 410 ns offset transient; 3 min 30 s of CPU for 4 samples in `signoff sim` at ss_cold on 84f1ab7), against 10 s in the plan's cost table. The timings above come from single decks run by hand on the header and cells of that sim's sample 1.

## Why the bench was made cheaper, and how

The CI of 66b184a did not finish inside the 7200 s that CI allows: it was stopped after the taurx configuration had printed its verdict. In the clean-clone CI of 50de71e on this machine, with the same benches, the whole run took 7597 s and the taurx configuration 7472 s, of which 3162 s went to the planted fault dac_bit6_half_weight, which reruns the 100 yield samples two at a time, and about 6100 CPU s of the 4308 s spec group went to the yield bench. The cause was the bench's cost per sample, about ten times the plan's.

Single decks on the header and cells of sample 1 at ss_cold (`ngspice -b` with `rusage time totiter`, the netlists of that run of 50de71e) showed where an operating point's time goes:

- From scratch, a point takes about 680 Newton iterations (direct iteration fails, then dynamic gmin stepping), at about 1.75 ms an iteration; about 1000 to 1400 with cal released and the AGC loop closed. Neither KLU, bypass, rshunt, other gmin factors, source stepping alone nor a larger itl1 brought the count down.
- With every node given a .nodeset at the solution, a point takes 8 iterations, and about 0.35 s of fixed cost an analysis remains.
- From such a start Newton reaches a new point in 10 to 20 iterations when the light moves or trim bits turn on, but a trim bit turned off or any change of the AGC code fell back to gmin stepping. The nodes that a trial flips are logic: the inverters behind the trim bits sit at a rail, and Newton fails to flip a node held near its old level. Without nodesets on the nodes within 50 mV of a rail, each of the seven AGC and trim changes tried on sample 1 (bits on and off, both searches) converged in about 15 iterations.
- With cal released and the AGC loop closed, every point needed gmin stepping from each start tried: from scratch, from the point with cal high, and from the previous point of a DC light sweep in 0.1 uA steps.

So the bench now makes one point from scratch at the first AGC trial, restarts from it, and runs all fifteen trials from there. After the release the loop settles at 10 uA in one point from scratch; vg is then held there and the bench restarts again for the dark level and the decision search. A restart writes the point to an ASCII raw file, turns the node voltages away from the rails into .nodeset lines and loads the deck again (about 2 s). It frees the circuit in use first (remcirc): with each load kept, a sample's ngspice grew to 1.95 GB, and two 100-sample `signoff sim` runs side by side on this 23 GB machine had samples killed for memory; with remcirc a sample peaked at 0.69 GB (4 samples, same figures). The nodesets only start Newton, which converges to the same solution. Holding vg is what a pattern does, since the integrator is far slower than a bit; with the loop closed at DC, every light below the lit level railed the gain instead. The dark level and the crossing are read as TIA differences, which the gain hardly moves. On samples 1 to 4 at ss_cold, against the same samples in the clean-clone CI of 50de71e (from scratch, 1 mV offset steps, loop closed through the search), the AGC and chain codes are unchanged and error_mv differs by at most 0.25 uV, all changes together, and the 100 samples give the same 50 passing and the same range, -1.2136 to +4.1127 mV. These four samples and the 100 were run on the code of 53cb3e3. On the model bench's nominal points from that CI's folders, calibrated_threshold of 53cb3e3 moves from 0.451815 to 0.451900 mV at tt and from 0.383 to 0.368 mV at ss_hot.

The offset transient now strobes 20 times in 2 mV steps instead of 40 in 1 mV steps (6.2 against 12.4 CPU s, sample 1 of the CI of 50de71e). That moves a found SA offset by up to 1 mV at the comparator, about 10 uV at the TIA behind the limiter and 50 uV behind the preamp. The converter's triangle now spans 200 ns instead of 400; on that sample its offset moved from 2.532 to 2.525 mV, and the shift of the model bench's threshold at ss_hot above may come from it at the slowest converter, which was not separated.

| version | wall time, 4 samples in parallel | CPU, 4 samples with signoff's own work |
|---|---|---|
| 66b184a | 71.5 s | 248 s |
| decision search on the TIA difference, offsets beside the channel, 2 mV steps (a working copy, not committed) | 54.5 s | 210 s |
| and every search trial from nodesets away from the rails, vg held for the decision (53cb3e3) | 26.2 s | 101 s |

All rows are `signoff sim signoff/taurx.toml yield --corner ss_cold --samples 4` on this machine. Per sample the channel now takes about 18 s: the load 1.5 s, the first point 1.3 s, two restarts 2 s each, fifteen trials and seven or eight decision points at about 0.4 s each (mostly a fixed cost of each analysis), and the settled lit point 2.6 s. All 100 samples took 6 min 46 s of wall time and 48 CPU minutes in `signoff sim` at -j 8 (53cb3e3), against 7 min 56 s and 57 CPU minutes for a working copy with the chain restart alone.

## What the bench does not see

- The detectors see a DC level, so the difference between the true detector on pulses and the replica on a level (the budget_detector rows, up to several mV) does not enter. The threshold bench, which runs the real calibration and a 10 uA square wave, does include it.
- The SA offsets come from their own instances, so they are the same distribution as the channel's comparators, not the same devices.
- The searches take no decision noise. The offset run's 2 mV steps at the comparator inputs are a few tens of uV at the TIA output.

## Review findings not mended

- SA2 and the converter are measured with a 5 kOhm source at 0.475 V common mode, as on the strongarm bench, not behind the preamp's 20 kOhm and 0.5 pF or the limiter's own output.
- The DC channel drives the trim and cal nets from ideal sources in place of the kit buffers, which carry no DC current, and puts 1 GOhm on four nets left with capacitors only.
- vg is held through an ideal switch from an ideal source at its DC value at 10 uA, in place of the integrator's 3 pF. Where the loop limit-cycles on a pattern (note "AGC loop limit cycle"; agc_stability is pending), the gate the decision sees on the channel differs from the held one, and the bench does not see it.

These are listed in signoff/pending as yield_bench_ideal_elements.

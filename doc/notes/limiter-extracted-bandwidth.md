# Limiter bandwidth on the extracted netlist

## What fails

benches/limiter.sp with the extracted limiter and the trim DAC schematic and bench now in the tree gives f3db_mhz of 254 at tt, 243 at ss_cold, 200 at ss_hot and 293 at ff_cold, against 250. The schematic limiter (with nf and without wire estimates) gives 330, 325, 248 and 385 MHz on the same bench.

## Cause

Magic finds 414 fF of wiring. The outputs of stages 1 to 4 carry 10 to 21 fF each against the old estimate of 5 fF. o1n and o1p carry the most (20 fF each), about half of it to s1, where their straps run over the source columns of the first pair and beside its source strap. Each stage pole is set by its bleed resistance and the capacitance on its output, so the five stages add up.

Note that the schematic figure at ss_hot had already fallen before the layout. The committed limiter schematic with the trim DAC schematic in the tree gives 214 MHz at ss_hot, against the 255 MHz of the note "Limiter bandwidth at ss_hot".

## Status

Open. The row limiter_bandwidth in signoff/taurx.toml is not met on the extracted netlist at ss_hot and ss_cold. Ways seen:

- shorter output lines and drain straps that do not cross the source columns;
- more current in the later stages, or smaller bleeds, at the cost of the gain margin at ss_hot (0.14 dB on the block bench).

benches/limiter.sp read vds and vdsat of the tails through @m probes, which do not exist in an extracted netlist. It now copies each tail and pair beside the limiter with its terminals forced to the limiter's own nets, so the margins come from the copies; at ss_cold and 1.62 V that gives 140 mV and a bandwidth of 215 MHz on the extracted limiter.

## Runs

- A scratch configuration in build/work/limiter/chain.toml (limiter layout, trim DAC schematic, kit buffers) with a copy of benches/limiter.sp without the @m probes: `signoff sim build/work/limiter/chain.toml limiter`, and the same with `--schematic`.
- build/work/limiter/chain_head.toml with the committed limiter schematic, ss_hot.

## Second round (not in place)
A second round found three losses and a limiter that meets the row at every corner, but it is not in the tree. It raises the limiter's offset row to 4.01 mV against 4 over 20 samples at ss_cold (one sample at 12.7 mV, the other 19 at 3.3 mV rms), adds about 1.14 mA to the channel (6.41 mA at tt and 10 uA), and grows the extracted limiter from 215 to 370 devices (one channel run at tt took about 30 minutes on the shared machine). On the channel bench it was run at tt and 10 uA only (0 errors, PWD +0.17 to +0.33 ns). The bench correction in it (the headroom copies' gates) is not in the tree either, so the figures in signoff/pending still come from the loaded bench.

### Cause

Three losses add up, and we measured each one on copies of the ss_hot run (ngspice on build/signoff/taurx.sim.limiter/spec/limiter/ss_hot/run.sp with the netlist edited).

- The bench itself. The copies of the first pair that read its headroom had their gates on inj_p and inj_n, so Rt drove two W 72 um pairs. Moving their gates onto copies of those nets gave 182 MHz against 163.6.
- The DAC's output cascodes. vcas came from a diode at about seven times the cascodes' current density, so the cascode sources sat at 0.46 V at ss_hot and the cascodes kept 83 mV of drain voltage. In triode they no longer hid the switch and unit capacitance on cp and cn (about 65 fF of wiring alone) from the limiter input. With ideal DAC sinks the same bench gave 255 MHz.
- The drawn wiring. The stage outputs of the old layout carried 10 to 21 fF each, and those of the first redrawn limiter (attempt 5 below) 10 to 25.5 fF, o1n the most with 10 fF of it to s1. Removing the limiter's wiring capacitors from the attempt 5 netlist raised ss_hot from 238 to 303 MHz, and halving them gave 266 MHz.

Per-stage measurements (the ratio of adjacent stage outputs) showed the input network near 530 MHz at ss_hot with the old cascodes, and the nodes o2 to o4 near 640 to 710 MHz, loaded mostly by the next pair's gates.

### Attempts

| # | change | run | ss_hot | other corners |
|---|---|---|---|---|
| 0 | as at 481794d | `signoff sim signoff/taurx.toml limiter`, extracted | 163.6 MHz, 40.18 dB | tt 221.8, ss_cold 214.7, ff_cold 258.4 MHz |
| 1 | probe gates on copies of inj_p and inj_n | copy of the run, ngspice | 182.0 MHz | tt 244.4, ss_cold 233.0 MHz (copies) |
| 2 | 1, and the DAC's Mcd at the cascode density | copy, DAC netlist edited | 226.3 MHz | |
| 3 | 2, and the cascodes at W 20 um | copy, DAC netlist edited | 229.0 MHz | |
| 4 | 3, and the limiter's stages doubled, stage 1 current doubled, old wiring kept | copy, limiter netlist edited | 261.2 MHz, 40.76 dB | |
| 5 | 4 drawn: new schematic, layout/limiter.py and layout/trim_dac.py | `signoff sim ... --corner ss_hot`, extracted | 237.9 MHz, 40.35 dB | |
| 6 | 5, and the short drain metal in the pairs | same | 246.4 MHz, 40.35 dB | |
| 7 | 6, and the DAC cascodes and Mcd at L 0.3 um, Mcw matched | same, every corner | 259.6 MHz, 40.35 dB | tt 307.5, ss_cold 292.5, ff_cold 366.1 MHz |

Rows 1 to 4 ran on copies of the ss_hot run folder, with the extracted netlist edited by hand. Attempt 4 changed the extracted devices only, so its wiring is that of the old layout. In copies of attempt 6, cascodes at L 0.5 um gave 260.1 MHz and at L 1 um 253.4 MHz, and ideal DAC sinks 274.9 MHz.

### Figures of attempt 7

From `signoff sim signoff/taurx.toml limiter --corner CORNER --samples 0` on the extracted limiter and trim DAC (attempt 7):

| corner | f3db (MHz) | gain (dB) | out_cm (V) | inj less cp (mV) | idd (mA) |
|---|---|---|---|---|---|
| tt | 307.5 | 42.23 | 0.503 | 259 | 2.49 |
| ss_cold | 292.5 | 54.57 | 0.520 | 232 | 2.34 |
| ss_hot | 259.6 | 40.35 | 0.588 | 206 | 2.46 |
| ff_cold | 366.1 | 41.58 | 0.428 | 310 | 2.52 |

The bench's sources sit at 0.6 V. In the channel the TIA outputs are about 60 mV lower at ss_hot, so the cascodes keep about 0.15 V there. A copy of the ss_hot run with the sources at 0.54 V gave 247 MHz and 39.85 dB, the gain falling with the first stage's input level, not with the DAC.


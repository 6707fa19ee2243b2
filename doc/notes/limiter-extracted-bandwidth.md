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

# StrongARM: systematic offset from one-sided crossings

The first layout that passed DRC and LVS passed strongarm_offset at 3.81 mV, but the 20 samples at ss_cold had a mean of +4.6 mV. A nominal run of the extracted netlist at ss_cold gave +2.44 mV against -0.06 mV for the schematic.

## Cause

Three pairs of nets cross the axis: the input gates in the upper row of the quad, the drains xa and xb in the same row, and the latch gates oa and ob between the two latch rows. Each crossing was drawn as two full-width tracks at different heights, for example xa at 28.41 um and xb at 27.81 um. The track nearer the gate bars coupled more to the input on its side (inn to xa 0.42 fF, inp to xb 0.14 fF), and oa and ob ended up about 0.2 fF apart.

Nominal runs on copies of the extracted netlist showed that the offset comes from the differences between the two halves and not from the total load.

| netlist, ss_cold, no mismatch | offset | decision time |
|---|---|---|
| schematic | -0.06 mV | 1.13 ns |
| extracted | +2.44 mV | 1.41 ns |
| extracted, wiring capacitors removed | -0.06 mV | 1.11 ns |
| extracted, each capacitor averaged with its mirror twin | -0.06 mV | 1.41 ns |
| as above for xa and xb only | +0.81 mV | 1.41 ns |
| as above for oa and ob only | +1.06 mV | 1.41 ns |
| as above for inp and inn only | +1.44 mV | 1.41 ns |

## Fix

Each crossing is now a twisted pair. The net from the left enters on the outer track, jogs down on met1 at the axis and contacts on the inner track, and its twin does the mirror image with its jog on met2. clkb moved off the latch gate band to make room on the axis. It now reaches the reset bars, which are joined across the axis in li, from below. The extracted nominal offset at ss_cold is -0.06 mV, equal to the schematic's. The remaining differences between the halves are in the SR latch (q and qb, about 0.3 fF), and the nominal offset is -0.31 mV at tt and -0.56 mV at ff_cold.

## Runs

`signoff run signoff/strongarm.toml`, then copies of build/signoff/strongarm/spec/strongarm/ss_cold_sample_1 with MC_MM_SWITCH=0 and the capacitors of the strongarm subcircuit edited, run with `ngspice -b run.sp` and SPICE_USERINIT_DIR set to build/signoff/strongarm/spice.

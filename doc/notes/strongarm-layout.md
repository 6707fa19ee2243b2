# StrongARM layout

The StrongARM is drawn by layout/strongarm.py (`make build/gds/strongarm.gds`) as one flat cell, mirror-symmetric about the vertical axis. From top to bottom it has four bands: the input pair in its own n-well on ts, the tail and the PMOS latch in a vdd well, the NMOS latch with the reset switches, and the clock inverter with the SR latch.

We draw every device of the right half as the mirror image of its twin on the left with the nets exchanged (xa and xb, oa and ob, inp and inn, sa and sb, q and qb). The centre devices (tail, clock inverter, input quad) are symmetric in themselves.

## Matching

- The input pair is a common-centroid cross-coupled quad. Each device (W 32 um, L 0.5 um) is split into two halves of four 4 um fingers. The lower row has inp on the left and inn on the right, and the upper row has the reverse. Both rows share ts at the axis, and each row ends in a dummy finger on ts.
- The PMOS latch (W 8 um, two fingers) and the NMOS latch (W 4 um, two fingers) are mirrored pairs. Each strip ends in a dummy finger at both sides, and the tail ends in one at both sides.
- The input gates, the drains xa and xb, and the latch gates oa and ob cross the axis as twisted pairs. Each net enters on an outer track and leaves on an inner one, and the two nets jog at the axis, one on met1 and the other on met2, so the only difference between the two halves is the jog. See strongarm-crossing-offset.md for why.
- The input pair's well is tied to ts by a tap between the two rows.

## Ports

| port | layer | place |
|---|---|---|
| vdd | met1 | rails at the bottom and above the PMOS latch, joined by met2 at both edges |
| vss | met1 | rail between the NMOS latch and the logic |
| inp, inn | met2 | verticals at the left and right edges of the input pair |
| clk | met2 | bottom edge, on the axis |
| q | met1 | q track of the SR latch |

## Results

From `signoff run signoff/strongarm.toml` on the extracted netlist, except where stated.

| item | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS (netgen) | 29 devices and 6 ports match |
| area | 438.66 um2 (14.6 um by 30.0 um) |
| extracted devices | 62, of which 14 are dummy fingers |
| wiring capacitance | 75.99 fF |
| offset at ss_cold, sigma of 20 samples | 3.82 mV (limit 6) |
| decision time at ss_cold, 20 samples | 1.38 to 1.43 ns |
| CPU time of the 20-sample run | 6.9 to 7.2 min in three runs (about 21 s a sample, against about 10 s on the schematic) |

Another draw (`signoff sim signoff/strongarm.toml strongarm --corner ss_cold --samples 20 --seed 2`) gives 3.17 mV. Nominal runs of the extracted netlist (copies of signoff's run folders with MC_MM_SWITCH=0) give the following.

| corner | offset | decision time, extracted | decision time, schematic |
|---|---|---|---|
| tt | -0.31 mV | 1.02 ns | 0.79 ns |
| ss_cold | -0.06 mV | 1.41 ns | 1.04 ns |
| ff_cold | -0.56 mV | 0.71 ns | 0.55 ns |

The decision time grows by about a third with the 76 fF of wiring, which is mostly on xa, xb, oa, ob and the inputs. It stays far inside the 10 ns of strongarm_decision.

## Schematic

The schematic lost its estimated wire loads (Cw_*) and gained the four PMOS latch dummies, which LVS keeps (see strongarm-latch-dummies.md). No device size changed. LVS merges the fingers, so the schematic keeps one device for each function.

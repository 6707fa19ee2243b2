# StrongARM: offset sigma doubled after extraction

strongarm_offset read 1.97 mV on the schematic (`signoff sim signoff/strongarm.toml strongarm --corner ss_cold --schematic --samples 20`) and 3.82 mV on the extracted netlist (`signoff run signoff/strongarm.toml`). The limit is 6 mV.

## Cause

The wiring is not the cause. With the same 20 seeds and the extracted wiring capacitors removed, the sigma was 3.74 mV.

The kit draws the threshold mismatch of each device as 10.89 mV um over the square root of W L for pfet_01v8_lvt. For the 16 um2 input devices that is 2.72 mV each, or 3.85 mV for the difference of the pair, before the latch adds its share. We printed the drawn delvto of the pair devices in every sample (`print @m.xsa.NAME.msky130_fd_pr__pfet_01v8_lvt[delvto]` after an .op) and compared it with the found offset.

| netlist | pair delvto difference, sigma of 20 | offset, sigma of 20 |
|---|---|---|
| schematic, 2 pair devices | 2.64 mV | 1.97 mV |
| extracted, 16 pair fingers | 3.65 mV | 3.82 mV |

In both netlists the found offset follows the drawn difference of the pair. The extracted pair is 16 fingers with their own draws, so the same seeds give other values. The schematic's 20 samples happened to draw a narrow spread of the pair. A check with identical twin devices, at the top level and inside a subcircuit, showed independent draws, so the schematic's samples are not shared either.

## Result

The extracted figure agrees with the kit's mismatch coefficient and is the one to trust. A second draw on the extracted netlist (`signoff sim signoff/strongarm.toml strongarm --corner ss_cold --samples 20 --seed 2`) gives 3.17 mV. The margin to the 6 mV limit is therefore about 2 mV, not the 4 mV that the schematic suggested. If the limit ever needs more room, the input pair area is the lever (offset falls as the square root of the area).

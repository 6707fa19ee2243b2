# Calibration FSM counted every clock edge twice in the channel

In the first whole-channel run (channel bench, tt, 10 uA, schematic) cal_done rose 1.35 us after en instead of about 2.45 us, and the AGC search and the chain search got eight strobes instead of fourteen. The FSM alone in a deck with only its bridges and the kit buffers counted correctly.

## Cause

The adc_bridge in front of d_cosim had in_low = 0.3 vdd and in_high = 0.7 vdd. While clk ramped through that band the bridge passed an unknown state, and Verilog takes both 0 to x and x to 1 as rising edges. In the channel the simulator placed a time point inside the 0.5 ns edge on most cycles, so each cycle gave two posedges at the same time. A monitor in a debug copy of the cosim wrapper printed two `posedge clk` lines for each clock edge.

## Fix

Both thresholds of the bridge are vdd/2, so no unknown state reaches the RTL. The monitor then printed one posedge for each edge and cal was asserted at the third edge after en, as the RTL bench expects.

# Bias: mismatch spread of vx

With 20 mismatch samples at tt, the first working cut gave vx = 0.502 V with a spread of 22.8 mV rms (4.5%) and ix a spread of 0.85 uA rms, which would use up half the corner allowance of vx in one sigma.

## Cause

The devices that set vx were small (L = 1 um):

- the core pair, whose threshold difference adds directly to the 70 to 80 mV across Rs and moves the core current, hence the PTAT share of vx,
- the copy that carries the PTAT share into the ix master,
- the ix master and the copy into Rx, whose ratio scales vx directly.

## Fix

The core, the PTAT copy, the Vgs bias copy and every ix and ib mirror were made four times larger in area at the same W/L (L = 2 um), and Rs, R1 and the PTAT copy were retuned. The spread is now 11.3 mV rms (2.3%) for vx and 0.43 uA rms for ix. The larger devices also moved the start-up margin (see the note "Bias: start-up device left on after the core had started").

## Run

benches/bias_levels.sp, tt, 20 samples, schematic.

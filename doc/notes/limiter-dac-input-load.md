# Limiter bandwidth lost to the trim DAC's drain capacitance

## What failed

With the trim DAC attached at inj_p and inj_n, f3db_mhz fell from 303 (limiter with ideal current sinks) to 222 at tt.

## Cause

Every on switch connects its bit's unit drains to the limiter input. With 383 units (255 binary plus 128 fixed) about 150 to 200 fF hangs on each input node, and the 128 fixed units sat on inj_n alone. Against Rt plus the 100 Ohm source (about 1.1 kOhm) this adds a pole near 400 MHz and makes the two inputs unequal.

## Fix

A cascode (nfet_01v8, W 10 um, L 0.15 um) on each side of the DAC now sits between the switches and inj_p or inj_n. Only the cascode drain is seen by the limiter input, and both inputs see the same load. f3db_mhz returned to 281 at tt. The first cascode bias (a long diode) left the cascode close to triode at ss_hot, and its later fix is in the note "Limiter bandwidth at ss_hot".

## Runs

- benches/limiter.sp, tt, schematic (222 MHz before, 281 MHz after the cascodes).

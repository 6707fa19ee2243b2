# StrongARM: sa, sb and clkb open in the first extraction

The first `signoff extract signoff/strongarm.toml strongarm` found the gates of both NAND latches and the tail unmatched. The SR latch inputs sa and sb and the clock inverter output clkb were each split into an NMOS part and a PMOS part.

## Cause

These outputs cross the gap between the NMOS and PMOS rows of the logic in li. The li line was drawn from the edge of one diffusion to the edge of the other. The li of a contacted column ends 0.08 um beyond its outermost licons, which are centred in the diffusion, so on the inverters and the clock inverter (W 0.5 to 1.26 um) it stops 0.085 to 0.125 um short of the diffusion edge. The line and the column did not touch. The NAND outputs, at W 1 um, happened to overlap.

## Fix

The li line now runs 0.3 um into both diffusions, so it overlaps the column li. The extraction then matched except for the latch dummies (strongarm-latch-dummies.md).

# Corner crossings

The four sign-off corners tie slow devices to high resistors and capacitors and fast devices to low ones, and put each process at one end of the supply and temperature ranges. The specification allows every combination of 1.62 to 1.98 V, -40 to 125 C and every process and passive corner, so before the corners count as closed we ran each block's shortest bench once, outside CI, at the crossings those ranges allow. Every figure below is from one nominal run (no mismatch), and each section says whether it comes from the schematic or the extracted netlist.

## Corners

| corner | devices | supply | temperature | res and cap | crossing |
|---|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical | reference |
| ss_cold | ss | 1.62 V | -40 C | high | slow and cold at the low supply (also a sign-off corner) |
| ff_hot | ff | 1.62 V | 125 C | low | fast devices, hot, at the low supply |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low | slow devices with low passives |
| ss_lowrc_hot | ss | 1.62 V | 125 C | low | slow devices with low passives |
| ff_highrc_cold | ff | 1.62 V | -40 C | high | fast devices with high passives |
| ff_highrc_hot | ff | 1.62 V | 125 C | high | fast devices with high passives |

ff_hot keeps the low passives of ff_cold, so it crosses only supply and temperature. ff_highrc_hot is the same point with the passives flipped.

The two passive crossings were run at the low supply and at both temperature ends, because the worst end differs between blocks and, for the bias block, is not known in advance:

- Bias. Vx is Rx times a Vgs/R1 term, which falls with temperature, plus a copy of the core current, which rises with it and falls as the resistors rise. Slow devices with low resistors push both terms up, fast devices with high resistors push both down, and temperature moves them apart. The stacked Vgs devices lose headroom at the low supply.
- Start-up. The kick has the least drive at the low supply. The startup row sets the temperature itself (-40 and 125 C), so each passive crossing is one case with both ends.
- Limiter. At the sign-off corners the gain is lowest hot, where the clamps conduct most, the bandwidth is lowest hot with high resistors and capacitors, and the tails are tightest cold at the low supply.
- Trim DAC, StrongARM and converter. Their headroom and drive are smallest at the low supply. The converter takes its current from the bias block's constant-gm core, which falls with high resistors.
- TIA and AGC. Headroom is smallest cold at the low supply, the follower current (a multiple of Vx/R) is lowest hot with high resistors, and the noise is highest hot.

Fast devices with high passives at 1.98 V and -40 C (ff_cold with its passives flipped) were not run. The high supply adds headroom to every block, and it raises gain and peaking, which only the loops and channel benches judge, and these are not part of this set.

## Runs

Configuration signoff/crossings/crossings.toml lists the cells and benches of signoff/taurx.toml as they stood in the work tree, with the corners above and no rows. At the time of the runs that work tree gave the limiter, trim DAC and StrongARM a layout key, so every bench that holds one of these three ran on its netlist extracted by Magic (capacitance only). The exception is the limiter bench at d7a6192, which probed the limiter's devices by name, so it ran with --schematic.

```
C=tt,ss_cold,ff_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
L=ss_cold,ff_hot,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot
signoff sim signoff/crossings/crossings.toml bias_levels --corner $C -j 2
signoff sim signoff/crossings/crossings.toml startup --corner $C --at ramp=100n,100u --at temp=-40,125 -j 2
signoff sim signoff/crossings/crossings.toml limiter --corner tt --schematic -j 2
signoff sim signoff/crossings/crossings.toml limiter --corner $L --at vdd=1.62,1.57 --schematic -j 2
signoff sim signoff/crossings/crossings.toml limiter --corner tt -j 2
signoff sim signoff/crossings/crossings.toml limiter --corner $L --at vdd=1.62,1.57 -j 2
signoff sim signoff/crossings/crossings.toml trim_dac --corner $C -j 2
signoff sim signoff/crossings/crossings.toml strongarm --corner $C --samples 0 -j 2
signoff sim signoff/crossings/crossings.toml d2c --corner $C --samples 0 -j 2
signoff sim signoff/crossings/crossings.toml tia_dc --corner ff_highrc_cold,ff_highrc_hot -j 2
signoff sim signoff/crossings/crossings.toml tia_dc --corner tt,ss_cold,ff_hot,ss_lowrc_cold,ss_lowrc_hot -j 2
signoff sim signoff/crossings/crossings.toml headroom_tia --corner tt -j 2
signoff sim signoff/crossings/crossings.toml headroom_tia --corner $L --at vdd=1.62,1.57 -j 2
signoff sim signoff/crossings/crossings.toml noise --corner $C -j 2
signoff sim signoff/crossings/crossings.toml swing_ratio --corner $C -j 2
```

Each command runs two ngspice processes at a time. The second pair of limiter commands ran on the extracted limiter, after commit 8d7ad64 let the bench read margins from an extracted netlist (see Limiter).

The blocks outside the TIA and AGC were run at commit d7a6192 with no uncommitted change under spice/. The TIA and AGC figures are a snapshot of blocks that were still being changed. All of them are from commit 8d7ad64 with one uncommitted change under spice/, in spice/tia.spice (the follower sink at 48 times Vx/R instead of 44), and tia_dc ran with an uncommitted benches/tia_dc.sp that sweeps in 0.5 uA steps instead of 0.05 uA. A first tia_dc run at d7a6192, with an uncommitted spice/agc.spice and the 44x sink, took about 16 CPU minutes per corner because every sweep point needed gmin stepping, and it is superseded by the one below.

## Bias

bias_levels, schematic.

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| vx_v (V) | 0.499 | 0.493 | 0.500 | 0.510 | 0.524 | 0.470 | 0.472 |
| ix_ua | 20.1 | 18.1 | 22.0 | 25.1 | 23.8 | 16.8 | 15.6 |
| ix_dac_ua | 20.5 | 18.1 | 22.5 | 24.9 | 24.0 | 17.0 | 16.0 |
| ib_ua | 20.1 | 13.8 | 29.3 | 20.0 | 30.4 | 13.4 | 20.2 |
| ib_tia_ua | 20.1 | 13.6 | 29.0 | 19.6 | 30.0 | 13.4 | 20.1 |
| idd_ua | 266 | 213 | 336 | 299 | 354 | 202 | 235 |
| kick_v (V) | 0.013 | 0.009 | 0.010 | 0.006 | 0.006 | 0.016 | 0.014 |

vx_level (0.45 to 0.55 V) holds at every crossing, with 0.470 V at ff_highrc_cold the closest. The currents move further than Vx. The Vx/R currents span 15.6 to 25.1 uA and the constant-gm currents 13.4 to 30.4 uA, against 20 uA at tt, and the blocks below see these spans.

## Start-up

startup, schematic, settle_us in us. The row runs each corner at -40 and 125 C, so the cold and hot variants of a passive crossing are one case.

| ramp, temperature | tt | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| 100 ns, -40 C | 0.145 | 0.172 | 0.147 | 0.153 | 0.168 |
| 100 ns, 125 C | 0.156 | 0.170 | 0.130 | 0.111 | 0.175 |
| 100 us, -40 C | 0 | 0 | 0 | 0 | 0 |
| 100 us, 125 C | 0 | 0 | 0 | 0 | 0 |

The startup row (0.5 us) holds everywhere, and the slowest case is 0.175 us at ff_highrc and 125 C.

## Limiter

limiter, schematic (--schematic, deck at d7a6192). The crossings ran at 1.62 V and at the 1.57 V ripple trough, and tt at 1.8 V. The figures are at 1.62 V where only one is given, because the gain, bandwidth and offset moved by less than 0.15 dB, 5 MHz and 0.01 mV at 1.57 V.

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| gain_db | 43.2 | 55.9 | **21.6** | 47.7 | **34.7** | 48.6 | **21.2** |
| f3db_mhz | 331 | 325 | 372 | 425 | 359 | 310 | **245** (249 at 1.57 V) |
| tail_margin_mv, 1.62 V | 304 (1.8 V) | 140 | 5.0 | 246 | 214 | 307 | -50.4 |
| tail_margin_mv, 1.57 V | | 97 | 4.9 | 197 | 213 | 262 | -47.9 |
| offset_mv (nominal) | 0.27 | 3.28 | -2.18 | 2.52 | 1.42 | -1.34 | -2.83 |
| stage1_cm_v | 0.516 | 0.541 | 0.475 | 0.406 | 0.466 | 0.552 | 0.618 |
| out_cm_v | 0.507 | 0.525 | 0.467 | 0.404 | 0.457 | 0.540 | 0.596 |
| idd_ma | 1.31 | 1.24 | 1.33 | 1.26 | 1.32 | 1.26 | 1.32 |

The same bench on the extracted limiter and trim DAC (deck at 8d7ad64, which copies each tail and pair beside the extracted netlist to read its margin) gives gains within 0.4 dB and margins within 4 mV of the schematic. The bandwidth is lower:

| figure, extracted | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| gain_db | 43.2 | 55.9 | **21.4** | 47.6 | **34.8** | 48.5 | **20.8** |
| f3db_mhz | **222** | **215** | **249.6** | 287 | **247** | **197** | **143** |
| tail_margin_mv, 1.62 V | 304 (1.8 V) | 140 | 4.9 | 246 | 214 | 307 | -53.6 |

Rows missed at the crossings:

- limiter_gain (40 dB) at ff_hot, ss_lowrc_hot and ff_highrc_hot, by up to 19 dB. This is the largest miss of the whole set.
- limiter_bandwidth (250 MHz) at ff_highrc_hot on the schematic. The extracted netlist misses it at tt and ss_cold as well, which the note "Limiter bandwidth on the extracted netlist" already lists as open. At ff_highrc_cold and ff_highrc_hot it falls further, to 197 and 143 MHz.
- limiter_tails is held at ss_cold alone, where it keeps 97 mV at 1.57 V. At ff_hot the smallest margin is 5 mV, and at ff_highrc_hot it is -50 mV, a pair in triode.
- The project's item limiter_output_level (0.45 to 0.5 V planned) is exceeded both ways, 0.404 V at ss_lowrc_cold and 0.596 V at ff_highrc_hot.

What stopped working is the pairs' saturation at 125 C with fast devices. Each stage's output sets the next stage's gate at about the same level, so a pair keeps roughly its threshold between vds and vdsat, and the fast pfet_01v8_lvt at 125 C has the least. Copies of the schematic runs (build/signoff/crossings.sim.limiter/spec/limiter/CORNER_vdd_1.62, run with `ngspice -b run.sp` and SPICE_USERINIT_DIR set to the run's spice folder) that print every stage give:

| at 1.62 V, schematic | ss_cold | ff_hot | ss_lowrc_hot | ff_highrc_hot |
|---|---|---|---|---|
| smallest pair vds less vdsat | 547 mV (stage 2) | 5 mV (stage 2) | 214 mV (stage 2) | -50 mV (stage 1) |
| stage 2 pair gm | 911 uS | 558 uS | 645 uS | 557 uS |
| stage 2 pair gds | 67 uS | 140 uS | 68 uS | 133 uS |
| stage 2 clamp current | 0.20 uA | 1.36 uA | 0.39 uA | 5.3 uA |
| stage 2 clamp gm | 4.6 uS | 17.8 uS | 6.3 uS | 41 uS |

The bleeds load each side with about 200 uS, so at ff_hot the pair's own gds and the lost gm take most of the gain and the clamps take the rest. At ff_highrc_hot the high bleeds raise every level by about 0.13 V against ff_hot, which pushes stage 1 into triode (its gds reaches 456 uS), and the clamps conduct 5 uA each. At ss_lowrc_hot the pairs stay saturated, and the gain is lost to the low bleed resistance with hot, slow devices (gm times the bleed).

Note that the bench feeds the limiter from an ideal 20 uA, while the bias block gives 13.4 to 30.0 uA at these corners (see Bias). The same copies with Ibp and Ixp set to the bias_levels currents give 20.1 dB at ff_hot, 37.4 dB at ss_lowrc_hot and 21.6 dB at ff_highrc_hot, so the bias block does not rescue the gain. They also give 49.7 dB and an output level of 0.370 V at ss_cold, against 55.9 dB and 0.525 V with the ideal source. That difference is not a crossing, but the bench does not show it.

## Trim DAC

trim_dac, with the limiter and DAC extracted.

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| dnl_lsb | 0.0025 | 0.0026 | 0.0021 | 0.0030 | 0.0024 | 0.0028 | 0.0012 |
| inl_lsb | 0.040 | 0.043 | 0.032 | 0.048 | 0.038 | 0.042 | 0.018 |
| lsb_mv | 0.506 | 0.501 | 0.502 | 0.385 | 0.439 | 0.582 | 0.653 |
| zero_code | 63.5 | 57.4 | 68.5 | 57.4 | 60.8 | 66.4 | 68.5 |
| code64_mv | 0.24 | 3.31 | -2.26 | 2.55 | 1.41 | -1.41 | -2.94 |

trim_dnl (0.25 LSB) holds with a wide margin. The bench feeds the DAC from an ideal 20 uA sink, so its LSB follows Rt alone. In the channel the DAC current is Vx/R, so the LSB follows Vx instead (see swing_ratio). The zero-trim point moves by 6 codes either way from tt, which the search range (codes 16 to 191) covers.

## StrongARM

strongarm, extracted, nominal devices (--samples 0).

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| decision_ns | 1.02 | 1.40 | 1.11 | 1.40 | 1.46 | 1.01 | 1.11 |
| offset_mv (nominal) | -0.31 | -0.06 | -0.44 | -0.06 | -0.31 | -0.19 | -0.44 |

strongarm_decision (10 ns) holds everywhere. The comparator has no kit resistors or MIM capacitors, the extracted wiring capacitance does not follow the cap corner and the bench's 5 kOhm source resistors are ideal, so the passive corner does not reach it. ss_lowrc_cold therefore repeats ss_cold and ff_highrc_hot repeats ff_hot exactly.

## Differential-to-CMOS converter

d2c, schematic, with the bias block, nominal devices (--samples 0).

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| skew_ns | -0.129 | 0.015 | 0.039 | 0.118 | 0.149 | **-0.246** | -0.162 |
| tplh_ns | 1.60 | 1.84 | 1.76 | 1.73 | 1.91 | 1.51 | 1.80 |
| tphl_ns | 1.72 | 1.82 | 1.72 | 1.62 | 1.77 | 1.76 | 1.96 |
| offset_mv (nominal) | -0.78 | -1.19 | 3.76 | -0.65 | 1.47 | -1.96 | 1.12 |
| idd_ua | 248 | 141 | 363 | 196 | 334 | 164 | 271 |

d2c_skew (within 0.2 ns) is missed at ff_highrc_cold, by 0.046 ns. There the converter runs from 13.4 uA of the bias block (the lowest of all corners) with fast devices, and the falling output (t_PHL) is 0.25 ns slower than the rising one. At ss_cold the current is about the same (13.8 uA) but both edges slow together. The pending item d2c_skew_mismatch already spreads the skew by -0.40 to +0.10 ns over mismatch at tt, so the crossing adds to a known shortfall. The nominal offset reaches 3.8 mV at ff_hot. d2c_offset is a sigma over samples at ss_cold, so this does not enter it, and behind the 21.6 dB that the limiter keeps at ff_hot it is about 0.3 mV at the limiter input.

## TIA and AGC

tia_dc, noise and swing_ratio run the whole channel at DC with the bias block, the TIA and AGC from their schematics, and the limiter, trim DAC and StrongARM extracted.

| figure | tt | ss_cold | ff_hot | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| tia_dc.half_share | 0.478 | 0.477 | **0.446** | 0.499 | 0.465 | 0.470 | **0.427** |
| tia_dc.follower_ua | 526 | 470 | 555 | 826 | 716 | 342 | **250** |
| noise.transimpedance_kohm | 15.5 | 16.8 | 13.9 | 12.6 | 13.7 | 17.2 | 18.5 |
| noise.in_rms_ua | 0.059 | 0.056 | 0.052 | 0.058 | 0.062 | 0.051 | 0.046 |
| swing_ratio.agc_code | 64 | 63 | 66 | 63 | 63 | 66 | 67 |
| swing_ratio.k_lsb_mv | 35.9 | 30.1 | 38.3 | 28.9 | 35.4 | 33.3 | 36.3 |
| swing_ratio.vsw_mv | 71.8 | 60.1 | 76.5 | 57.8 | 70.8 | 66.7 | 72.4 |
| swing_ratio.swing_dc_mv | 73.5 | 60.8 | 98.1 | 58.3 | 73.0 | 70.0 | 90.2 |
| swing_ratio.ratio_error_pct | 0.024 | 0.035 | 0.135 | 0.057 | 0.142 | -0.113 | 0.207 |
| swing_ratio.loop_residual_mv | 1.65 | 0.62 | **21.7** | 0.58 | 2.29 | 3.31 | **17.8** |

Rows missed at the crossings:

- half_swing_share (0.45 to 0.55) at ff_hot (0.446) and ff_highrc_hot (0.427). Both are fast devices at 125 C. The nearest sign-off corner, ss_hot, gave 0.460 in the note "Wide AGC device out of gate range at ss_cold".
- follower_current (300 uA) at ff_highrc_hot (250 uA). High resistors at 125 C give the lowest Vx/R of all corners (15.6 uA in bias_levels, 0.77 of tt), below the 0.83 of tt at ss_hot that the 48x sink was sized for. The first run with the 44x sink also missed at ff_highrc_cold (274 uA), which the 48x sink now clears.
- budget_loop_residual (within 0.3 mV, a stretch row) is missed at every corner, tt included (see the note "AGC loop residual after the search"), but at ff_hot and ff_highrc_hot the regulated swing sits 22 and 18 mV (28% and 25%) above Vsw, against 3.3 mV at most elsewhere. budget_ratio (within 0.25%) holds everywhere, so the references still track and it is the loop that fails to regulate there. In the noise run the dark gate of these two corners also sits at 0.32 and 0.36 V, against 0.01 to 0.12 V elsewhere, so the loop does not reach maximum gain at dark either. We did not look further into the cause.
- noise (0.15 uA) and noise_stretch (0.08 uA) hold everywhere, the worst being 0.062 uA at ss_lowrc_hot.

headroom_tia did not run at any corner, tt included. Every run stopped with the ngspice error 'no such device or model name m.xdut.xagc.xsw.msky130_fd_pr__nfet_01v8', because the bench still lists the switch xsw, which commit d7a6192 split into xswa and xswb in spice/agc.spice. tia_headroom therefore has no figure at the crossings, nor at ss_cold. The bench must name the new devices before it can run.

## Summary

| row | limit | missed at | worst |
|---|---|---|---|
| limiter_gain | 40 dB min | ff_hot, ss_lowrc_hot, ff_highrc_hot | 20.8 dB, ff_highrc_hot, extracted |
| limiter_bandwidth | 250 MHz min | ff_highrc_hot on the schematic, every corner but ss_lowrc_cold extracted | 143 MHz, ff_highrc_hot, extracted |
| d2c_skew | within 0.2 ns | ff_highrc_cold | -0.246 ns |
| half_swing_share | 0.45 to 0.55 | ff_hot, ff_highrc_hot | 0.427, ff_highrc_hot |
| follower_current | 300 uA min | ff_highrc_hot | 250 uA |
| budget_loop_residual (stretch) | within 0.3 mV | every corner | 21.7 mV, ff_hot |
| tia_headroom | 0 mV min | no figure, the bench does not run | |

vx_level, startup, trim_dnl, strongarm_decision, noise, noise_stretch and budget_ratio hold at every crossing. Outside the rows, the limiter tails and pairs (held at ss_cold only) lose saturation at ff_hot and ff_highrc_hot, and the limiter output level leaves the planned 0.45 to 0.5 V on both sides.

Fast devices at 125 C are the crossing that breaks most. The limiter's pairs leave saturation there, the AGC loop leaves the swing 18 to 22 mV above Vsw, and the half-swing share drops below 0.45. The passive crossings mostly move the bias currents (13.4 to 30.4 uA against 20 uA), which the benches with ideal bias sources do not see.

## Since these runs

- benches/headroom_tia.sp now names the AGC devices that exist (the trim MSB, the first-stage cascodes and their followers' sinks). Its first run at ss_cold put the followers' sinks 98 mV into triode, so they now mirror a weak-inversion diode, and `signoff sim signoff/taurx.toml headroom_tia --corner ss_cold --at vdd=1.62,1.57` gives 17 mV of margin at 1.57 V (worst device the integrator's PMOS output at 500 uA). The crossings of headroom_tia were not rerun.
- The misses above are open and listed in signoff/pending (crossing_limiter_hot, crossing_tia_hot, crossing_d2c_skew). None of them is mended.

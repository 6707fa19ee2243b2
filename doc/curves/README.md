# Datasheet curves

The curves in this folder are drawn by taurx/curves.py from the run folders that signoff leaves behind. `make curves` draws all of them from the folder of a full `signoff run signoff/taurx.toml`, which is build/signoff/taurx. Each run folder is build/signoff/taurx/spec/BENCH/POINT, where POINT is the corner followed by the swept conditions (tt_ipk_10u, ss_hot_ipk_500u). `signoff sim` puts its runs in build/signoff/taurx.sim.BENCH/spec in the same way. Every picture names its corner in the title and its run folder in the footer.

The eyes, the AGC acquisition and the noise density committed now are drawn from the folders of the clean-clone CI run of 7e0106c, and the threshold histogram from those of the clean-clone CI run of 50de71e (the run of 7e0106c printed no threshold error for one of its 20 samples, so the histogram cannot be drawn from it); each was reached through a link at build/signoff/ci, which is the folder their footers name. The eyes are at tt and ss_hot, the AGC acquisition and the noise density at tt, and the threshold histogram at ss_cold.

| curve | file | drawn from |
|---|---|---|
| eye of tia_out less dum_out, 125 traces of two bits from 4.2 us | eye_CORNER_ipk_10u.png, eye_CORNER_ipk_500u.png | spec/channel/POINT/channel.txt (columns tia, dum, light) and run.sp for the corner |
| AGC acquisition, 3.1 to 4.2 us | agc_tt_ipk_500u.png | the same record (columns agc_gate, tia, dum, light) |
| input-referred noise density at dark | noise_tt.png | spec/noise/tt/noise_density.txt and transimpedance.txt, written by benches/noise.sp |
| threshold error histogram | threshold.png | spec/values.csv, with signoff/taurx.toml to find the rows of each figure |

The corners are tt and the worst one, which is ss_hot by default (`make curves WORST=ss_cold`). The threshold histogram takes threshold.error_mv (the transistor samples of the threshold bench) and yield.error_mv (the yield bench's 100 DC samples). The layouts are drawn by layout/render.py into doc/.

A curve whose input is missing, or holds a line that cannot be read, fails with a message and leaves no picture. The noise density is referred to the input point by point, by the transimpedance of an AC sweep at the same frequencies, so it is not the 1 MHz transimpedance that in_rms_ua uses.

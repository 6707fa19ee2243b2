taurx ripple: pulse widths of two pattern periods, the second with 100 mV p-p at 1 MHz on the supplies

* SUPPLIES
* The ripple starts with the second counted pattern period, on vdd and on the photodiode cathode.
vdd vdd vdd_ripple pwl(0 0 100n {vdd})
vripple vdd_ripple 0 sin(0 50m 1Meg 5787.5n)
vdd_pd vdd_pd vdd_pd_ripple pwl(0 0 100n {vdd})
vripple_pd vdd_pd_ripple 0 sin(0 50m 1Meg 5787.5n)
vdd_bench vdd_bench 0 pwl(0 0 100n {vdd})

.include benches/light_prbs7.inc
.include benches/photodiode.inc
.param enable_at = 200n
.include benches/rig.inc

.save v(out) i(vlight)
* Gear integration, because the trapezoidal rule collapsed the step to 1e-22 s at the first light
* edge at the ss corners. KLU and a 0.5 ns step limit as in the channel bench.
.option method=gear klu
.tran 0.1n 7.45u 0 0.5n

.control
run
set wr_singlescale
set wr_vecnames
let light = i(vlight)
wrdata ripple.txt v(out) light
.endc
.end

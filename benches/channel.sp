taurx channel: PRBS-7 after power-up calibration, from maximum gain after a dark spell

* SUPPLIES
* The photodiode and the bench drivers have supplies of their own so vdd carries the channel alone.
vdd vdd 0 pwl(0 0 100n {vdd})
vdd_pd vdd_pd 0 pwl(0 0 100n {vdd})
vdd_bench vdd_bench 0 pwl(0 0 100n {vdd})

* LIGHT
* cal_done rises 2.55 us after en, and the light starts 1.75 us later, once the gain is back at
* its maximum after the release of cal. The figures count one pattern from 1 us after the first light.
.include benches/light_prbs7_dark_spell.inc
.include benches/photodiode.inc
.param enable_at = 200n
.include benches/rig.inc

.save v(out) v(en) v(cal_done) v(xdut.cal) v(xdut.tia_out) v(xdut.dum_out) v(xdut.vg) v(xdut.xagc.tp) v(xdut.xagc.sa)
+ i(vlight) i(vdd)
* Gear integration, because the trapezoidal rule collapsed the step to 1e-22 s at the first light
* edge at the ss corners. KLU and a 0.5 ns step limit take about 60% off the run, with pulse widths
* within 0.03 ns of the 0.1 ns default solver run (note "CPU time of the benches").
.option method=gear klu
.tran 0.1n 7.15u 0 0.5n

.control
run
set wr_singlescale
set wr_vecnames
let light = i(vlight)
let idd = -i(vdd)
let tia = v(xdut.tia_out)
let dum = v(xdut.dum_out)
let agc_gate = v(xdut.vg)
* The Vsw current leaves the preamp's source resistors while cal is high, so the step of this
* drop at the release of cal is the sample's own Vsw.
let vsw_drop = v(xdut.xagc.tp) - v(xdut.xagc.sa)
let cal = v(xdut.cal)
wrdata channel.txt v(out) v(en) v(cal_done) cal tia dum agc_gate vsw_drop light idd
.endc
.end

taurx threshold: decision level before and after calibration against the sample's own levels

* SUPPLIES
vdd vdd 0 pwl(0 0 100n {vdd})
vdd_pd vdd_pd 0 pwl(0 0 100n {vdd})
vdd_bench vdd_bench 0 pwl(0 0 100n {vdd})

* LIGHT
* Slow triangles before and after calibration give the decision level, and the 10 MHz square
* wave from 5.7 us gives the regulated '1' level. Before calibration the AGC state is not set, so
* the first triangle goes to 40 uA and crosses the untrimmed threshold at any gain. It starts at
* 1.3 us because the trim DAC's unit gates take about 1.5 us to charge after the supply ramp.
ilight vdd_pd lsense pwl(0 0 1300n 0 1550n 40u 1800n 0 4600n 0 5100n 12u 5600n 0)
isquare vdd_pd lsense pulse(0 10u 5700n 1n 1n 49n 100n)
.include benches/photodiode.inc

.param enable_at = 1800n
.include benches/rig.inc

.save v(out) v(cal_done) v(xdut.tia_out) v(xdut.dum_out) v(xdut.lim_p) v(xdut.lim_n) i(vlight)
+ v(clk) v(sa_q1) v(sa_q0) v(xdut.cal)
+ v(fsm_a6) v(fsm_a5) v(fsm_a4) v(fsm_a3) v(fsm_a2) v(fsm_a1) v(fsm_a0)
+ v(fsm_t7) v(fsm_t6) v(fsm_t5) v(fsm_t4) v(fsm_t3) v(fsm_t2) v(fsm_t1) v(fsm_t0)
* Gear integration, because the trapezoidal rule collapsed the step to 1e-22 s at the first light
* edge at the ss corners. The step limit is 1 ns: the figures measured here are levels and crossings
* of slow ramps, and sample 1 at ss_cold gave the same codes and an error 0.1 mV apart at 0.2 ns.
.option method=gear klu
.tran 0.2n 7u 0 1n

.control
run
set wr_singlescale
set wr_vecnames
let light = i(vlight)
let tia = v(xdut.tia_out)
let dum = v(xdut.dum_out)
let limiter = v(xdut.lim_p) - v(xdut.lim_n)
let cal = v(xdut.cal)
wrdata threshold.txt v(out) v(cal_done) tia dum limiter light v(clk) v(sa_q1) v(sa_q0) cal
+ v(fsm_a6) v(fsm_a5) v(fsm_a4) v(fsm_a3) v(fsm_a2) v(fsm_a1) v(fsm_a0)
+ v(fsm_t7) v(fsm_t6) v(fsm_t5) v(fsm_t4) v(fsm_t3) v(fsm_t2) v(fsm_t1) v(fsm_t0)
.endc
.end

taurx detector: true minimum detector on pulses against the replica on a steady level

vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}

* LIGHT
* 50 ns pulses every 100 ns until the loop has settled, then single '1's every 100 ns, then one
* long run. Edges of 1 ns.
isquare vdd_pd lsense pulse(0 10u 300n 1n 1n 49n 100n 12)
ilight vdd_pd lsense pulse(0 10u 1500n 1n 1n 11.5n 100n 12)
ilong vdd_pd lsense pwl(0 0 2700n 0 2701n 10u 3500n 10u)
.include benches/photodiode.inc

.include benches/dc_rig.inc

.save v(xdut.tia_out) v(xdut.dum_out) v(xdut.xagc.smp_t) v(xdut.xagc.smp_d)
.option method=gear klu
.tran 0.1n 3.5u 0 0.5n

.control
run
* 50 ns PULSE, SINGLE '1' AND LONG RUN
* Each error is the true detector's sample, averaged over the last period, less the lowest tia_out
* of that period, against the replica's sample less dum_out, in mV. The overshoot gap is half the
* difference between the lowest tia_out of a 50 ns pulse and its flat part, so it is at the threshold.
let true_hold = v(xdut.xagc.smp_t) - v(xdut.tia_out)
meas tran tia_pulse min v(xdut.tia_out) from=1400n to=1460n
meas tran hold_pulse avg v(xdut.xagc.smp_t) from=1400n to=1500n
let replica = v(xdut.xagc.smp_d) - v(xdut.dum_out)
meas tran replica_pulse find replica at=1499n
meas tran tia_single min v(xdut.tia_out) from=2600n to=2620n
meas tran hold_single avg v(xdut.xagc.smp_t) from=2600n to=2700n
meas tran replica_single find replica at=2699n
meas tran hold_long find true_hold at=3499n
meas tran replica_long find replica at=3499n
meas tran tia_flat avg v(xdut.tia_out) from=1435n to=1450n
let gap_mv = 500 * (tia_flat - tia_pulse)
let single_mv = 1000 * ((hold_single - tia_single) - replica_single)
let pulse_mv = 1000 * ((hold_pulse - tia_pulse) - replica_pulse)
let long_mv = 1000 * (hold_long - replica_long)
echo "single_mv = $&single_mv"
echo "pulse_mv = $&pulse_mv"
echo "long_mv = $&long_mv"
echo "overshoot_gap_mv = $&gap_mv"
.endc
.end

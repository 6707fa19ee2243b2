TIA and AGC loop stability, light step and +-20 % amplitude steps; bit errors of out on the same light

* SUPPLY
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}

* LIGHT
* Periodic light, 8 bits on and 8 off at 80 Mbit/s, 1 ns 10-90 % edges. The second source takes
* 20 % off the amplitude from 2.2 us, the third puts it back from 3.8 us.
ilight vdd_pd lsense pulse(0 {ipk} 200.05n 1.25n 1.25n 98.75n 200n)
ilower vdd_pd lsense pulse(0 {-0.2*ipk} 2200.05n 1.25n 1.25n 98.75n 200n)
iupper vdd_pd lsense pulse(0 {0.2*ipk} 3800.05n 1.25n 1.25n 98.75n 200n)
.include benches/photodiode.inc

* CHANNEL
* The whole channel with its bias block, limiter and trim DAC, its logic pins at DC and cal low.
.include benches/dc_rig.inc

* Gear integration, because the trapezoidal rule collapsed the step to 1e-22 s on light edges. KLU
* and a 0.5 ns step limit as in the channel bench.
.option method=gear klu

.control
save xdut.tia_out xdut.dum_out xdut.vg out vlight#branch
tran 0.1n 5.4u 0 0.5n

* RECORD FOR THE BIT ERRORS (python3 -m taurx.loops)
set wr_singlescale
set wr_vecnames
let light = vlight#branch
wrdata loops.txt v(out) light

* TIA STEP, last pulse before the amplitude step
let on = 2000.05n
let off = 2100.05n
let dark_from = on - 20n
let lit_from = on + 80n
let lit_to = on + 99n
let off_from = off + 80n
let off_to = off + 99n
meas tran dark_before avg v(xdut.tia_out) from=$&dark_from to=$&on
meas tran lit avg v(xdut.tia_out) from=$&lit_from to=$&lit_to
meas tran lit_min min v(xdut.tia_out) from=$&on to=$&lit_to
meas tran dark_after avg v(xdut.tia_out) from=$&off_from to=$&off_to
meas tran dark_max max v(xdut.tia_out) from=$&off to=$&off_to
meas tran dummy avg v(xdut.dum_out) from=$&lit_from to=$&lit_to
let swing = dark_before - lit
let undershoot = (lit - lit_min) / swing
let overshoot = (dark_max - dark_after) / swing
let tia_os = 100 * max(undershoot, overshoot)
let swing_mv = 1000 * (dummy - lit)
echo "swing_mv = $&swing_mv"
echo "tia_overshoot_pct = $&tia_os"

* AGC STEPS, gate averaged over each 200 ns period of the light
let periods = 8
let gate = vector(2 * periods)
let k = 0
while k < 2 * periods
  let start = 2.2u + k * 200n
  let stop = start + 200n
  meas tran period_avg avg v(xdut.vg) from=$&start to=$&stop
  let gate[k] = period_avg
  let k = k + 1
end
meas tran gate_start avg v(xdut.vg) from=1.8u to=2.2u
meas tran gate_lower avg v(xdut.vg) from=3.4u to=3.8u
meas tran gate_end avg v(xdut.vg) from=5.0u to=5.4u
let excursion = 0
let k = 0
while k < periods
  let beyond = (gate[k] - gate_lower) / (gate_lower - gate_start)
  let excursion = max(excursion, beyond)
  let beyond = (gate[k + periods] - gate_end) / (gate_end - gate_lower)
  let excursion = max(excursion, beyond)
  let k = k + 1
end
let agc_os = 100 * excursion
let step_mv = 1000 * abs(gate_lower - gate_start)
echo "gate_v = $&gate_start"
echo "gate_step_mv = $&step_mv"
echo "agc_overshoot_pct = $&agc_os"
.endc
.end

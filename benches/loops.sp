TIA and AGC loop stability, light step and +-20 % amplitude steps

* SUPPLY AND BIAS
* The 20 uA sources stand in for the bias block in this bench only.
vdd vdd 0 {vdd}
ibp_t ibp_t 0 20u
ibp_d ibp_d 0 20u
ixn_t vdd ixn_t 20u
ixn_d vdd ixn_d 20u
ixn_a vdd ixn_a 20u
ibn_a vdd ibn_a 20u

* PHOTODIODE AND DUMMY
* Periodic light, 8 bits on and 8 off at 80 Mbit/s, 1 ns 10-90 % edges. The second source takes
* 20 % off the amplitude from 2.6 us, the third puts it back from 4.6 us.
ilight vdd pdi pulse(0 {ipk} 200.05n 1.25n 1.25n 98.75n 200n)
ilower vdd pdi pulse(0 {-0.2*ipk} 2600.05n 1.25n 1.25n 98.75n 200n)
iupper vdd pdi pulse(0 {0.2*ipk} 4600.05n 1.25n 1.25n 98.75n 200n)
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p
cdum dum_in vdd 2p
cdpad dum_in 0 0.25p

* TIA PAIR AND AGC
xtia_t vdd 0 pd tia_out vg ibp_t ixn_t tia
xtia_d vdd 0 dum_in dum_out vg ibp_d ixn_d tia
xagc vdd 0 tia_out dum_out vg cal t5 t4 t3 t2 t1 t0 pre_p pre_n ibn_a ixn_a agc

* LIMITER INPUT ESTIMATE
rlt tia_out lim_t 4k
clt lim_t 0 30f
rld dum_out lim_d 4k
cld lim_d 0 30f

* CONTROL, code 32 and calibration off
vcal cal_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
xbcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbt5 t5_in 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 t0_in 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

* Gear integration and a 50 ps step limit, because the step collapsed to 1e-22 s on light edges with 0.1 ns.
.option method=gear

.control
save tia_out dum_out vg
tran 0.1n 6.6u 0 50p

* TIA STEP, last pulse before the amplitude step
let on = 2400.05n
let off = 2500.05n
let dark_from = on - 20n
let lit_from = on + 80n
let lit_to = on + 99n
let off_from = off + 80n
let off_to = off + 99n
meas tran dark_before avg v(tia_out) from=$&dark_from to=$&on
meas tran lit avg v(tia_out) from=$&lit_from to=$&lit_to
meas tran lit_min min v(tia_out) from=$&on to=$&lit_to
meas tran dark_after avg v(tia_out) from=$&off_from to=$&off_to
meas tran dark_max max v(tia_out) from=$&off to=$&off_to
meas tran dummy avg v(dum_out) from=$&lit_from to=$&lit_to
let swing = dark_before - lit
let undershoot = (lit - lit_min) / swing
let overshoot = (dark_max - dark_after) / swing
let tia_os = 100 * max(undershoot, overshoot)
let swing_mv = 1000 * (dummy - lit)
echo "swing_mv = $&swing_mv"
echo "tia_overshoot_pct = $&tia_os"

* AGC STEPS, gate averaged over each 200 ns period of the light
let periods = 10
let gate = vector(2 * periods)
let k = 0
while k < 2 * periods
  let start = 2.6u + k * 200n
  let stop = start + 200n
  meas tran period_avg avg v(vg) from=$&start to=$&stop
  let gate[k] = period_avg
  let k = k + 1
end
meas tran gate_start avg v(vg) from=2.2u to=2.6u
meas tran gate_lower avg v(vg) from=4.2u to=4.6u
meas tran gate_end avg v(vg) from=6.2u to=6.6u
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

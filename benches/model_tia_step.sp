taurx model: TIA pair at the settled AGC gate, light step from 0 to 10 uA

vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vgate vg 0 {vg_agc}

* LIGHT STEP
ilight vdd_pd lsense pwl(0 0 {step_at} 0 {step_at + 1.25n} 10u)
.include benches/photodiode.inc

* BIAS
* The outputs that feed no TIA go to the rail they face in their own blocks.
xbias vdd 0 vx ibp_tia_t ibp_tia_d ixn_tia_t ixn_tia_d 0 0 vdd vdd 0 bias

* TIA PAIR
xtia_t vdd 0 pd tia_out vg ibp_tia_t ixn_tia_t dum_out tia
xtia_d vdd 0 dum_in dum_out vg ibp_tia_d ixn_tia_d dum_out tia

* DUMMY PHOTODIODE
xdpd dum_in vdd 0 dummy_pd

* WIRE ESTIMATES
cw_tia_out tia_out 0 10f
cw_dum_out dum_out 0 10f
cw_dum_in dum_in 0 5f

.save v(tia_out) v(dum_out)
.tran 0.01n {step_at + 80n}

.control
run
set wr_singlescale
set wr_vecnames
let depth = v(dum_out) - v(tia_out)
wrdata model_step.txt depth
.endc
.end

TIA low-range linearity and follower current at the settled AGC gate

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
ilight vdd pdi dc 0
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

* SWEEP COPY
* A third TIA with its gate held at the settled value takes the DC sweep.
vgate gate_s 0 0
isweep vdd pd_s dc 0
cpad_s pd_s 0 0.25p
xtia_s vdd 0 pd_s out_s gate_s ibp_s ixn_s tia
ibp_s ibp_s 0 20u
ixn_s vdd ixn_s 20u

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

.control
* settled gate at 10 uA
alter ilight dc = 10u
op
let gate = v(vg)
let swing_loop = v(dum_out) - v(tia_out)
echo "settled at 10 uA: vg $&gate, swing $&swing_loop"

* swing against light at that gate
alter vgate dc = gate
dc isweep 0 10u 0.05u
let swing = v(out_s)[0] - v(out_s)
let swing_peak = swing[length(swing) - 1]
let swing_half = swing_peak / 2
meas dc current_half when swing=swing_half
let share = current_half / 10u
echo "half_share = $&share"

* follower current at a 500 uA peak
alter ilight dc = 500u
op
let follower = 1e6 * @m.xtia_t.xfo.msky130_fd_pr__nfet_01v8_lvt[id]
let gate = v(vg)
echo "settled at 500 uA: vg $&gate"
echo "follower_ua = $&follower"
.endc
.end

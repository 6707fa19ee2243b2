TIA pair input noise at dark, AGC loop closed at maximum gain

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
ilight vdd pdi dc 0 ac 1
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

.control
* The default sparse solver is kept on purpose, because KLU breaks .noise.
op
let gate = v(vg)
echo "dark gate $&gate"

ac lin 1 1meg 1meg
let gain = mag(v(tia_out) - v(dum_out))
let transimpedance = gain
let kohm = transimpedance / 1000
echo "transimpedance_kohm = $&kohm"

noise v(tia_out, dum_out) ilight dec 20 1k 200meg
setplot noise2
let noise = onoise_total
let microvolt = 1e6 * noise
let input = 1e6 * noise / ac1.transimpedance
echo "out_rms_uv = $&microvolt"
echo "in_rms_ua = $&input"
.endc
.end

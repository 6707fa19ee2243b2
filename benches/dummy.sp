taurx dummy photodiode: its capacitance, and the supply's 1 MHz transfer to tia_out - dum_out in the dark

* DUMMY ALONE
* One copy has its input held and only its vdd driven, so its current is that of the capacitance
* to vdd; the other has its input driven and both rails held, for the whole input capacitance.
vdd_c vdd_c 0 {vdd} ac 1
vin_c in_c 0 0
xdpd_c in_c vdd_c 0 dummy_pd
vdd_w vdd_w 0 {vdd}
vin_w in_w 0 0 ac 1
xdpd_w in_w vdd_w 0 dummy_pd

* CHANNEL IN THE DARK
* vdd and the photodiode's cathode carry the same 1 V of AC, as the ripple bench's sources do.
vdd vdd 0 {vdd} ac 1
vdd_pd vdd_pd 0 {vdd} ac 1
ilight vdd_pd lsense dc 0
.include benches/photodiode.inc
.include benches/dc_rig.inc

.control
* The default sparse solver, as in the noise bench, whose operating point this is.
op
let gate = v(xdut.vg)
echo "dark gate $&gate"

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_pf = 1e12 * mag(i(vin_c)) / omega
let input_pf = 1e12 * mag(i(vin_w)) / omega
let pad_pf = input_pf - cap_pf
let diff = 1000 * mag(v(xdut.tia_out) - v(xdut.dum_out))
let single = 1000 * mag(v(xdut.tia_out))
echo "cap_pf = $&cap_pf"
echo "pad_pf = $&pad_pf"
echo "supply_diff_mv_per_v = $&diff"
echo "supply_tia_out_mv_per_v = $&single"
.endc
.end

taurx input noise at dark, AGC loop closed at maximum gain

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd lsense dc 0 ac 1
vlight lsense pdi 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

.control
* The default sparse solver is kept on purpose, because KLU breaks .noise.
op
let gate = v(xdut.vg)
echo "dark gate $&gate"

ac lin 1 1meg 1meg
let transimpedance = mag(v(xdut.tia_out) - v(xdut.dum_out))
let kohm = transimpedance / 1000
echo "transimpedance_kohm = $&kohm"

noise v(xdut.tia_out, xdut.dum_out) ilight dec 20 1k 200meg
setplot noise2
let microvolt = 1e6 * onoise_total
let input = 1e6 * onoise_total / ac1.transimpedance
echo "out_rms_uv = $&microvolt"
echo "in_rms_ua = $&input"

* DENSITY FOR THE DATASHEET
* The sweep runs after every figure is printed, so it changes none of them. It repeats the noise
* frequencies, so the density can be referred to the input point by point.
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_density.txt onoise_spectrum
ac dec 20 1k 200meg
let transimpedance = mag(v(xdut.tia_out) - v(xdut.dum_out))
wrdata transimpedance.txt transimpedance
.endc
.end

taurx model: AGC gate and regulated swing with the channel settled at 10 uA of DC light

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd pdi dc 10u
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

.save v(xdut.vg) v(xdut.tia_out) v(xdut.dum_out)

.control
op
let vg = v(xdut.vg)
let dum_out = v(xdut.dum_out)
let swing = 1e3 * (v(xdut.dum_out) - v(xdut.tia_out))
echo "vg_v = $&vg"
echo "dum_out_v = $&dum_out"
echo "swing_mv = $&swing"
.endc
.end

d2c skew and offset
.param vcm=0.475 vsw=50m tedge=1.25n tbit=12.5n vr=30m tramp=1u
.param mode=0
.csparam tbit={tbit}
.csparam vsw={vsw}
.csparam vhalf={vdd/2}
.csparam tstop1={2*tramp+20n}
.csparam tstop2={20n+8*tbit}
.csparam tpat={20n+4*tbit}
.csparam trise3={20n+5*tbit}
.csparam tfall3={20n+4*tbit}

vdd vdd 0 {vdd}
vbias vddb 0 {vdd}

* BIAS FROM THE BIAS BLOCK
* The bias has its own supply so that vdd carries the D2C current alone. Its other outputs go
* to the rail they would face in their own blocks.
xbias vddb 0 vx vddb vddb 0 0 0 0 vddb vddb ibn bias

* ENABLE AND LOAD THROUGH KIT BUFFERS
ven en0 0 pwl(0 0 10n 0 10.5n {vdd})
xenbuf en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xd2c vdd 0 inp inn en out ibn d2c
xload out 0 0 vdd vdd outbuf sky130_fd_sc_hd__buf_4
cload out 0 50f
cbuf outbuf 0 5f

* INPUTS
* Mode 0 is a slow triangle for the offset. Mode 1 is a 1010 pattern at 80 Mbit/s with linear
* edges between plus and minus vsw. It starts high while en is still low, so held_v shows the gate.
vtri tri 0 pwl(0 {-vr} 20n {-vr} {20n+tramp} {vr} {20n+2*tramp} {-vr})
vsq sq 0 pulse({vsw} {-vsw} 20n {tedge} {tedge} {tbit-tedge} {2*tbit})
bvd vd 0 v = {mode} < 0.5 ? v(tri) : v(sq)
binp inp_s 0 v = {vcm} + 0.5*v(vd)
binn inn_s 0 v = {vcm} - 0.5*v(vd)
* The limiter's last stage drives the converter through about 5 kOhm, its bleed resistor.
rsp inp_s inp 5k
rsn inn_s inn 5k

.save v(vd) v(out) v(en) i(vdd)

.control
* OFFSET BY SLOW TRIANGLE
tran 0.5n $&tstop1
let tup = -1
let tdown = -1
meas tran tup when v(out)=$&vhalf rise=1
meas tran tdown when v(out)=$&vhalf fall=1
let offset_mv = 99
if tup gt 0
  if tdown gt 0
    meas tran vup find v(vd) at=$&tup
    meas tran vdown find v(vd) at=$&tdown
    let offset_mv = 1e3*(vup + vdown)/2
  end
end
echo "offset_mv = $&offset_mv"

* SKEW AT 80 MBIT/S
alterparam mode=1
reset
tran 0.01n $&tstop2
meas tran held_v max v(out) from=0 to=10n
let tplh = 99e-9
let tphl = -99e-9
meas tran tplh trig v(vd) val=0 rise=3 targ v(out) val=$&vhalf rise=1 td=$&trise3
meas tran tphl trig v(vd) val=0 fall=3 targ v(out) val=$&vhalf fall=1 td=$&tfall3
meas tran idd avg i(vdd) from=$&tpat to=$&tstop2
let idd_ua = -1e6*idd
let skew_ns = 1e9*(tplh - tphl)
let tplh_ns = 1e9*tplh
let tphl_ns = 1e9*tphl
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "skew_ns = $&skew_ns"
echo "idd_ua = $&idd_ua"
.endc
.end

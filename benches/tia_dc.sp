TIA low-range linearity and follower current at the settled AGC gate

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd pdi dc 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

* SWEEP COPY
* A third TIA with its gate held at the settled value takes the DC sweep. Its two bias currents
* are ideal 20 uA sources, because every output of the bias block has its own load in the channel.
vgate gate_s 0 0
isweep vdd pd_s dc 0
cpad_s pd_s 0 0.25p
xtia_s vdd 0 pd_s out_s gate_s ibp_s ixn_s xdut.dum_out tia
ibp_s ibp_s 0 20u
ixn_s vdd ixn_s 20u

.control
* settled gate at 10 uA
alter ilight dc = 10u
op
let gate = v(xdut.vg)
let swing_loop = v(xdut.dum_out) - v(xdut.tia_out)
echo "settled at 10 uA: vg $&gate, swing $&swing_loop"

* swing against light at that gate
* Every point of this sweep solves the whole channel again, with gmin stepping at the ss corners and
* a transient operating point at ff_cold, so a 2.5 uA sweep first gives the peak swing and the
* bracket of the half-swing point, and a 0.5 uA sweep across that bracket and 1 uA either side of it
* then gives the point, interpolated on the grid of one 0.5 uA sweep from 0 to 10 uA. The margin keeps
* the point out of the fine sweep's first interval, where measure found no crossing in the limiter bench.
alter vgate dc = gate
dc isweep 0 10u 2.5u
let out_dark = v(out_s)[0]
set out_dark = "$&out_dark"
let swing = out_dark - v(out_s)
let swing_peak = swing[length(swing) - 1]
let swing_half = swing_peak / 2
set swing_half = "$&swing_half"
meas dc current_coarse when swing=swing_half
let ilow = 2.5u * floor(current_coarse / 2.5u) - 1u
let ihigh = ilow + 4.5u
dc isweep $&ilow $&ihigh 0.5u
let swing = $out_dark - v(out_s)
meas dc current_half when swing=$swing_half
let share = current_half / 10u
echo "half_share = $&share"

* follower current at a 500 uA peak
alter ilight dc = 500u
op
let follower = 1e6 * @m.xdut.xtia_t.xfo.msky130_fd_pr__nfet_01v8_lvt[id]
let gate = v(xdut.vg)
echo "settled at 500 uA: vg $&gate"
echo "follower_ua = $&follower"
.endc
.end

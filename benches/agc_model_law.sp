taurx AGC model: swing of the TIA pair against the AGC gate at 10, 100 and 500 uA of DC light

vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vgate vg 0 0

* LIGHT
ilight vdd_pd lsense dc 0
.include benches/photodiode.inc

* BIAS
* The outputs that feed no TIA go to the rail they face in their own blocks.
xbias vdd 0 vx ibp_tia_t ibp_tia_d ixn_tia_t ixn_tia_d 0 0 vdd vdd 0 bias

* TIA PAIR
xtia_t vdd 0 pd tia_out vg ibp_tia_t ixn_tia_t dum_out tia
xtia_d vdd 0 dum_in dum_out vg ibp_tia_d ixn_tia_d dum_out tia

* DUMMY PHOTODIODE
xdpd dum_in vdd 0 dummy_pd

.save v(tia_out) v(dum_out)

.control
* Each level is one DC sweep of the gate; the swing is dum_out less tia_out.
foreach level 10 100 500
  alter ilight dc = $level\u
  dc vgate 0 1.8 0.02
  let swing = 1e3 * (v(dum_out) - v(tia_out))
  let gate = v(vg)
  let k = 0
  while k < length(gate)
    let value = swing[k]
    let at = gate[k]
    echo "law = $level $&at $&value"
    let k = k + 1
  end
end
.endc
.end

taurx swing ratio: 2 k LSB of the chain against the AGC's Vsw, and the loop's residual after its search

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd pdi dc 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

.control
* Each op starts a plot of its own, so values kept across ops are copied into variables.
* CHAIN, k CODES AT DARK
* dc_rig holds the chain code at 144, the zero-trim code plus k, and 64 is the zero-trim code alone.
op
let supply = v(vdd)
set high = "$&supply"
let inj_k = v(xdut.inj_p) - v(xdut.inj_n)
set inj_k = "$&inj_k"
let dark = v(xdut.tia_out) - v(xdut.dum_out)
set dark = "$&dark"
alter vfsm_t7 dc = 0
alter vfsm_t6 dc = $high
alter vfsm_t4 dc = 0
op
let k_lsb = 1000 * ($inj_k - (v(xdut.inj_p) - v(xdut.inj_n)))
set k_lsb = "$&k_lsb"

* AGC SEARCH AT DARK
* As in calibration, with cal high and an ideal comparator on the preamp output, MSB first.
alter vfsm_cal dc = $high
set code = 0
set weight = 64
while $weight >= 1
  let trial = $code + $weight
  set trial = "$&trial"
  let bit6 = $high * (floor(trial / 64) - 2 * floor(trial / 128))
  let bit5 = $high * (floor(trial / 32) - 2 * floor(trial / 64))
  let bit4 = $high * (floor(trial / 16) - 2 * floor(trial / 32))
  let bit3 = $high * (floor(trial / 8) - 2 * floor(trial / 16))
  let bit2 = $high * (floor(trial / 4) - 2 * floor(trial / 8))
  let bit1 = $high * (floor(trial / 2) - 2 * floor(trial / 4))
  let bit0 = $high * (trial - 2 * floor(trial / 2))
  alter vfsm_a6 dc = $&bit6
  alter vfsm_a5 dc = $&bit5
  alter vfsm_a4 dc = $&bit4
  alter vfsm_a3 dc = $&bit3
  alter vfsm_a2 dc = $&bit2
  alter vfsm_a1 dc = $&bit1
  alter vfsm_a0 dc = $&bit0
  op
  let preamp = v(xdut.xagc.pa_p) - v(xdut.xagc.pa_n)
  if preamp < 0
    set code = $trial
  end
  let next = $weight / 2
  set weight = "$&next"
end
echo "agc_code = $code"

* FRACTIONAL NULL
* The preamp output at the found code and the next one places the null between them. The cal-only
* half step is taken off again, so the figure below holds no quantisation.
set codes = ( $code )
let above = $code + 1
set codes = ( $code $&above )
set index = 0
foreach value $codes
  let bit6 = $high * (floor($value / 64) - 2 * floor($value / 128))
  let bit5 = $high * (floor($value / 32) - 2 * floor($value / 64))
  let bit4 = $high * (floor($value / 16) - 2 * floor($value / 32))
  let bit3 = $high * (floor($value / 8) - 2 * floor($value / 16))
  let bit2 = $high * (floor($value / 4) - 2 * floor($value / 8))
  let bit1 = $high * (floor($value / 2) - 2 * floor($value / 4))
  let bit0 = $high * ($value - 2 * floor($value / 2))
  alter vfsm_a6 dc = $&bit6
  alter vfsm_a5 dc = $&bit5
  alter vfsm_a4 dc = $&bit4
  alter vfsm_a3 dc = $&bit3
  alter vfsm_a2 dc = $&bit2
  alter vfsm_a1 dc = $&bit1
  alter vfsm_a0 dc = $&bit0
  alter vfsm_cal dc = $high
  alter ilight dc = 0
  op
  let preamp = v(xdut.xagc.pa_p) - v(xdut.xagc.pa_n)
  set preamp_$index = "$&preamp"

* AGC AT A DC LIGHT
* The Vsw drop is the difference of the two Vsw taps less the branch imbalance, which the
* first-stage loads give as (qn - qp) times about 4 Ru over 47 kOhm.
  alter vfsm_cal dc = 0
  alter ilight dc = 10u
  op
  let lit = v(xdut.tia_out) - v(xdut.dum_out)
  set lit_$index = "$&lit"
  let drop = 2 * ((v(xdut.xagc.ta) - v(xdut.xagc.sa)) - (v(xdut.xagc.tb) - v(xdut.xagc.sb))) - 0.08 * (v(xdut.xagc.qn) - v(xdut.xagc.qp))
  set drop_$index = "$&drop"
  set index = 1
end

* FIGURES
let share = $preamp_0 / ($preamp_0 - $preamp_1) - 0.5
let vsw = 1000 * ($drop_0 + share * ($drop_1 - $drop_0))
let swing = 1000 * ($dark - ($lit_0 + share * ($lit_1 - $lit_0)))
let ratio_error = 100 * (2 * $k_lsb / vsw - 1)
let residual = swing - vsw
echo "k_lsb_mv = $k_lsb"
echo "vsw_mv = $&vsw"
echo "swing_dc_mv = $&swing"
echo "ratio_error_pct = $&ratio_error"
echo "loop_residual_mv = $&residual"
.endc
.end

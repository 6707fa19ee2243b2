taurx AGC trim DAC: bit weights and the step at each carry, whole channel at DC

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd pdi dc 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

.control
save @m.xdut.xagc.xtm0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xagc.xtm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xagc.xtm2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xagc.xtm3.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xagc.xtm4.msky130_fd_pr__nfet_01v8[id] @m.xdut.xagc.xtm5.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xagc.xtm6.msky130_fd_pr__nfet_01v8[id]
op

* BIT WEIGHTS IN LSB
let lsb = @m.xdut.xagc.xtm0.msky130_fd_pr__nfet_01v8[id]
let w1 = @m.xdut.xagc.xtm1.msky130_fd_pr__nfet_01v8[id] / lsb
let w2 = @m.xdut.xagc.xtm2.msky130_fd_pr__nfet_01v8[id] / lsb
let w3 = @m.xdut.xagc.xtm3.msky130_fd_pr__nfet_01v8[id] / lsb
let w4 = @m.xdut.xagc.xtm4.msky130_fd_pr__nfet_01v8[id] / lsb
let w5 = @m.xdut.xagc.xtm5.msky130_fd_pr__nfet_01v8[id] / lsb
let w6 = @m.xdut.xagc.xtm6.msky130_fd_pr__nfet_01v8[id] / lsb

* STEP AT EACH CARRY, LESS ONE LSB
* The code below a carry has every lower bit set, so the step there is w_k less the sum of the
* lower weights. The search's error is bounded by the worst of these. The weights are read once, at
* dark with cal low and the rig's code of 64, so bit 6 drains into ta and the others into tb.
let d1 = w1 - 1 - 1
let d2 = w2 - w1 - 1 - 1
let d3 = w3 - w2 - w1 - 1 - 1
let d4 = w4 - w3 - w2 - w1 - 1 - 1
let d5 = w5 - w4 - w3 - w2 - w1 - 1 - 1
let d6 = w6 - w5 - w4 - w3 - w2 - w1 - 1 - 1
let worst = d1
if abs(d2) > abs(worst)
  let worst = d2
end
if abs(d3) > abs(worst)
  let worst = d3
end
if abs(d4) > abs(worst)
  let worst = d4
end
if abs(d5) > abs(worst)
  let worst = d5
end
if abs(d6) > abs(worst)
  let worst = d6
end
let lsb_na = 1e9 * lsb
let full_scale = 1 + w1 + w2 + w3 + w4 + w5 + w6
echo "agc_lsb_na = $&lsb_na"
echo "agc_full_scale_lsb = $&full_scale"
echo "agc_carry_dnl_lsb = $&worst"
.endc
.end

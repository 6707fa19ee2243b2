taurx SA2 kick: StrongARM kickback on the AGC preamp output during the calibration searches

* SUPPLIES
* The supplies stand at vdd from the start and en holds the FSM in reset until 200 ns. With the new
* AGC loop's blocks the operating point at zero supplies ended in NaN on every node at ss_cold and
* ss_hot, and a start from zero (uic) failed at its first step.
vdd vdd 0 {vdd}
vdd_pd vdd_pd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* DARK
ilight vdd_pd lsense dc 0
.include benches/photodiode.inc

.param enable_at = 200n
.include benches/rig.inc

.csparam half = {vdd/2}
.csparam high = {0.9*vdd}

.save v(xdut.xagc.pa_p) v(xdut.xagc.pa_n) v(xdut.pre_p) v(xdut.pre_n) v(xdut.xagc.qn) v(xdut.xagc.qp)
+ v(xdut.xagc.det_t) v(xdut.xagc.det_d) v(xdut.vg) v(xdut.sa_clk) v(xdut.cal) v(sa_q1)
+ v(fsm_a6) v(fsm_a5) v(fsm_a4) v(fsm_a3) v(fsm_a2) v(fsm_a1) v(fsm_a0)
* The chain search ends at 2.55 us. The kick lasts a few ns, so the step limit is 0.2 ns rather than
* the channel bench's 0.5 ns.
.option method=gear klu
.tran 0.1n 2.6u 0 0.2n

.control
run
set wr_singlescale
set wr_vecnames
let pa = v(xdut.xagc.pa_p) - v(xdut.xagc.pa_n)
let cm = (v(xdut.pre_p) + v(xdut.pre_n)) / 2
let first = v(xdut.xagc.qn) - v(xdut.xagc.qp)
let det = v(xdut.xagc.det_t) - v(xdut.xagc.det_d)
let gate = v(xdut.vg)
let strobe = v(xdut.sa_clk)
let cal = v(xdut.cal)
let answer = v(sa_q1)
wrdata sa2_kick.txt pa cm first det gate strobe cal answer
+ v(fsm_a6) v(fsm_a5) v(fsm_a4) v(fsm_a3) v(fsm_a2) v(fsm_a1) v(fsm_a0)

* STROBES
* Strobes 1 to 7 are the AGC search and 8 to 15 the chain search, during which SA2 still strobes
* on the final AGC code. Each code changes on the clock edge that ends a strobe, and SA2's answer
* is read before that edge.
let rise = vector(15)
let fall = vector(15)
let pa_before = vector(15)
let pa_end = vector(15)
let pa_kick = vector(15)
let cm_kick = vector(15)
let first_kick = vector(15)
let det_before = vector(15)
let det_kick = vector(15)
let gate_kick = vector(15)
let high_answer = vector(15)
let k = 1
while k <= 15
  let j = k - 1
  meas tran t_on when strobe=$&half rise=$&k
  meas tran t_off when strobe=$&high fall=$&k
  let rise[$&j] = t_on
  let fall[$&j] = t_off
  let t_before = t_on - 1e-9
  let t_answer = t_off - 2e-9

  meas tran x_before find pa at=$&t_before
  meas tran x_max max pa from=$&t_on to=$&t_off
  meas tran x_min min pa from=$&t_on to=$&t_off
  meas tran x_end find pa at=$&t_off
  let pa_before[$&j] = x_before
  let pa_end[$&j] = x_end
  let pa_kick[$&j] = max(abs(x_max - x_before), abs(x_min - x_before))

  meas tran x_before find cm at=$&t_before
  meas tran x_max max cm from=$&t_on to=$&t_off
  let cm_kick[$&j] = x_max - x_before

  meas tran x_before find first at=$&t_before
  meas tran x_max max first from=$&t_on to=$&t_off
  meas tran x_min min first from=$&t_on to=$&t_off
  let first_kick[$&j] = max(abs(x_max - x_before), abs(x_min - x_before))

  meas tran x_before find det at=$&t_before
  meas tran x_max max det from=$&t_on to=$&t_off
  meas tran x_min min det from=$&t_on to=$&t_off
  let det_before[$&j] = x_before
  let det_kick[$&j] = max(abs(x_max - x_before), abs(x_min - x_before))

  meas tran x_before find gate at=$&t_before
  meas tran x_max max gate from=$&t_on to=$&t_off
  meas tran x_min min gate from=$&t_on to=$&t_off
  let gate_kick[$&j] = max(abs(x_max - x_before), abs(x_min - x_before))

  meas tran x_answer find answer at=$&t_answer
  let high_answer[$&j] = x_answer gt $&half
  let k = k + 1
end

* AGC SEARCH
* The last trial moves the code by exactly one step, so its change at the preamp output is one AGC
* trim LSB there. A decision against the sign of pa before its strobe is counted as flipped.
let lsb = abs(pa_before[6] - pa_before[5])
let kick = 0
let residual = 0
let flips = 0
let smallest = 1
let k = 0
while k < 7
  let kick = max(kick, pa_kick[k])
  if abs(pa_end[k] - pa_before[k]) > abs(residual)
    let residual = pa_end[k] - pa_before[k]
  end
  if high_answer[k] ne (pa_before[k] gt 0)
    let flips = flips + 1
  end
  let smallest = min(smallest, abs(pa_before[k]))
  let k = k + 1
end

* KICK ALONE
* During the AGC search the preamp is still settling from the last code step when the strobe ends,
* so the residual there holds that settling too. From strobe 10 on the AGC code has stood for
* 250 ns, and the change of pa across a strobe's high phase is the kick alone. The change from one
* strobe to the next (carry) also holds the reset edge's kick, but the chain code's steps reach
* the detectors through the TIA outputs as well, so it is taken over the last, smallest steps and
* is an upper bound.
let hold_residual = 0
let hold_kick = 0
let k = 9
while k < 15
  if abs(pa_end[k] - pa_before[k]) > abs(hold_residual)
    let hold_residual = pa_end[k] - pa_before[k]
  end
  let hold_kick = max(hold_kick, pa_kick[k])
  let k = k + 1
end
let carry = 0
let det_shift = 0
let k = 11
while k < 14
  if abs(pa_before[k+1] - pa_before[k]) > abs(carry)
    let carry = pa_before[k+1] - pa_before[k]
  end
  if abs(det_before[k+1] - det_before[k]) > abs(det_shift)
    let det_shift = det_before[k+1] - det_before[k]
  end
  let k = k + 1
end
let cm_max = 0
let first_max = 0
let det_max = 0
let gate_max = 0
let k = 0
while k < 15
  let cm_max = max(cm_max, cm_kick[k])
  let first_max = max(first_max, first_kick[k])
  let det_max = max(det_max, det_kick[k])
  let gate_max = max(gate_max, gate_kick[k])
  let k = k + 1
end

* FIGURES
let kick_mv = 1000 * kick
let residual_mv = 1000 * residual
let lsb_mv = 1000 * lsb
let smallest_input_mv = 1000 * smallest
let hold_kick_mv = 1000 * hold_kick
let hold_residual_mv = 1000 * hold_residual
let hold_residual_lsb = hold_residual / lsb
let carry_mv = 1000 * carry
let carry_lsb = carry / lsb
let cm_kick_mv = 1000 * cm_max
let first_kick_mv = 1000 * first_max
let det_kick_mv = 1000 * det_max
let det_shift_mv = 1000 * det_shift
let gate_kick_mv = 1000 * gate_max
let final_code = 0
let weight = 64
foreach bit 6 5 4 3 2 1 0
  meas tran x_bit find v(fsm_a$bit) at=2.58e-6
  let final_code = final_code + weight * (x_bit gt $&half)
  let weight = weight / 2
end
echo "kick_mv = $&kick_mv"
echo "residual_mv = $&residual_mv"
echo "lsb_mv = $&lsb_mv"
echo "flipped = $&flips"
echo "smallest_input_mv = $&smallest_input_mv"
echo "hold_kick_mv = $&hold_kick_mv"
echo "hold_residual_mv = $&hold_residual_mv"
echo "hold_residual_lsb = $&hold_residual_lsb"
echo "carry_mv = $&carry_mv"
echo "carry_lsb = $&carry_lsb"
echo "cm_kick_mv = $&cm_kick_mv"
echo "first_kick_mv = $&first_kick_mv"
echo "det_kick_mv = $&det_kick_mv"
echo "det_shift_mv = $&det_shift_mv"
echo "gate_kick_mv = $&gate_kick_mv"
echo "agc_code = $&final_code"
.endc
.end

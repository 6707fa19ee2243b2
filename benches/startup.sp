bias start-up from a dead supply
.param tramp={ramp}
.param tdelay=10n
.param tend={tdelay+tramp}
.param tstop={tend+3u}
.csparam tend={tend}
.csparam tstop={tstop}
vdd vdd 0 pwl(0 0 {tdelay} 0 {tend} {vdd})
xbias vdd 0 vx ib_tia_t ib_tia_d ix_tia_t ix_tia_d ib_agc ix_agc ib_lim ix_dac ib_d2c bias
cl_vx vx 0 50f

* RECEIVING DIODE STAND-INS
vm_ib_tia_t vdd l_ib_tia_t 0
xl_ib_tia_t ib_tia_t ib_tia_t l_ib_tia_t l_ib_tia_t sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cg_ib_tia_t ib_tia_t 0 20f
vm_ib_tia_d vdd l_ib_tia_d 0
xl_ib_tia_d ib_tia_d ib_tia_d l_ib_tia_d l_ib_tia_d sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cg_ib_tia_d ib_tia_d 0 20f
vm_ib_lim vdd l_ib_lim 0
xl_ib_lim ib_lim ib_lim l_ib_lim l_ib_lim sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cg_ib_lim ib_lim 0 20f
vm_ix_dac vdd l_ix_dac 0
xl_ix_dac ix_dac ix_dac l_ix_dac l_ix_dac sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cg_ix_dac ix_dac 0 20f
vm_ix_tia_t ix_tia_t l_ix_tia_t 0
xl_ix_tia_t l_ix_tia_t l_ix_tia_t 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cg_ix_tia_t l_ix_tia_t 0 20f
vm_ix_tia_d ix_tia_d l_ix_tia_d 0
xl_ix_tia_d l_ix_tia_d l_ix_tia_d 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cg_ix_tia_d l_ix_tia_d 0 20f
vm_ix_agc ix_agc l_ix_agc 0
xl_ix_agc l_ix_agc l_ix_agc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cg_ix_agc l_ix_agc 0 20f
vm_ib_agc ib_agc l_ib_agc 0
xl_ib_agc l_ib_agc l_ib_agc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cg_ib_agc l_ib_agc 0 20f
vm_ib_d2c ib_d2c l_ib_d2c 0
xl_ib_d2c l_ib_d2c l_ib_d2c 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cg_ib_d2c l_ib_d2c 0 20f

* Gear integration avoids trapezoidal ringing on the stand-in diode nodes.
.option method=gear
* The step is capped at 5 ns so the 2% band is resolved on the slow ramp as well.
.tran 1n {tstop} 0 5n uic
.save v(vx) i(vm_ib_tia_t) i(vm_ib_tia_d) i(vm_ib_lim) i(vm_ix_dac) i(vm_ix_tia_t) i(vm_ix_tia_d) i(vm_ix_agc) i(vm_ib_agc) i(vm_ib_d2c)

.control
run

* SETTLING BAND
let last = length(time) - 1
let worst = 0*time
let dead = 0
foreach sig v(vx) i(vm_ib_tia_t) i(vm_ib_tia_d) i(vm_ib_lim) i(vm_ix_dac) i(vm_ix_tia_t) i(vm_ix_tia_d) i(vm_ix_agc) i(vm_ib_agc) i(vm_ib_d2c)
  let wave = $sig
  let settled = wave[last]
  if abs(settled) lt 5e-6
    let dead = 1
    let settled = 1
  end
  let worst = worst + (abs(wave - settled) gt 0.02*abs(settled))
end
let vxend = v(vx)[last]
if vxend lt 0.25
  let dead = 1
end

* Settling is counted from the end of the ramp. A bias that never started reads as settled at zero,
* so it is reported as the whole window instead.
let outside = time*(worst gt 0)
let tlast = vecmax(outside)
let settle_us = (tlast - $&tend)*1e6
if settle_us lt 0
  let settle_us = 0
end
if dead gt 0
  let settle_us = ($&tstop - $&tend)*1e6
end
echo "settle_us = $&settle_us"
.endc
.end

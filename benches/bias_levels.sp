bias levels
.param vdd_level={vdd}
vdd vdd 0 {vdd_level}
xbias vdd 0 vx ib_tia_t ib_tia_d ix_tia_t ix_tia_d ib_agc ix_agc ib_lim ix_dac ib_d2c bias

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

.control
op
let vx_v = v(vx)
let ix_ua = i(vm_ix_tia_t)*1e6
let ib_ua = i(vm_ib_d2c)*1e6
let ix_dac_ua = i(vm_ix_dac)*1e6
let ib_tia_ua = i(vm_ib_tia_t)*1e6
let idd_ua = -i(vdd)*1e6
let kick_v = v(xbias.st)
echo "vx_v = $&vx_v"
echo "ix_ua = $&ix_ua"
echo "ib_ua = $&ib_ua"
echo "ix_dac_ua = $&ix_dac_ua"
echo "ib_tia_ua = $&ib_tia_ua"
echo "idd_ua = $&idd_ua"
echo "kick_v = $&kick_v"
.endc
.end

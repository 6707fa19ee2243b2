TIA and AGC headroom, operating point at dark and with 500 uA DC light

* SUPPLY AND BIAS
* The 20 uA sources stand in for the bias block in this bench only.
vdd vdd 0 {vdd}
ibp_t ibp_t 0 20u
ibp_d ibp_d 0 20u
ixn_t vdd ixn_t 20u
ixn_d vdd ixn_d 20u
ixn_a vdd ixn_a 20u
ibn_a vdd ibn_a 20u

* PHOTODIODE AND DUMMY
ilight vdd pdi dc 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p
cdum dum_in vdd 2p
cdpad dum_in 0 0.25p

* TIA PAIR AND AGC
xtia_t vdd 0 pd tia_out vg ibp_t ixn_t tia
xtia_d vdd 0 dum_in dum_out vg ibp_d ixn_d tia
xagc vdd 0 tia_out dum_out vg cal t5 t4 t3 t2 t1 t0 pre_p pre_n ibn_a ixn_a agc

* LIMITER INPUT ESTIMATE
rlt tia_out lim_t 4k
clt lim_t 0 30f
rld dum_out lim_d 4k
cld lim_d 0 30f

* CONTROL, code 32 and calibration off
vcal cal_in 0 0
vt5 t5_in 0 {vdd}
vt4 t4_in 0 0
vt3 t3_in 0 0
vt2 t2_in 0 0
vt1 t1_in 0 0
vt0 t0_in 0 0
xbcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2
xbt5 t5_in 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_2
xbt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 t0_in 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2

.control
* Devices that must stay saturated. At dark the preamp and integrator are driven to a rail by
* design, so they are checked in the 500 uA case only, where the loop holds the gate mid-range.
set always = ( m.xtia_t.xin.msky130_fd_pr__nfet_01v8_lvt m.xtia_t.xld.msky130_fd_pr__pfet_01v8_lvt m.xtia_t.xfo.msky130_fd_pr__nfet_01v8_lvt m.xtia_t.xsk.msky130_fd_pr__nfet_01v8 m.xtia_t.xinr.msky130_fd_pr__nfet_01v8_lvt m.xtia_t.xldr.msky130_fd_pr__pfet_01v8_lvt m.xtia_t.xfor.msky130_fd_pr__nfet_01v8_lvt m.xtia_t.xskr.msky130_fd_pr__nfet_01v8 m.xagc.xdtt.msky130_fd_pr__pfet_01v8 m.xagc.xdta.msky130_fd_pr__pfet_01v8_lvt m.xagc.xdtb.msky130_fd_pr__pfet_01v8_lvt m.xagc.xddt.msky130_fd_pr__pfet_01v8 m.xagc.xdda.msky130_fd_pr__pfet_01v8_lvt m.xagc.xddb.msky130_fd_pr__pfet_01v8_lvt m.xagc.xpt.msky130_fd_pr__pfet_01v8 m.xagc.xq2t.msky130_fd_pr__pfet_01v8 m.xagc.xsw.msky130_fd_pr__nfet_01v8 m.xagc.xtm5.msky130_fd_pr__nfet_01v8 )
set lit = ( m.xagc.xpa.msky130_fd_pr__pfet_01v8_lvt m.xagc.xpb.msky130_fd_pr__pfet_01v8_lvt m.xagc.xq2a.msky130_fd_pr__pfet_01v8_lvt m.xagc.xq2b.msky130_fd_pr__pfet_01v8_lvt m.xagc.xit1.msky130_fd_pr__pfet_01v8 m.xagc.xit2.msky130_fd_pr__pfet_01v8 m.xagc.xi1.msky130_fd_pr__pfet_01v8_lvt m.xagc.xi2.msky130_fd_pr__pfet_01v8_lvt m.xagc.xio1.msky130_fd_pr__pfet_01v8 m.xagc.xio2.msky130_fd_pr__nfet_01v8 )
let margin = 10
let margin_dark = 10
let margin_light = 10

op
foreach dev $always
  let headroom = abs(@{$dev}[vds]) - abs(@{$dev}[vdsat])
  if headroom < margin_dark
    let margin_dark = headroom
    set worst_dark = $dev
  end
end
let level_in = v(pd)
let level_out = v(tia_out)
let level_vg = v(vg)
echo "dark: in $&level_in out $&level_out vg $&level_vg, worst $worst_dark"

alter ilight dc = 500u
op
foreach dev $always $lit
  let headroom = abs(@{$dev}[vds]) - abs(@{$dev}[vdsat])
  if headroom < 0.05
    echo "  $dev headroom $&headroom"
  end
  if headroom < margin_light
    let margin_light = headroom
    set worst_light = $dev
  end
end
let level_in = v(pd)
let level_out = v(tia_out)
let level_vg = v(vg)
echo "500 uA: in $&level_in out $&level_out vg $&level_vg, worst $worst_light"

let margin = 1000 * min(margin_dark, margin_light)
let margin_dark = 1000 * margin_dark
let margin_light = 1000 * margin_light
echo "tia_margin_dark_mv = $&margin_dark"
echo "tia_margin_500u_mv = $&margin_light"
echo "tia_margin_mv = $&margin"
.endc
.end

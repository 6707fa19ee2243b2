TIA and AGC headroom in the channel, operating point at dark and with 500 uA DC light

vdd vdd 0 {vdd}

* PHOTODIODE
ilight vdd pdi dc 0
cpd pdi vdd 2p
rpd pdi pdl 10
lpd pdl pd 1n
cpad pd 0 0.25p

.include benches/dc_rig.inc

.control
* Devices that must stay saturated. At dark the preamp and integrator are driven to a rail by
* design, so they are checked in the 500 uA case only, where the loop holds the gate mid-range.
set always = ( m.xdut.xtia_t.xin.msky130_fd_pr__nfet_01v8_lvt m.xdut.xtia_t.xld.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_t.xfo.msky130_fd_pr__nfet_01v8_lvt m.xdut.xtia_t.xsk.msky130_fd_pr__nfet_01v8 m.xdut.xtia_t.xinr.msky130_fd_pr__nfet_01v8_lvt m.xdut.xtia_t.xldr.msky130_fd_pr__pfet_01v8_lvt m.xdut.xtia_t.xfor.msky130_fd_pr__nfet_01v8_lvt m.xdut.xtia_t.xskr.msky130_fd_pr__nfet_01v8 m.xdut.xagc.xdtt.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xdta.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xdtb.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xddt.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xdda.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xddb.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xpt.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xq2t.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xtm6.msky130_fd_pr__nfet_01v8 m.xdut.xagc.xtp.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xlsa.msky130_fd_pr__nfet_01v8 m.xdut.xagc.xlsb.msky130_fd_pr__nfet_01v8 )
set lit = ( m.xdut.xagc.xpa.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xpb.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xq2a.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xq2b.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xit1.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xit2.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xi1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xi2.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xio1a.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xio1b.msky130_fd_pr__pfet_01v8 m.xdut.xagc.xio2a.msky130_fd_pr__nfet_01v8 m.xdut.xagc.xio2b.msky130_fd_pr__nfet_01v8 m.xdut.xagc.xcsa.msky130_fd_pr__pfet_01v8_lvt m.xdut.xagc.xcsb.msky130_fd_pr__pfet_01v8_lvt )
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
let level_out = v(xdut.tia_out)
let level_vg = v(xdut.vg)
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
let level_out = v(xdut.tia_out)
let level_vg = v(xdut.vg)
echo "500 uA: in $&level_in out $&level_out vg $&level_vg, worst $worst_light"

let margin = 1000 * min(margin_dark, margin_light)
let margin_dark = 1000 * margin_dark
let margin_light = 1000 * margin_light
echo "tia_margin_dark_mv = $&margin_dark"
echo "tia_margin_500u_mv = $&margin_light"
echo "tia_margin_mv = $&margin"
.endc
.end

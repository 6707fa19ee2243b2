.subckt tia vdd vss in out vg ibp ixn ref

* INPUT STAGE
xbp ibp ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ bias diode, 20 uA at the density of the load
xld n1 ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=432 l=0.7 nf=48 ad=125.28 as=125.28 pd=891.84 ps=891.84 $ 27x for 0.6 mA, wide so it keeps 0.2 V at ss_cold 1.57 V
xin n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.25 nf=60 ad=87.0 as=87.0 pd=634.8 ps=634.8 $ near weak inversion, sets in near 0.6 V; L 0.25 for gain
Cw_n1 n1 vss 5f $ wire estimate
Cw_in in vss 5f $ wire estimate
Cw_ibp ibp vss 5f $ wire estimate

* FOLLOWER
xfo vdd n1 out out sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.56 ps=338.56 $ isolated p-well, body to source, low Vgs for headroom
xxd ixn ixn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vx/R reference diode
xsk out ixn vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=24 ad=27.84 as=27.84 pd=205.92 ps=205.92 $ 48x, 1.0 mA at tt, so 0.3 mA is left at a 500 uA peak where Vx/R is 0.83 of tt (ss_hot)
Cw_out out vss 10f $ wire estimate
Cw_ixn ixn vss 5f $ wire estimate

* FEEDBACK AND GAIN CONTROL
xrf in out vss sky130_fd_pr__res_high_po w=1 l=48 $ 16 kOhm
xaw in vg out out sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 $ wide AGC device, 500 uA settles at a gate of 1.36 V at ss_cold
xal in vgl nl nl sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-range device, most of the branch drop sits in xrl
xrl nl out vss sky130_fd_pr__res_high_po w=1 l=30 $ 10 kOhm, keeps the low range linear at 10 uA
Cw_nl nl vss 2f $ wire estimate

* LOW-RANGE GATE
* The low-range gate runs one PMOS Vgs above vg and clamps near vdd, so the narrow branch
* reaches full conduction before the wide device starts. This is the gain sequencing.
xgs vgl ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.2 uA pull-up, sets the clamp
xgf vss vg vgl vgl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ level shift, n-well to source
Cw_vgl vgl vss 2f $ wire estimate

* GAIN NODE REPLICA
* A one-tenth copy of the core biased as a diode holds n1r at the dark level of n1
* with low impedance, so the load shunt below carries no DC current.
xldr n1r ibp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=43.2 l=0.7 nf=5 ad=12.528 as=12.528 pd=89.3 ps=89.3 $ 1/10 of xld
xinr n1r outr vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 1/10 of xin
xfor vdd n1r outr outr sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=3 ad=4.64 as=4.64 pd=33.74 ps=33.74 $ 1/10 of xfo
xskr outr ixn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=2 ad=2.784 as=2.784 pd=20.56 ps=20.56 $ 1/10 of xsk
xcr1 n1r vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 6 pF in all, AC ground for the shunt
xcr2 n1r vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcr3 n1r vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Cw_n1r n1r vss 10f $ wire estimate and MIM bottom plate
Cw_outr outr vss 2f $ wire estimate

* LOAD SHUNT
* The shunt lowers the core gain as the AGC lowers Rt, which keeps Q down from 25 uA up. Its drive
* is referred to ref, the dummy's output, and not to out: referred to out it followed every '1'
* through the 30 ns of vgp, so the gain sagged with the length of each run and the widths
* spread by 1 ns at 10 uA and 125 C.
xsh n1 vgp n1r n1r sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ about 1 kOhm fully on
xrp n1r vgp vss sky130_fd_pr__res_high_po w=0.5 l=180 $ 118 kOhm, shunt drive
xq vgp vg sq sq sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ source near the dark level of out, so it starts with the wide device
xrs sq ref vss sky130_fd_pr__res_high_po w=0.5 l=10 $ 8 kOhm, sets the slope of the shunt drive
Cw_vgp vgp vss 2f $ wire estimate
Cw_sq sq vss 2f $ wire estimate
.ends

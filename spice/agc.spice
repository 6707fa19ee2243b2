.subckt agc vdd vss tia dum vg cal dec t6 t5 t4 t3 t2 t1 t0 pre_p pre_n isw ibn ixn

* BIAS
xdn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ constant-gm input diode
xdx ixn ixn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vx/R input diode
xnp pbn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the PMOS bias diode
xdp pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS bias for detectors, integrator, window
xxp pbx ixn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA of Vx/R into the preamp bias diode
xdq pbx pbx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp tails follow Vx/R like the Vsw and trim currents
xnl pbl ibn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 uA for the follower bias
xdl pbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower bias diode
Cw_ibn ibn vss 5f $ wire estimate
Cw_ixn ixn vss 5f $ wire estimate
Cw_pbn pbn vss 5f $ wire estimate
Cw_pbx pbx vss 5f $ wire estimate
Cw_pbl pbl vss 2f $ wire estimate

* CONTROL INVERTERS
xcin calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xcip calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin6 t6b t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip6 t6b t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin5 t5b t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip5 t5b t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin4 t4b t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip4 t4b t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin3 t3b t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip3 t3b t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin2 t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip2 t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin1 t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip1 t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xin0 t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xip0 t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Cw_calb calb vss 2f $ wire estimate
Cw_t6b t6b vss 2f $ wire estimate
Cw_t5b t5b vss 2f $ wire estimate
Cw_t4b t4b vss 2f $ wire estimate
Cw_t3b t3b vss 2f $ wire estimate
Cw_t2b t2b vss 2f $ wire estimate
Cw_t1b t1b vss 2f $ wire estimate
Cw_t0b t0b vss 2f $ wire estimate

* WINDOW
* The decision opens the window about 3 ns after it rises, once the TIA has reached its '1'
* level, and closes it as soon as it falls.
xwn1 decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, the only load on out
xwp1 decb dec vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xwn2 dn decb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the delay and the timer reset
xwp2 dn decb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the delay and the timer reset
xwr dn dd vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 47 kOhm
xwc dd vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, 2.5 ns to the inverter's trip
xwn3 ddb dd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xwp3 ddb dd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xwn4 dly ddb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xwp4 dly ddb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xwa1 winb dn wa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of dn and dly
xwa2 wa dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of dn and dly
xwa3 winb dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of dn and dly
xwa4 winb dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of dn and dly
xwn5 win winb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xwp5 win winb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Cw_decb decb vss 1f $ wire estimate
Cw_dn dn vss 2f $ wire estimate
Cw_dd dd vss 1f $ wire estimate
Cw_ddb ddb vss 1f $ wire estimate
Cw_dly dly vss 1f $ wire estimate
Cw_wa wa vss 0.5f $ wire estimate
Cw_winb winb vss 2f $ wire estimate
Cw_win win vss 2f $ wire estimate

* TIMER
* With no decision for about 1 us the loop runs free: both holds follow their inputs and the
* integrator raises the gain until pulses are decided again. After a long dark spell the gain is
* therefore at its maximum.
xtmc tm pbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.15 uA
xtmd tm dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset by every decided '1'
xtmk tm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF
xtn1 tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, little current while tm crosses
xtp1 tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, little current while tm crosses
Cw_tm tm vss 2f $ wire estimate and MIM bottom plate
Cw_tmb tmb vss 1f $ wire estimate

* CONTACT FLAG
* The true OTA's output sits at the replica's level while its sink carries the release current,
* and falls as soon as tia rises above the hold. The pair trips 25 mV below the replica's level,
* where the true sink carries about half the release current.
xcft cs pbn vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=20.38 ps=20.38 $ 12 uA tail
xcfa cx gt cs cs sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half of xcfb, sets the 25 mV margin
xcfb cy gd cs cs sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reads the replica's OTA output
xcfm cx cy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcfd cy cy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xcn1 con cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trips near 0.45 V, early in the swing of cx
xcp1 con cx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ trips near 0.45 V, early in the swing of cx
Cw_cs cs vss 1f $ wire estimate
Cw_cx cx vss 1f $ wire estimate
Cw_cy cy vss 1f $ wire estimate

* LOOP CONTROL
* samp is high inside the window while the true detector is in contact with its input, with the
* timer run out, or during cal. It closes both sample switches and steers the integrator's
* outputs to the gate. After a gain cut the true detector releases toward the new '1' level and
* the loop waits until it is there, so it never acts on a stale reading.
xra1 ab win ra vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of win and con
xra2 ra con vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of win and con
xra3 ab win vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of win and con
xra4 ab con vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of win and con
xsa1 samp ab sn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ NAND of ab, tmb and calb
xsa2 sn1 tmb sn2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ NAND of ab, tmb and calb
xsa3 sn2 calb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ NAND of ab, tmb and calb
xsa4 samp ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of ab, tmb and calb
xsa5 samp tmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of ab, tmb and calb
xsa6 samp calb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND of ab, tmb and calb
xsn7 sampb samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xsp7 sampb samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
* The integrator starts 2.5 ns after samp, once the preamp has taken in the new sample, so it
* never integrates the preamp's reading of the previous one.
xir sampb sd1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 47 kOhm
xic sd1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 80 fF, 2.5 ns to the NOR's trip
xrg1 run sd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of sd1 and sampb
xrg2 run sampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of sd1 and sampb
xrg3 rn sd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of sd1 and sampb
xrg4 run sampb rn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of sd1 and sampb
xrg5 runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xrg6 runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Cw_sd1 sd1 vss 1f $ wire estimate
Cw_rn rn vss 0.5f $ wire estimate
Cw_run run vss 2f $ wire estimate
Cw_runb runb vss 2f $ wire estimate
Cw_con con vss 1f $ wire estimate
Cw_ab ab vss 1f $ wire estimate
Cw_ra ra vss 0.5f $ wire estimate
Cw_sn1 sn1 vss 0.5f $ wire estimate
Cw_sn2 sn2 vss 0.5f $ wire estimate
Cw_samp samp vss 3f $ wire estimate
Cw_sampb sampb vss 2f $ wire estimate

* MINIMUM DETECTOR, TRUE
* The OTA drives a sink on det_t, so det_t follows tia down with loop gain, and a constant release
* current lets it back up at 4 V/us. It is in contact with its input while the sink carries at
* least half the release current.
xdtt ht pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 uA tail, the sink's gate slews within 2 ns
xdta gt tia ht ht sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ n-well to source, input near 0.5 V
xdtb kt det_t ht ht sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xdta
xdtk kt kt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xdtm gt kt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xdts det_t gt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink, carries the release current while in contact
xdtz det_t hold_t vss sky130_fd_pr__res_high_po w=1 l=4.6 $ 1.5 kOhm, a zero at 1.5 ns keeps the OTA and sink loop stable while it tracks
xcht hold_t vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF hold
xdtr det_t pbn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=8.18 ps=8.18 $ 4 uA release, 4 V/us on the hold
Cw_ht ht vss 2f $ wire estimate
Cw_kt kt vss 2f $ wire estimate
Cw_gt gt vss 2f $ wire estimate
Cw_det_t det_t vss 5f $ wire estimate
Cw_hold_t hold_t vss 5f $ wire estimate and MIM bottom plate

* MINIMUM DETECTOR, REPLICA
* Its input is steady, so it stays in contact, and the true detector is in the same state
* whenever it is sampled.
xddt hd pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the true detector
xdda gd dum hd hd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true detector
xddb kd det_d hd hd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true detector
xddk kd kd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the true detector
xddm gd kd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the true detector
xdds det_d gd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the true detector
xddz det_d hold_d vss sky130_fd_pr__res_high_po w=1 l=4.6 $ copy of the true detector
xchd hold_d vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ copy of the true detector
xddr det_d pbn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=8.18 ps=8.18 $ copy of the true detector
Cw_hd hd vss 2f $ wire estimate
Cw_kd kd vss 2f $ wire estimate
Cw_gd gd vss 2f $ wire estimate
Cw_det_d det_d vss 5f $ wire estimate
Cw_hold_d hold_d vss 5f $ wire estimate and MIM bottom plate

* SAMPLES
* Both holds are read through switches that close with samp, so the preamp only sees a hold while
* it is a valid reading of the '1' level. The hold capacitors are read, not det_t and det_d, because
* those step by the release current times the zero resistor when a sink turns off at a trailing
* edge. The replica's switch carries the same charge at the same instants.
xsst hold_t samp smp_t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm, 1.3 ns on the sample
xssd hold_d samp smp_d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xsst
* A hold of the preamp's gates alone wandered by tens of mV within 100 ns, so each sample has its
* own capacitor.
xcst smp_t vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ 1 pF sample
xcsd smp_d vss sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 $ matched to xcst
Cw_smp_t smp_t vss 5f $ wire estimate and MIM bottom plate
Cw_smp_d smp_d vss 5f $ wire estimate and MIM bottom plate

* PREAMP, FIRST STAGE
* Vsw and the trim are currents through the source resistors of the pair, so the null sits at
* smp_t - smp_d = -(4 Ru x Isw) + 2 Ru x (trim on side a - trim on side b). Ru is the limiter's Rt
* unit and Isw is 80 units of the trim DAC, so Vsw is 2 k LSB of the chain at every corner.
xpt tp pbx vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 80 uA at tt: both branches, 19 Vsw, about 32 trim, the half step
xr2a1 tp ta1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ Rt unit, trim tap at two units
xr2a2 ta1 ta vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ Rt unit
xr1a1 ta sa1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ Rt unit, four in all for Vsw
xr1a2 sa1 sa vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ Rt unit
xr2b1 tp tb1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ matched to side a
xr2b2 tb1 tb vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ matched to side a
xr1b1 tb sb1 vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ matched to side a
xr1b2 sb1 sb vss sky130_fd_pr__res_high_po w=2.85 l=7.5 $ matched to side a
xpa pda smp_t sa sa sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ wide for gm, n-well to source
xpb pdb smp_d sb sb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matched to xpa
* The two sources sit Vsw apart, so with plain loads the pair ran at drain voltages Vsw apart and
* DIBL moved the null by 4 mV. Each drain is cascoded from a follower of its own gate, so both
* devices keep the same source-drain voltage at any level.
xlfa vdd smp_t lfa lfa sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ follower in weak inversion, about 0.3 V below its gate, isolated p-well
xlfb vdd smp_d lfb lfb sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matched to xlfa
xlbp nbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, copy of the droop bias
xlbn nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode in weak inversion, so the sinks below keep 0.1 V of drain at ss_cold
xlsa lfa nbl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.58 ps=42.58 $ 2 uA, so the cascode gate follows within a few ns
xlsb lfb nbl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=42.58 ps=42.58 $ 2 uA, so the cascode gate follows within a few ns
xcsa qn lfa pda pda sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ cascode, n-well to source
xcsb qp lfb pdb pdb sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matched to xcsa
xrla qn vss vss sky130_fd_pr__res_high_po w=0.5 l=70 $ 47 kOhm, output common mode near 0.4 V
xrlb qp vss vss sky130_fd_pr__res_high_po w=0.5 l=70 $ matched to xrla
Cw_tp tp vss 5f $ wire estimate
Cw_ta ta vss 2f $ wire estimate
Cw_tb tb vss 2f $ wire estimate
Cw_sa sa vss 2f $ wire estimate
Cw_sb sb vss 2f $ wire estimate
Cw_qp qp vss 2f $ wire estimate
Cw_qn qn vss 2f $ wire estimate
Cw_pda pda vss 2f $ wire estimate
Cw_pdb pdb vss 2f $ wire estimate
Cw_lfa lfa vss 1f $ wire estimate
Cw_nbl nbl vss 1f $ wire estimate
Cw_lfb lfb vss 1f $ wire estimate

* Vsw CURRENT
* isw sinks the Vsw current in the trim DAC. During calibration it is taken from the tail node
* instead, so the branches keep their currents.
xswa sa calb isw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xswb tp cal isw vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch

* TRIM
* Each bit steers its current between the two taps, so the tail load does not depend on the code.
* A step is the unit current x 2 x 2 Ru at the detectors, about 1 mV at tt, and the null sits near
* code 63.5. The unit current is 0.26 uA at tt and 0.20 to 0.33 uA over the corners.
* Every bit is made of the same 4/2 finger as the reference diode. Binary W/L ratios of unequal
* devices gave bit weights of 56, 24 and 14 LSB for bits 6, 5 and 4 at ss_cold, and the search
* ended several LSB from the null next to the major carries. Fingers 4 wide keep the kit's width-dependent
* corner terms small, and the units run in weak inversion. The diode has 64 units at about 16 uA
* (tt) so that the 13 pF of gate on tn is charged well before calibration; with 16 units at L 8 it
* took 4 us.
xtp tn pbx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 64 units at about 16 uA at tt, 12.5 uA at ss_cold
xtd tn tn vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12 $ reference, 64 units
xtm6 m6 tn vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=64 ad=74.24 as=74.24 pd=549.12 ps=549.12 $ 64 units
xta6 ta t6 m6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide for the 64 units of bit 6
xtb6 tb t6b m6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, wide for the 64 units of bit 6
xtm5 m5 tn vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=32 ad=37.12 as=37.12 pd=274.56 ps=274.56 $ 32 units
xta5 ta t5 m5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xtb5 tb t5b m5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xtm4 m4 tn vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ 16 units
xta4 ta t4 m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtb4 tb t4b m4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtm3 m3 tn vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ 8 units
xta3 ta t3 m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtb3 tb t3b m3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtm2 m2 tn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 4 units
xta2 ta t2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtb2 tb t2b m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtm1 m1 tn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 2 units
xta1 ta t1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtb1 tb t1b m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtm0 m0 tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit
xta0 ta t0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtb0 tb t0b m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch

* HALF STEP DURING CAL
* One LSB current sinks from tb while cal is high, half a step toward the lower code, so the search
* ends on the code nearest the null. Outside cal it is taken from the tail node, outside the taps.
xtmh mh tn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, as bit 0
xthb tb cal mh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
xtht tp calb mh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ switch
Cw_tn tn vss 2f $ wire estimate
Cw_m6 m6 vss 1f $ wire estimate
Cw_m5 m5 vss 1f $ wire estimate
Cw_m4 m4 vss 1f $ wire estimate
Cw_m3 m3 vss 1f $ wire estimate
Cw_m2 m2 vss 1f $ wire estimate
Cw_m1 m1 vss 1f $ wire estimate
Cw_m0 m0 vss 1f $ wire estimate
Cw_mh mh vss 1f $ wire estimate
Cw_ta1 ta1 vss 1f $ wire estimate
Cw_tb1 tb1 vss 1f $ wire estimate
Cw_sa1 sa1 vss 1f $ wire estimate
Cw_sb1 sb1 vss 1f $ wire estimate

* PREAMP, SECOND STAGE
* The loads are 20 kOhm, so the 0.5 pF that SA2 hangs on pa_p during cal settles in about 10 ns. On
* 100 kOhm loads it took about 60 ns, and the search reads SA2 50 ns after each code change.
xq2t q2 pbx vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 uA tail
xq2r1 q2 qsa vss sky130_fd_pr__res_high_po w=0.5 l=2 $ light degeneration
xq2r2 q2 qsb vss sky130_fd_pr__res_high_po w=0.5 l=2 $ matched to xq2r1
xq2a pa_p qn qsa qsa sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ n-well to source, gain near 7 on 20 kOhm
xq2b pa_n qp qsb qsb sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matched to xq2a
xrl2a pa_p vss vss sky130_fd_pr__res_high_po w=1 l=61 $ 20 kOhm, common mode near 0.5 V for SA2
xrl2b pa_n vss vss sky130_fd_pr__res_high_po w=1 l=61 $ matched to xrl2a
Cw_q2 q2 vss 2f $ wire estimate
Cw_qsa qsa vss 2f $ wire estimate
Cw_qsb qsb vss 2f $ wire estimate
Cw_pa_p pa_p vss 5f $ wire estimate
Cw_pa_n pa_n vss 5f $ wire estimate

* SA2 ISOLATION
* The StrongARM's input pair kicks its gates by about 0.6 V in common mode at each strobe, and the
* 0.5 pF absorbs most of it. The switch opens outside cal, so the capacitor does not load the preamp
* inside the AGC loop. Under 0.3 mV of the kick is left on pa_p - pa_n when a strobe ends (sa2_kick).
xks_p pa_p cal pre_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on during cal
xks_n pa_n cal pre_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xks_p
xck_p pre_p vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
xck_n pre_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ matched to xck_p
Cw_pre_p pre_p vss 5f $ wire estimate and MIM bottom plate
Cw_pre_n pre_n vss 5f $ wire estimate and MIM bottom plate

* RELEASE BOOST
* While the swing stands far above Vsw the gain falls faster than 4 V/us of release can follow,
* and the loop would wait on contact. A copy of the integrator's first branch trips once the
* preamp reads about 20 mV of error, and both holds then release 12 uA more.
xbz bz d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xid1, 10 uA at the null
xbl bz pbn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 12.5 uA, bz falls once the branch carries more
xbn1 bst bz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xbp1 bst bz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xbn2 bstb bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xbp2 bstb bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xbt1 rbt pbn vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=20.38 ps=20.38 $ 12 uA for the true hold
xbt2 det_t bstb rbt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ steered to the hold while bst is high
xbt3 vss bst rbt vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ and to ground otherwise
xbd1 rbd pbn vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=1 ad=2.784 as=2.784 pd=20.38 ps=20.38 $ matched to xbt1, for the replica
xbd2 det_d bstb rbd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xbt2
xbd3 vss bst rbd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to xbt3
Cw_bz bz vss 1f $ wire estimate
Cw_bstb bstb vss 1f $ wire estimate
Cw_bst bst vss 1f $ wire estimate
Cw_rbt rbt vss 1f $ wire estimate
Cw_rbd rbd vss 1f $ wire estimate

* INTEGRATOR
* A degenerated pair on the second preamp stage, its outputs at twice its branch currents, gives
* about 400 uS per volt of swing error at tt (250 uS at ss_hot), so about 1.2e8 /s per volt on the
* gate. Each output is two equal halves, each steered to the gate while its run signal is high and
* to a rail otherwise: half a on run, half b on runn, which is run outside the wide-device range
* (RATE SCHEDULE), so there the rate and slew are halved.
xit1 h1 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xit2 h2 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xird h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=86 $ 80 kOhm degeneration
xi1 d1 pa_p h1 h1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n-well to source
xi2 d2 pa_n h2 h2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xi1
xid1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 4, the mirrors' drain voltages differ by up to 0.8 V
xim1 u1 d1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
xiu1 u1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=68.64 ps=103.0 $ wide for 0.13 V of overdrive, see xio1a
xio1a o1a u1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=68.64 ps=103.0 $ 1x, sources into vg while pa_p is low, saturated up to a gate of 1.4 V at 1.62 V
xio1b o1b u1 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=68.64 ps=103.0 $ matched to xio1a
xid2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 4, the mirrors' drain voltages differ by up to 0.8 V
xio2a o2a d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1x, sinks from vg while pa_p is high
xio2b o2b d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xio2a
xs1a vg runb o1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to the gate
xs1b vss run o1a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to the rail
xs1c vg runnb o1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to the gate
xs1d vss runn o1b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to the rail
xs2a vg run o2a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steer to the gate
xs2b vdd runb o2a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steer to the rail
xs2c vg runn o2b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steer to the gate
xs2d vdd runnb o2b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ steer to the rail

* RATE SCHEDULE
* The swing's slope on the gate is 0.1 to 0.4 mV per mV at 10 uA but 0.8 to 1.6 at 100 uA, so a
* rate that settles 10 uA soon enough would make the loop swing inside long runs at 100 uA behind
* the 25 ns lag of the preamp and the output mirror. The slope steepens where the TIA's wide device and
* its load shunt start, and the shunt's drive xq (in the TIA) starts with them. xwq copies xq at a
* quarter of its width on four times its source resistor, referred to the dummy's output as xq is,
* and trips its 0.5 uA pull-up at a gate of 1.06 V at tt, 1.18 V at ss_cold, 0.98 V at ss_hot and
* 1.11 V at ff_cold (a DC sweep of the copy alone, the dummy's output at its dark level): 45 mV or more
* above the 10 uA gate and 39 mV or more below the 100 uA gate at each corner. wide then takes
* half b off the gate.
xwq wq vg wqs wqs sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of xq, a quarter
xwqr wqs dum vss sky130_fd_pr__res_high_po w=0.5 l=47 $ 32 kOhm, four times xq's source resistor
xwqp wq pbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 0.5 uA pull-up
xwi1 wide wq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xwi2 wide wq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
xrn1 runn runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of runb and wide
xrn2 runn wide vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ NOR of runb and wide
xrn3 rnn runb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of runb and wide
xrn4 runn wide rnn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ NOR of runb and wide
xrn5 runnb runn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
xrn6 runnb runn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
Cw_wq wq vss 1f $ wire estimate
Cw_wqs wqs vss 1f $ wire estimate
Cw_wide wide vss 1f $ wire estimate
Cw_rnn rnn vss 0.5f $ wire estimate
Cw_runn runn vss 2f $ wire estimate
Cw_runnb runnb vss 2f $ wire estimate
Cw_h1 h1 vss 2f $ wire estimate
Cw_h2 h2 vss 2f $ wire estimate
Cw_d1 d1 vss 2f $ wire estimate
Cw_d2 d2 vss 2f $ wire estimate
Cw_u1 u1 vss 2f $ wire estimate
Cw_o1a o1a vss 1f $ wire estimate
Cw_o1b o1b vss 1f $ wire estimate
Cw_o2a o2a vss 1f $ wire estimate
Cw_o2b o2b vss 1f $ wire estimate
* DARK CLAMP
* In the dark the integrator sinks its full current from the gate. The clamp holds the gate one
* Vgs above ground, just below the onset of the AGC devices, so acquisition starts there and not
* at the rail.
xgcb gc2 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 0.5 uA
xgc2 gc2 gc2 gc1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second Vgs of the stack
xgc1 gc1 gc1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first Vgs of the stack
xgcl vdd gc2 vg vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sources into the gate below about one Vgs
Cw_gc1 gc1 vss 1f $ wire estimate
Cw_gc2 gc2 vss 1f $ wire estimate
xci1 vg vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF
* cal pulls the gate to the rail, so the TIA pair sits at minimum gain
xcal vg calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm, outruns the integrator
Cw_vg vg vss 10f $ wire estimate, runs to both TIAs
.ends

.subckt agc vdd vss tia dum vg cal t6 t5 t4 t3 t2 t1 t0 pre_p pre_n isw ibn ixn

* BIAS
xdn ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ constant-gm input diode
xdx ixn ixn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Vx/R input diode
xnp pbn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the PMOS bias diode
xdp pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS bias for detectors, integrator, window
xxp pbx ixn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA of Vx/R into the preamp bias diode
xdq pbx pbx vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ preamp tails follow Vx/R like the Vsw and trim currents
xnl pbl ibn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 uA for the droop bias
xdl pbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ droop bias diode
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

* MINIMUM DETECTOR, TRUE
* The OTA drives a sink on the hold capacitor, so the hold node follows tia down with loop gain
* and its shift does not depend on how long the sink conducts.
xdtt ht pbn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
xdta gt tia ht ht sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ n-well to source, input near 0.5 V
xdtb kt det_t ht ht sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xdta
xdtk kt kt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xdtm gt kt vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xdts det_t gt vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold sink, low threshold because the OTA lifts gt only to about 0.73 V at ss_cold
xdtr det_t pbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 20 nA droop, 10 mV/us on 2 pF
xcht det_t vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF hold
Cw_ht ht vss 2f $ wire estimate
Cw_kt kt vss 2f $ wire estimate
Cw_gt gt vss 2f $ wire estimate
Cw_det_t det_t vss 5f $ wire estimate and MIM bottom plate

* MINIMUM DETECTOR, REPLICA
xddt hd pbn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true detector
xdda gd dum hd hd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true detector
xddb kd det_d hd hd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of the true detector
xddk kd kd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the true detector
xddm gd kd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the true detector
xdds det_d gd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the true detector
xddr det_d pbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ copy of the true detector
xchd det_d vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ copy of the true detector
Cw_hd hd vss 2f $ wire estimate
Cw_kd kd vss 2f $ wire estimate
Cw_gd gd vss 2f $ wire estimate
Cw_det_d det_d vss 5f $ wire estimate and MIM bottom plate

* HOLD PRESET
* A minimum detector only pulls its hold node down, and from a dead supply both hold nodes start
* at 0 V and would take tens of microseconds to bleed up. During cal 5 uA pulls each one up, so
* both detectors track their inputs by the time of the offset search.
xpct hpt pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xpst det_t calb hpt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, on during cal
xpcd hpd pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xpct
xpsd det_d calb hpd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpst
Cw_hpt hpt vss 1f $ wire estimate
Cw_hpd hpd vss 1f $ wire estimate

* PREAMP, FIRST STAGE
* Vsw and the trim are currents through the source resistors of the pair, so the null sits at
* det_t - det_d = -(4 Ru x Isw) + 2 Ru x (trim on side a - trim on side b). Ru is the limiter's Rt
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
xpa pda det_t sa sa sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ wide for gm, n-well to source
xpb pdb det_d sb sb sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matched to xpa
* The two sources sit Vsw apart, so with plain loads the pair ran at drain voltages Vsw apart and
* DIBL moved the null by 4 mV. Each drain is cascoded from a follower of its own gate, so both
* devices keep the same source-drain voltage at any level.
xlfa vdd det_t lfa lfa sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ follower in weak inversion, about 0.3 V below its gate, isolated p-well
xlfb vdd det_d lfb lfb sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ matched to xlfa
xlbp nbl pbl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA, copy of the droop bias
xlbn nbl nbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode in weak inversion, so the sinks below keep 0.1 V of drain at ss_cold
xlsa lfa nbl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.25 uA
xlsb lfb nbl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.25 uA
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

* FAST RELEASE
* While the preamp reads a swing more than about 5 mV above Vsw, a 1:16 pair on the preamp output
* steers its tail into a mirror that adds pull-up on the true hold node, so the detector forgets old
* minima about as fast as the integrator lowers the gain. The bleed on fa keeps it off near the null.
xft hf pbn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 2 uA tail
xfa fa pa_p hf hf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:16 against xfb sets the window
xfb vss pa_n hf hf sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1:16 against xfa
xfd fa fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xfbl fa ibn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.6 uA bleed
xfm fp fa vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xfp fp fp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xfk fp pbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.26 uA keeps xfo hard off once the pair lets go
xfo det_t fp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x, up to 5.6 uA or 2.8 V/us on the hold node
Cw_hf hf vss 2f $ wire estimate
Cw_fa fa vss 2f $ wire estimate
Cw_fp fp vss 2f $ wire estimate

* INTEGRATOR
* A degenerated pair sets the transconductance near the null. After a large error the saturated
* preamp drives about 6 uA through the degeneration, which slews the gate at about 2 V/us.
xit1 h1 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6 uA
xit2 h2 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6 uA
xird h1 h2 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kOhm degeneration, about 7 uS
xi1 d1 pa_p h1 h1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n-well to source
xi2 d2 pa_n h2 h2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xi1
xid1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L 6 because the output sits anywhere from 0.3 to 1.4 V
xid2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ L 6 because the output sits anywhere from 0.3 to 1.4 V
xim1 u1 d1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror
xiu1 u1 u1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror
xio1 vg u1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ sources into vg while pa_p is low
xio2 vg d2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ sinks from vg while pa_p is high
Cw_h1 h1 vss 2f $ wire estimate
Cw_h2 h2 vss 2f $ wire estimate
Cw_d1 d1 vss 2f $ wire estimate
Cw_d2 d2 vss 2f $ wire estimate
Cw_u1 u1 vss 2f $ wire estimate
xci1 vg vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF
* cal pulls the gate to the rail, so the TIA pair sits at minimum gain
xcal vg calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kOhm, outruns the integrator
Cw_vg vg vss 10f $ wire estimate, runs to both TIAs
.ends

.subckt bias vdd vss vx ibp_tia_t ibp_tia_d ixn_tia_t ixn_tia_d ibn_agc ixn_agc ibp_lim ixp_dac ibn_d2c
* CONSTANT-GM CORE
Xp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, 2 um long for matching
Xp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, 2 um long for matching
Xn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, moderate inversion at 10 uA, 2 um long for matching
Xn2 pg ng ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units
XRs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=14.8 $ sets 10 uA at tt

* START-UP
Xs1 st vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, under 1 uA when on
Xs2 st ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns s1 once the core runs
Xs3 pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small kick into the PMOS gates

* VX AND IX LOOP
* Vx is Rx times the sum of Vgs(g)/R1, which falls with temperature, and a copy of the core
* current, which rises. The second term falls as the resistors rise, which offsets the higher
* Vgs at the ss corners.
Xpb nb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA into the Vgs device
Xg nb na vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, weak inversion for a steep Vgs slope
Xf nq nb na vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide, keeps nb low at ss_cold
XR1 na vss vss sky130_fd_pr__res_high_po w=0.69 l=64.8 $ CTAT share, about 13 uA
Xnk nq ng vss vss sky130_fd_pr__nfet_01v8 w=5.33 l=2 ad=1.5457 as=1.5457 pd=11.24 ps=11.24 $ PTAT share, about 6.5 uA
Xq nq nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ ix master, 20 uA, 2 um long for matching
Xxv vx nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 into Rx
XRx vx vss vss sky130_fd_pr__res_high_po w=0.69 l=51 $ 0.5 V at 20 uA

* IB OUTPUTS
Xob1 ibp_tia_t ng vss vss sky130_fd_pr__nfet_01v8 w=15.9 l=2 ad=4.611 as=4.611 pd=32.38 ps=32.38 $ 20 uA, trimmed for the drain level
Xob2 ibp_tia_d ng vss vss sky130_fd_pr__nfet_01v8 w=15.9 l=2 ad=4.611 as=4.611 pd=32.38 ps=32.38 $ 20 uA, trimmed for the drain level
Xob3 ibp_lim ng vss vss sky130_fd_pr__nfet_01v8 w=15.9 l=2 ad=4.611 as=4.611 pd=32.38 ps=32.38 $ 20 uA, trimmed for the drain level
Xob4 ibn_agc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 20 uA, trimmed for the drain level
Xob5 ibn_d2c pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=2 ad=9.57 as=9.57 pd=66.58 ps=66.58 $ 20 uA, trimmed for the drain level

* IX OUTPUTS
Xox1 ixn_tia_t nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 of the master
Xox2 ixn_tia_d nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 of the master
Xox3 ixn_agc nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 of the master
Xox4 nd nq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:1 of the master
Xnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ turns the DAC copy around, 2 um long for matching
Xox5 ixp_dac nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 of nd

* WIRE ESTIMATES
Cw_ng ng vss 5f
Cw_pg pg vss 5f
Cw_ns ns vss 2f
Cw_st st vss 2f
Cw_nb nb vss 2f
Cw_na na vss 2f
Cw_nq nq vss 5f
Cw_nd nd vss 2f
Cw_vx vx vss 10f
Cw_ibp_tia_t ibp_tia_t vss 10f
Cw_ibp_tia_d ibp_tia_d vss 10f
Cw_ixn_tia_t ixn_tia_t vss 10f
Cw_ixn_tia_d ixn_tia_d vss 10f
Cw_ibn_agc ibn_agc vss 10f
Cw_ixn_agc ixn_agc vss 10f
Cw_ibp_lim ibp_lim vss 10f
Cw_ixp_dac ixp_dac vss 10f
Cw_ibn_d2c ibn_d2c vss 10f
.ends

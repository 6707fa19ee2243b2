.subckt trim_dac vdd vss b7 b6 b5 b4 b3 b2 b1 b0 inj_p inj_n ixp

* REFERENCE
XMref ixp ixp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; diode for the 20 uA Vx/R current, long for mirror accuracy
XMcopy gu ixp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; 60 uA into the unit diode, for a fast start
* 250 units as the diode, so each unit carries 60 uA / 250. Units are grouped as fingers of one
* device (nf units of 1.4 um), which keeps the unit width and the area, so the mismatch, of the units.
XMd0 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd1 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd2 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd3 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd4 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd5 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd6 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd7 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd8 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd9 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd10 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd11 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd12 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd13 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd14 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd15 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd16 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd17 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd18 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd19 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd20 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd21 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd22 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd23 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd24 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd25 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd26 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd27 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd28 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd29 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd30 gu gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMd31 gu gu vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=16.8 nf=2 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; 2 units
Cw_ixp ixp vss 5f  ; wire estimate
Cw_gu gu vss 20f  ; wire estimate, runs over the unit array

* CASCODES
* the unit drains add about 200 fF behind the switches, so a cascode on each side keeps it off the limiter input
* vcas is a cascode-like diode plus I R, so the units keep 0.2 to 0.3 V of drain voltage at every corner
XMcb vcas ixp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA for the cascode bias
XRcas vcas vcd vss sky130_fd_pr__res_high_po w=0.69 l=46  ; sets the unit drain voltage
XMcd vcd vcd vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; same current density as the cascodes
Cw_vcd vcd vss 2f  ; wire estimate
XMcp inj_p vcas cp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; cascode, small drain on the limiter input
XMcn inj_n vcas cn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; matches Mcp
Cw_vcas vcas vss 5f  ; wire estimate
Cw_cp cp vss 10f  ; wire estimate
Cw_cn cn vss 10f  ; wire estimate

* BIT 7
XMi7p b7_b b7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi7n b7_b b7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs7p cp b7_b t7 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; switch, width follows the weight so every bit sees the same drop
XMs7n cn b7 t7 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; a high b7 moves the current to inj_n, so p - n goes up
XMu7_0 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_1 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_2 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_3 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_4 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_5 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_6 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_7 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_8 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_9 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_10 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_11 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_12 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_13 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_14 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
XMu7_15 t7 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 7
Cw_t7 t7 vss 10f  ; wire estimate
Cw_b7_b b7_b vss 2f  ; wire estimate

* BIT 6
XMi6p b6_b b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi6n b6_b b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs6p cp b6_b t6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; switch, width follows the weight so every bit sees the same drop
XMs6n cn b6 t6 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; a high b6 moves the current to inj_n, so p - n goes up
XMu6_0 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_1 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_2 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_3 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_4 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_5 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_6 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
XMu6_7 t6 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 6
Cw_t6 t6 vss 6f  ; wire estimate
Cw_b6_b b6_b vss 2f  ; wire estimate

* BIT 5
XMi5p b5_b b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi5n b5_b b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs5p cp b5_b t5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; switch, width follows the weight so every bit sees the same drop
XMs5n cn b5 t5 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; a high b5 moves the current to inj_n, so p - n goes up
XMu5_0 t5 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 5
XMu5_1 t5 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 5
XMu5_2 t5 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 5
XMu5_3 t5 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 5
Cw_t5 t5 vss 4f  ; wire estimate
Cw_b5_b b5_b vss 2f  ; wire estimate

* BIT 4
XMi4p b4_b b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi4n b4_b b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs4p cp b4_b t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch, width follows the weight so every bit sees the same drop
XMs4n cn b4 t4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; a high b4 moves the current to inj_n, so p - n goes up
XMu4_0 t4 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 4
XMu4_1 t4 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 4
Cw_t4 t4 vss 3f  ; wire estimate
Cw_b4_b b4_b vss 2f  ; wire estimate

* BIT 3
XMi3p b3_b b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi3n b3_b b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs3p cp b3_b t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch, width follows the weight so every bit sees the same drop
XMs3n cn b3 t3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; a high b3 moves the current to inj_n, so p - n goes up
XMu3_0 t3 gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units of bit 3
Cw_t3 t3 vss 2f  ; wire estimate
Cw_b3_b b3_b vss 2f  ; wire estimate

* BIT 2
XMi2p b2_b b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi2n b2_b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs2p cp b2_b t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, width follows the weight so every bit sees the same drop
XMs2n cn b2 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; a high b2 moves the current to inj_n, so p - n goes up
XMu2_0 t2 gu vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=16.8 nf=4 ad=1.624 as=1.624 pd=11.78 ps=11.78  ; 4 units of bit 2
Cw_t2 t2 vss 2f  ; wire estimate
Cw_b2_b b2_b vss 2f  ; wire estimate

* BIT 1
XMi1p b1_b b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi1n b1_b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs1p cp b1_b t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; switch, width follows the weight so every bit sees the same drop
XMs1n cn b1 t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; a high b1 moves the current to inj_n, so p - n goes up
XMu1_0 t1 gu vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=16.8 nf=2 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; 2 units of bit 1
Cw_t1 t1 vss 2f  ; wire estimate
Cw_b1_b b1_b vss 2f  ; wire estimate

* BIT 0
XMi0p b0_b b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; complement for the p switch, minimum inverter
XMi0n b0_b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum inverter
XMs0p cp b0_b t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; switch, width follows the weight so every bit sees the same drop
XMs0n cn b0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a high b0 moves the current to inj_n, so p - n goes up
XMu0_0 t0 gu vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=16.8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38  ; 1 units of bit 0
Cw_t0 t0 vss 2f  ; wire estimate
Cw_b0_b b0_b vss 2f  ; wire estimate

* FIXED UNBALANCE
* 128 units always on inj_n put the null at code 63.5, half an LSB below 64, which centres the SAR result
XMsf cn vdd tf vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; always on, matches the bit switches
XMf0 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf1 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf2 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf3 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf4 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf5 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf6 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf7 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf8 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf9 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf10 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf11 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf12 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf13 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf14 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
XMf15 tf gu vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=16.8 nf=8 ad=3.248 as=3.248 pd=22.98 ps=22.98  ; 8 units
Cw_tf tf vss 10f  ; wire estimate
Cw_inj_p inj_p vss 5f  ; wire estimate
Cw_inj_n inj_n vss 5f  ; wire estimate

.ends trim_dac

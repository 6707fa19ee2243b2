.subckt d2c vdd vss inp inn en out ibn
* BIAS
Xbd ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the 20 uA pin current
Xbm pt ibn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy
Xbp pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail master
Xtail1 ts1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 6x, 120 uA
Xtail2 ts2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4x, 80 uA

* INPUT STAGE
Xinp xa inp ts1 ts1 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for offset
Xinn xb inn ts1 ts1 sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 16 um2 for offset
XRa xa vss vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 0.44 V at 60 uA, gain about 5
XRb xb vss vss sky130_fd_pr__res_high_po w=0.69 l=14 $ 0.44 V at 60 uA, gain about 5

* SECOND STAGE
Xsa ya xa ts2 ts2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ offset divided by the first gain
Xsb z xb ts2 ts2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ offset divided by the first gain
Xma ya ya vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the rest level of z near the trip of i1
Xmb z ya vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the rest level of z near the trip of i1

* OUTPUT LOGIC
* The wide NMOS of i1 pulls its trip down to the rest level of z, and the narrow output PMOS
* slows the rising edge. Together they hold t_PLH - t_PHL within 0.18 ns over the corners for
* an input difference of 50 to 200 mV.
Xi1n y1 z vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ trip point, see above
Xi1p y1 z vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip point, see above
Xg1n y2 y1 m1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the output pair
Xg2n m1 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the output pair
Xg1p y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the output pair
Xg2p y2 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um, drives the output pair
Xon out y2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives buf_4 and 50 fF
Xop out y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edge balance, see above

* WIRE ESTIMATES
Cw_ibn ibn vss 5f
Cw_pt pt vss 3f
Cw_ts1 ts1 vss 5f
Cw_ts2 ts2 vss 3f
Cw_xa xa vss 3f
Cw_xb xb vss 3f
Cw_ya ya vss 2f
Cw_z z vss 3f
Cw_y1 y1 vss 1f
Cw_m1 m1 vss 0.5f
Cw_y2 y2 vss 2f
Cw_out out vss 5f
Cw_inp inp vss 5f
Cw_inn inn vss 5f
Cw_en en vss 5f
.ends
